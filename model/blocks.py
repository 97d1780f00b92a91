"""Block simulations at the corner that signoff gives, turned into the model's figures."""
import numpy as np

from headroom import LOAD, VREF, Comparator, Regulator
from simulate import SimulationFailed, require

CODES = range(22)
MIDDLE_CODE = 7


def ladder(simulator):
    figures, _ = simulator.run("model/decks/ladder.sp", "ladder")
    ratios = np.array(require(figures, [f"tap_ratio_{code}" for code in CODES], "ladder"))
    currents = np.array(require(figures, [f"string_current_{code}" for code in CODES], "ladder"))
    ports = np.array(require(figures, [f"port_resistance_{code}" for code in CODES], "ladder"))
    if not np.all(np.diff(ratios) < 0):
        raise SimulationFailed("ladder: the tap ratios do not fall with the code")
    if np.any(currents <= 0) or np.any(ports <= 0):
        raise SimulationFailed("ladder: a string current or port resistance is not positive")
    return ratios, currents, ports


def comparator(simulator, setting=0):
    """The comparator's own block bench at a DSEL setting, whose threshold and filter
    figures the model takes."""
    figures, _ = simulator.run("benches/comparator.sp", "comparator", {".param dsel=0": f".param dsel={setting}"})
    rise, fall, tau_output, tau_pin = require(
        figures, ["threshold_rise_mv", "threshold_fall_mv", "tau_us", "tau_in_us"], "comparator")
    if not (0 < fall <= rise) or tau_output <= 0 or tau_pin <= 0:
        raise SimulationFailed(f"comparator: thresholds {rise} and {fall} mV, filters {tau_output} and "
                               f"{tau_pin} us make no sense")
    return Comparator(rise / 1e3, fall / 1e3, tau_pin * 1e-6, tau_output * 1e-6)


def regulator(simulator, ratios, middle=MIDDLE_CODE):
    """Amplifier error at codes 0, 21 and a middle code, its move with the pin and the
    dropout at the middle code, supply current and 20 kHz ripple, from the regulator at its
    final state."""
    taps = VREF / np.asarray(ratios)
    replace = {"CODE_MIDDLE": middle, "TAP_LOW": f"{taps[0]:.6f}", "TAP_MIDDLE": f"{taps[middle]:.6f}",
               "TAP_HIGH": f"{taps[21]:.6f}"}
    figures, _ = simulator.run("model/decks/regulator.sp", "regulator", replace)
    cases = []
    for case in range(5):
        names = [f"{quantity}_{case}" for quantity in ("code", "vin", "vout", "supply", "error")]
        code, pin, output, supply, error = require(figures, names, "regulator")
        cases.append(dict(code=int(round(code)), pin=pin, output=output, supply=supply, error=error))

    low, high, dropped = cases[2], cases[3], cases[4]
    slope = (high["error"] - low["error"]) / (high["pin"] - low["pin"])
    codes, errors = [], []
    for case in (cases[0], cases[2], cases[1]):
        codes.append(case["code"])
        errors.append(case["error"] - slope * (case["pin"] - taps[case["code"]] - 0.3))

    quiescent = np.mean([case["supply"] for case in cases[:4]]) - LOAD
    dropout_resistance = (dropped["pin"] - dropped["output"]) / LOAD
    ripple = require(figures, ["pin_ripple_2", "output_ripple_2", "output_phase_2"], "regulator")
    if not codes[0] < codes[1] < codes[2]:
        raise SimulationFailed(f"regulator: codes {codes} are not in order")
    if not 0 < quiescent < 1e-3:
        raise SimulationFailed(f"regulator: supply current less the load is {quiescent * 1e6:.1f} uA")
    return Regulator(codes, errors, slope, dropout_resistance, quiescent,
                     pin_ripple=ripple[0], output_ripple=ripple[1], output_phase=ripple[2])
