"""Model bench: the search's final drop over the battery range, and the output noise."""
import os
import sys

import numpy as np

import blocks
import headroom
import noise
from simulate import SimulationFailed, Simulator, require


def nominal_code(battery, threshold):
    """The code due at the battery with no supply current, kept off the two end codes that
    the regulator deck measures anyway."""
    pin = battery - headroom.SOURCE_RESISTANCE * headroom.LOAD
    return int(np.clip(headroom.code_due_at(pin, threshold), 1, 20))


def drop_setting(text):
    """DSEL from signoff's dsel parameter, 0 to 3."""
    try:
        value = float(text)
    except ValueError:
        value = None
    if value not in headroom.THRESHOLDS:
        raise ValueError(f"dsel must be 0, 1, 2 or 3, not {text}")
    return int(value)


def output_noise(simulator, design, ports, code, battery, temperature):
    tap = float(np.atleast_1d(design.regulated_output(np.array([code])))[0])
    replace = {"CODE_FINAL": code, "BATTERY": f"{battery:.6f}", "TAP_FINAL": f"{tap:.6f}"}
    figures, _ = simulator.run("model/decks/noise.sp", "noise", replace)
    found = noise.generators(figures)
    device, replaced, left_out = noise.device_noise(found)
    gain = noise.read_columns(simulator.folder / "port_gain.txt", 1)
    added = noise.port_noise(gain[:, 0], gain[:, 1], ports[code], temperature)
    return device, added, replaced, left_out


def records(folder, design, sweep, codes, drops, threshold):
    with open(folder / "model_sweep.csv", "w") as out:
        out.write("battery_v,code,due_code,final_drop_mv\n")
        due = headroom.due_code(design, sweep, threshold)
        for battery, code, due_code, drop in zip(sweep, codes, due, drops):
            out.write(f"{battery:.3f},{code},{due_code},{1e3 * drop:.3f}\n")


def main():
    try:
        battery = float(os.environ["SIGNOFF_VDD"])
        temperature = float(os.environ["SIGNOFF_TEMP"])
    except (KeyError, ValueError):
        print("model: SIGNOFF_VDD and SIGNOFF_TEMP must be set to numbers", file=sys.stderr)
        return 1
    try:
        setting = drop_setting(os.environ.get("SIGNOFF_DSEL", "0"))
    except ValueError as error:
        print(f"model: {error}", file=sys.stderr)
        return 1
    threshold = headroom.THRESHOLDS[setting]

    try:
        simulator = Simulator.from_environment()
        ratios, _, ports = blocks.ladder(simulator)
        comparator = blocks.comparator(simulator, setting)
        regulator = blocks.regulator(simulator, ratios, nominal_code(battery, threshold))
        design = headroom.Design(ratios, comparator, regulator)

        code = int(headroom.search(design, [battery])[0])
        final_drop = float(design.final_drop(code, battery))
        sweep = headroom.SWEEP
        codes = headroom.search(design, sweep)
        drops = design.final_drop(codes, sweep)

        device, added, replaced, left_out = output_noise(simulator, design, ports, code, battery, temperature)
    except SimulationFailed as error:
        print(f"model: {error}", file=sys.stderr)
        return 1

    # records=1 (signoff sim --at records=1) keeps the whole sweep beside the noise spectrum
    if os.environ.get("SIGNOFF_RECORDS", "0") not in ("0", "0.0"):
        records(simulator.folder, design, sweep, codes, drops, threshold)

    print("# figures from the model; block simulations on the corner's own netlists")
    print(f"threshold_mv = {1e3 * comparator.threshold:.3f}")
    print(f"tau_pin_us = {1e6 * comparator.tau_pin:.3f}")
    print(f"tau_output_us = {1e6 * comparator.tau_output:.3f}")
    print(f"tap_error_max_mv = {1e3 * np.max(np.abs(design.regulated_output(np.arange(22)) - (2.6 + 0.1 * np.arange(22)))):.3f}")
    middle = regulator.error_codes[1]
    print(f"line_regulation_mv_per_v = {1e3 * regulator.error_slope / ratios[middle]:.3f}")
    print(f"dropout_resistance_ohm = {regulator.dropout_resistance:.3f}")
    print(f"quiescent_ua = {1e6 * regulator.quiescent:.2f}")
    print(f"code = {code}")
    print(f"final_drop_mv = {1e3 * final_drop:.3f}")
    least, least_battery, greatest, greatest_battery = headroom.extremes(sweep, drops)
    print(f"drop_min_mv = {1e3 * least:.3f}")
    print(f"drop_min_battery_v = {least_battery:.3f}")
    print(f"drop_max_mv = {1e3 * greatest:.3f}")
    print(f"drop_max_battery_v = {greatest_battery:.3f}")
    print(f"code_misses = {int(np.sum(codes != headroom.due_code(design, sweep, threshold)))}")
    print(f"# noise at code {code}: {replaced} generators of the divider and tap tree left out of .noise "
          f"(silent res_xhigh_po bodies, negative NMOS switch noise); their port's 4kTR added instead; "
          f"{left_out} unusable generators of devices that do not reach the output left out")
    print(f"noise_device_uvrms = {1e6 * device:.3f}")
    print(f"noise_divider_uvrms = {1e6 * added:.3f}")
    print(f"noise_uvrms = {1e6 * noise.total(device, added):.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
