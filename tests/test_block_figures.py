import pytest

from spice import ROOT, DeckFailed, run_case

THRESHOLD_FIGURES = str(ROOT / "benches" / "lib" / "threshold_figures.ngs")
STARTUP_FIGURES = str(ROOT / "benches" / "lib" / "startup_figures.ngs")


def threshold(rise_at, fall_at):
    rise_end = float(rise_at.rstrip("m")) * 1e-3 + 1e-7
    fall_end = float(fall_at.rstrip("m")) * 1e-3 + 1e-7
    return run_case("threshold_known", {"THRESHOLD_FIGURES": THRESHOLD_FIGURES, "RISE_AT": rise_at,
                                        "RISE_END": rise_end, "FALL_AT": fall_at, "FALL_END": fall_end})


def test_threshold_known_answer():
    # 25 mV/ms: a rise at 5.5 ms is 250 mV, a fall at 14 ms is 237.5 mV
    figures = threshold("5.5m", "14m")
    assert figures["threshold_rise_mv"] == pytest.approx(250.0, abs=0.5)
    assert figures["threshold_fall_mv"] == pytest.approx(237.5, abs=0.5)
    assert figures["threshold_mv"] == pytest.approx(243.75, abs=0.5)


def test_threshold_ignores_the_flag_before_the_ramp():
    # the flag falls at 0.5 ms, before the ramp, and must not be taken as the fall
    figures = threshold("3.5m", "12m")
    assert figures["threshold_rise_mv"] == pytest.approx(200.0, abs=0.5)
    assert figures["threshold_fall_mv"] == pytest.approx(287.5, abs=0.5)


def test_threshold_without_a_crossing_fails():
    with pytest.raises(DeckFailed):
        threshold("18m", "19m")


def startup(settle_at, ramp_end):
    settle_end = float(settle_at.rstrip("u")) * 1e-6 + 1e-6
    return run_case("startup_known", {"STARTUP_FIGURES": STARTUP_FIGURES, "SETTLE_AT": settle_at,
                                      "SETTLE_END": settle_end, "RAMP_END": ramp_end})


def test_startup_known_answer():
    figures = startup("300u", "100u")
    assert figures["start_us"] == pytest.approx(200.0, abs=2)


def test_startup_clamps_at_zero_when_settled_before_the_ramp_ends():
    assert startup("300u", "1m")["start_us"] == 0


REJECTION_FIGURES = str(ROOT / "benches" / "lib" / "rejection_figures.ngs")
DIP_FIGURES = str(ROOT / "benches" / "lib" / "dip_figures.ngs")


def test_rejection_known_answer():
    # 30.62 kohm over 1 kohm divides by 31.62, 30 dB
    figures = run_case("rejection_known", {"REJECTION_FIGURES": REJECTION_FIGURES, "TOP": "30.62k"})
    assert figures["psrr_db"] == pytest.approx(30.0, abs=0.01)


def test_rejection_of_a_wire_is_zero():
    figures = run_case("rejection_known", {"REJECTION_FIGURES": REJECTION_FIGURES, "TOP": "1m"})
    assert figures["psrr_db"] == pytest.approx(0.0, abs=0.01)


def test_dip_known_answer_ignores_the_earlier_dip():
    figures = run_case("dip_known", {"DIP_FIGURES": DIP_FIGURES, "LOWEST": "2.95"})
    assert figures["dip_mv"] == pytest.approx(50.0, abs=0.5)


def test_dip_follows_the_depth():
    figures = run_case("dip_known", {"DIP_FIGURES": DIP_FIGURES, "LOWEST": "2.975"})
    assert figures["dip_mv"] == pytest.approx(25.0, abs=0.5)


def test_dip_without_the_step_time_fails():
    with pytest.raises(DeckFailed):
        run_case("dip_known", {"DIP_FIGURES": DIP_FIGURES, "LOWEST": "2.95", "vstep step_node 0 300u": "",
                               "rstep step_node 0 1meg": ""})


FILTER_FIGURES = str(ROOT / "benches" / "lib" / "filter_figures.ngs")


@pytest.mark.parametrize("cap, tau", [("25p", 25.0), ("12.5p", 12.5)])
def test_filter_time_constant_known_answer(cap, tau):
    figures = run_case("filter_known", {"FILTER_FIGURES": FILTER_FIGURES, "CAP": cap})
    assert figures["tau_us"] == pytest.approx(tau, rel=0.02)


def test_filter_without_a_step_fails():
    with pytest.raises(DeckFailed):
        run_case("filter_known", {"FILTER_FIGURES": FILTER_FIGURES, "CAP": "25p", "2.05)": "2.0)"})


STEP_FIGURES = str(ROOT / "benches" / "lib" / "step_figures.ngs")


@pytest.mark.parametrize("offset, low, high", [(0.003, 97.0, 103.0), (-0.004, 96.0, 104.0)])
def test_steps_known_answer(offset, low, high):
    figures = run_case("steps_known", {"STEP_FIGURES": STEP_FIGURES, "OFFSET": offset})
    assert figures["step_min_mv"] == pytest.approx(low, abs=0.01)
    assert figures["step_max_mv"] == pytest.approx(high, abs=0.01)
    assert figures["tap_error_mv"] == pytest.approx(abs(offset) * 1000, abs=0.01)


def test_steps_without_taps_fail():
    with pytest.raises(DeckFailed):
        run_case("steps_known", {"STEP_FIGURES": STEP_FIGURES, "OFFSET": 0,
                                 "let tap_volts = 2.6 + 0.1 * vector(22)": "", "let tap_volts[5] = 3.1 + 0": ""})

