import os
import resource
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))
from simulate import SimulationFailed, Simulator, require

# FINAL CODE OF THE SEARCH
# The search bench at tt with a 3.6 V battery ended at code 7, with a final drop of
# 261.64 mV and DONE 2.598 ms after reset release (signoff sim of the search bench at tt,
# vdd 3.6, extracted core, on commit 82aa83b). The nominal taps agree: 20 mA drops 40 mV
# across the source, so code 8 (3.4 V) leaves 160 mV and code 7 (3.3 V) 260 mV, the first
# over the 250 mV threshold. Code 7 lies only about 10 mV over it, inside the ripple and
# threshold budget, so the code is taken from that run rather than from the rule.
SEARCH_CODES = {("tt", 3.6): 7}
SUPPLIES = ["battery_ua", "analog_vddl_ua", "logic_vddl_ua"]


def search_code(corner, battery):
    code = SEARCH_CODES.get((corner, round(battery, 3)))
    if code is None:
        raise SimulationFailed(f"no search run gives the final code at {corner} with a {battery} V battery")
    return code


def measure(simulator, code, waveform=False):
    """The regulator's figures and the logic's supply current, each deck checked."""
    replace = {"SEARCH_CODE": code, "WAVEFORM": int(waveform)}

    figures, _ = simulator.run("benches/quiescent_regulator.sp", "regulator", replace)
    names = ["vout_v", "drop_mv", "battery_ua", "analog_vddl_ua"]
    parts = dict(zip(names, require(figures, names, "regulator")))

    figures, _ = simulator.run("benches/quiescent_logic.sp", "logic", replace)
    logic, logic_code = require(figures, ["logic_vddl_ua", "logic_code"], "logic")
    if logic_code != code:
        raise SimulationFailed(f"logic: the cells held code {logic_code:g}, not {code}")
    parts["logic_vddl_ua"] = logic

    # A supply that takes current back means a swapped sign or a broken deck
    for name in SUPPLIES:
        if not parts[name] > 0:
            raise SimulationFailed(f"{name} is {parts[name]}, not a positive current")
    return parts


def main():
    try:
        corner = os.environ["SIGNOFF_CORNER"]
        battery_v = float(os.environ["SIGNOFF_VDD"])
        # waveform=1 (signoff sim --at waveform=1) keeps both decks' waveforms in the run folder
        waveform = float(os.environ.get("SIGNOFF_WAVEFORM", "0")) > 0.5
    except (KeyError, ValueError):
        print("quiescent: SIGNOFF_CORNER and SIGNOFF_VDD must be set to a name and a number; run through signoff",
              file=sys.stderr)
        return 1

    try:
        code = search_code(corner, battery_v)
        simulator = Simulator.from_environment()
        parts = measure(simulator, code, waveform)
    except SimulationFailed as error:
        print(f"quiescent: {error}", file=sys.stderr)
        return 1

    print(f"# regulator at code {code} with no load, every block extracted; logic as kit cells alone")
    print(f"code = {code}")
    for name, value in parts.items():
        print(f"{name} = {value:.6g}")
    print(f"iq_ua = {sum(parts[name] for name in SUPPLIES):.6g}")
    # CPU seconds of both ngspice runs, the bench's own cost on this machine
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"ngspice_cpu_s = {used.ru_utime + used.ru_stime:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
