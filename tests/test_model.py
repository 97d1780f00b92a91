import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))

import blocks  # noqa: E402
import headroom  # noqa: E402
import noise  # noqa: E402
from simulate import SimulationFailed, parse_figures, require  # noqa: E402


def exact_design(threshold=0.25, step=0.1, ripple=0.0):
    """Taps exactly 2.6 V + STEP a code, no amplifier error, no supply current, no ripple."""
    ratios = headroom.VREF / (2.6 + step * np.arange(22))
    comparator = headroom.Comparator(threshold, threshold, 20e-6, 20e-6)
    regulator = headroom.Regulator([0, 7, 21], [0.0, 0.0, 0.0], 0.0, dropout_resistance=2.5,
                                   quiescent=0.0, pin_ripple=ripple)
    return headroom.Design(ratios, comparator, regulator)


# SEARCH

def test_exact_taps_give_known_final_drops():
    # pin = battery - 2 ohm x 20 mA; the search stops at the first code with more than 250 mV
    design = exact_design()
    batteries = [3.00, 3.70, 4.28, 5.00]
    codes = headroom.search(design, batteries)
    assert list(codes) == [1, 8, 13, 21]
    drops = design.final_drop(codes, np.array(batteries))
    assert drops == pytest.approx([0.26, 0.26, 0.34, 0.26], abs=1e-9)


def test_threshold_twice_as_high_is_caught():
    design = exact_design(threshold=0.5)
    codes = headroom.search(design, [3.70])
    assert codes[0] == 5
    assert design.final_drop(codes, np.array([3.70]))[0] == pytest.approx(0.56, abs=1e-9)


def test_step_twice_as_long_is_caught():
    design = exact_design(step=0.2)
    codes = headroom.search(design, [3.70])
    # taps at 2.6, 2.8 and so on, so code 4 (3.4 V) leaves 260 mV under 3.66 V
    assert codes[0] == 4
    assert design.final_drop(codes, np.array([3.70]))[0] == pytest.approx(0.26, abs=1e-9)


def test_search_runs_to_code_zero_when_no_code_has_the_drop():
    design = exact_design()
    assert headroom.search(design, [2.85])[0] == 0


def test_ripple_peak_stops_the_search_a_code_early():
    # code 8 leaves 240 mV, 10 mV short, and the filtered ripple's peak crosses the threshold
    design = exact_design()
    calm = headroom.search(design, [3.68])[0]
    rippled = headroom.search(exact_design(ripple=1.0), [3.68])[0]
    assert calm == 7
    assert rippled == 8


def test_due_code_matches_the_search_bench_rule():
    design = exact_design()
    assert list(headroom.due_code(design, np.array([3.00, 3.70, 5.00]))) == [1, 8, 21]


def test_due_code_follows_the_drop_target():
    # a 3.96 V pin: 3.7 V (code 11) leaves 260 mV, 3.6 V (code 10) 360 mV
    design = exact_design()
    battery = np.array([4.0])
    assert list(headroom.due_code(design, battery, headroom.THRESHOLDS[0])) == [11]
    assert list(headroom.due_code(design, battery, headroom.THRESHOLDS[2])) == [10]
    assert list(headroom.due_code(design, battery, headroom.THRESHOLDS[3])) == [10]
    assert list(headroom.due_code(design, battery, headroom.THRESHOLDS[1])) == [11]


def test_search_stops_at_each_setting_due_code():
    for setting, threshold in headroom.THRESHOLDS.items():
        design = exact_design(threshold=threshold)
        batteries = np.array([3.02, 3.68, 4.33, 4.97])
        assert list(headroom.search(design, batteries)) == list(headroom.due_code(design, batteries, threshold)), setting


def test_dropout_limits_the_output():
    design = exact_design()
    # code 21 asks for 4.7 V from a 4.66 V pin
    assert design.output(21, 4.66, 0.02) == pytest.approx(4.66 - 2.5 * 0.02)


# EXTREMES

def test_extremes_in_both_orders():
    batteries = np.array([3.0, 3.5, 4.0])
    for drops in ([0.25, 0.30, 0.35], [0.35, 0.30, 0.25]):
        least, least_battery, greatest, greatest_battery = headroom.extremes(batteries, np.array(drops))
        assert (least, greatest) == (0.25, 0.35)
        assert least_battery == batteries[drops.index(0.25)]
        assert greatest_battery == batteries[drops.index(0.35)]


def test_extremes_refuse_missing_drops():
    with pytest.raises(ValueError):
        headroom.extremes(np.array([3.0]), np.array([np.nan]))
    with pytest.raises(ValueError):
        headroom.extremes(np.array([]), np.array([]))


# NOISE

def test_port_noise_known_answer():
    frequency = np.linspace(10, 100e3, 1001)
    added = noise.port_noise(frequency, np.ones_like(frequency), 1e3, 27.0)
    expected = math.sqrt(4 * 1.380649e-23 * 300.15 * 1e3 * (100e3 - 10))
    assert added == pytest.approx(expected, rel=1e-6)
    doubled = noise.port_noise(frequency, np.full_like(frequency, 2.0), 1e3, 27.0)
    assert doubled == pytest.approx(2 * expected, rel=1e-6)


def test_port_noise_needs_the_whole_band():
    frequency = np.linspace(10, 50e3, 11)
    with pytest.raises(SimulationFailed):
        noise.port_noise(frequency, np.ones_like(frequency), 1e3, 27.0)


def summary(extra=()):
    lines = {
        "onoise_total.m.xcore.x1.msky130_fd_pr__nfet_g5v0d10v5.id": 3e-6,
        "onoise_total.m.xcore.x1.msky130_fd_pr__nfet_g5v0d10v5.1overf": 4e-6,
        "onoise_total_rref_thermal": 12e-6,
        "onoise_total.m.xtree.xn1.msky130_fd_pr__nfet_g5v0d10v5.id": float("nan"),
        "onoise_total_r.xladder.xr0.rend1_thermal": 1e-6,
        "onoise_total": 1.0,
    }
    lines.update(extra)
    return noise.generators(lines)


def test_device_noise_replaces_the_divider_and_sums_the_rest():
    device, replaced, left_out = noise.device_noise(summary())
    assert device == pytest.approx(13e-6)
    assert (replaced, left_out) == (2, 0)


def test_device_noise_leaves_out_an_uncoupled_switch_only():
    uncoupled = {"onoise_total.m.xcore.x9.msky130_fd_pr__nfet_g5v0d10v5.id": float("nan"),
                 "onoise_total.m.xcore.x9.msky130_fd_pr__nfet_g5v0d10v5.rbdb": 1e-17}
    device, _, left_out = noise.device_noise(summary(uncoupled))
    assert device == pytest.approx(13e-6) and left_out == 1
    coupled = {"onoise_total.m.xcore.x9.msky130_fd_pr__nfet_g5v0d10v5.id": float("nan"),
               "onoise_total.m.xcore.x9.msky130_fd_pr__nfet_g5v0d10v5.rbdb": 1e-7}
    with pytest.raises(SimulationFailed):
        noise.device_noise(summary(coupled))


def test_noise_summary_must_exist():
    with pytest.raises(SimulationFailed):
        noise.generators({"onoise_total": 1e-6})


def test_wrdata_file_of_the_wrong_shape_fails(tmp_path):
    path = tmp_path / "gain.txt"
    path.write_text("10 1 2\n20 1 2\n")
    with pytest.raises(SimulationFailed):
        noise.read_columns(path, 1)
    with pytest.raises(SimulationFailed):
        noise.read_columns(tmp_path / "absent.txt", 1)


# SIMULATION OUTPUT

def test_figures_are_read_and_garbled_ones_fail():
    figures = parse_figures("tap_ratio_0 = 0.461702\nNote: no figure\nport_resistance_0 = 104122.0\n")
    assert figures == {"tap_ratio_0": 0.461702, "port_resistance_0": 104122.0}
    with pytest.raises(SimulationFailed):
        parse_figures("tap_ratio_0 = 0.46x\n")
    with pytest.raises(SimulationFailed):
        parse_figures("tap_ratio_0 = 0.4\ntap_ratio_0 = 0.5\n")


def test_a_missing_figure_fails():
    with pytest.raises(SimulationFailed):
        require({"tap_ratio_0": 0.46}, ["tap_ratio_0", "tap_ratio_1"], "ladder")
    with pytest.raises(SimulationFailed):
        require({"tap_ratio_0": float("nan")}, ["tap_ratio_0"], "ladder")


class FakeSimulator:
    def __init__(self, text):
        self.text = text
        self.replaced = None

    def run(self, deck, name, replace=None):
        self.replaced = replace
        return parse_figures(self.text), self.text


def ladder_text(ratios):
    return "".join(f"tap_ratio_{code} = {ratio}\nstring_current_{code} = 6e-06\nport_resistance_{code} = 1e5\n"
                   for code, ratio in enumerate(ratios))


def test_ladder_reads_its_deck_and_refuses_a_short_one():
    ratios = headroom.VREF / (2.6 + 0.1 * np.arange(22))
    read, _, _ = blocks.ladder(FakeSimulator(ladder_text(ratios)))
    assert read == pytest.approx(ratios)
    with pytest.raises(SimulationFailed):
        blocks.ladder(FakeSimulator(ladder_text(ratios[:21])))
    with pytest.raises(SimulationFailed):
        blocks.ladder(FakeSimulator(ladder_text(ratios[::-1])))


def test_comparator_thresholds_in_either_order():
    good = "threshold_rise_mv = 252\nthreshold_fall_mv = 247\ntau_us = 25\ntau_in_us = 24\n"
    comparator = blocks.comparator(FakeSimulator(good))
    assert comparator.threshold == pytest.approx(0.2495)
    assert comparator.tau_pin == pytest.approx(24e-6) and comparator.tau_output == pytest.approx(25e-6)
    swapped = "threshold_rise_mv = 247\nthreshold_fall_mv = 252\ntau_us = 25\ntau_in_us = 24\n"
    with pytest.raises(SimulationFailed):
        blocks.comparator(FakeSimulator(swapped))


def test_comparator_runs_at_its_setting():
    simulator = FakeSimulator("threshold_rise_mv = 352\nthreshold_fall_mv = 347\ntau_us = 22\ntau_in_us = 24\n")
    assert blocks.comparator(simulator, 3).threshold == pytest.approx(0.3495)
    assert simulator.replaced == {".param dsel=0": ".param dsel=3"}


def test_drop_setting_read_from_signoff():
    sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "model"))
    import bench
    assert bench.drop_setting("2.0") == 2
    assert bench.drop_setting("0") == 0
    for garbled in ("4", "1.5", "-1", "low", ""):
        with pytest.raises(ValueError):
            bench.drop_setting(garbled)


def test_replacing_text_that_is_not_in_the_deck_fails(tmp_path):
    from simulate import Simulator
    header = tmp_path / "header.inc"
    netlist = tmp_path / "netlist.inc"
    header.write_text("* header\n")
    netlist.write_text("* cells\n")
    simulator = Simulator(header, netlist, tmp_path / "run")
    with pytest.raises(SimulationFailed):
        simulator.run("benches/comparator.sp", "comparator", {".param dsel=9": ".param dsel=1"})


def regulator_text(middle_error=0.002, dropout_output=3.28):
    taps = headroom.VREF / (headroom.VREF / (2.6 + 0.1 * np.arange(22)))
    cases = [(0, 0.30, 0.001), (21, 0.30, 0.003), (7, 0.30, middle_error), (7, 0.40, middle_error + 0.0004),
             (7, 0.05, -0.003)]
    lines = []
    for case, (code, headroom_v, error) in enumerate(cases):
        pin = taps[code] + headroom_v
        output = dropout_output if case == 4 else taps[code]
        lines += [f"code_{case} = {code}", f"vin_{case} = {pin}", f"vout_{case} = {output}",
                  f"supply_{case} = 0.02011", f"error_{case} = {error}"]
    lines += ["pin_ripple_2 = 0.998", "output_ripple_2 = 0.004", "output_phase_2 = -0.2"]
    return "\n".join(lines) + "\n"


def test_regulator_figures_known_answers():
    ratios = headroom.VREF / (2.6 + 0.1 * np.arange(22))
    regulator = blocks.regulator(FakeSimulator(regulator_text()), ratios)
    assert regulator.error_codes == [0, 7, 21]
    assert regulator.input_error == pytest.approx([0.001, 0.002, 0.003])
    assert regulator.error_slope == pytest.approx(0.004)
    # pin 3.35 V, output 3.28 V at 20 mA
    assert regulator.dropout_resistance == pytest.approx(3.5)
    assert regulator.quiescent == pytest.approx(110e-6)
    with pytest.raises(SimulationFailed):
        blocks.regulator(FakeSimulator(regulator_text().replace("error_3", "errors_3")), ratios)


def test_project_includes_are_put_in_place_and_a_missing_one_fails(tmp_path):
    from simulate import ROOT, expand
    lines = expand(ROOT / "tests" / "cases" / "model_include_top.sp")
    assert lines == ["model include case", "* PART", "v1 a 0 1", "r1 a 0 1k", ".end"]
    broken = ROOT / "tests" / "cases" / "model_include_top.sp"
    text = broken.read_text().replace("model_include_part.inc", "model_include_absent.inc")
    with pytest.raises(SimulationFailed):
        missing = tmp_path / "top.sp"
        missing.write_text(text)
        expand(missing)
