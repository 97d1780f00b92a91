import pytest

from spice import ROOT, DeckFailed, run_case

HELD_STATE = str(ROOT / "benches" / "lib" / "held_state.ngs")
BATTERY_STEP_FIGURES = str(ROOT / "benches" / "lib" / "battery_step_figures.ngs")


def step(peak=4.73, end=4.701, done_fall=4e-3, run_end=3e-3):
    return run_case("battery_step_known", {
        "HELD_STATE": HELD_STATE, "BATTERY_STEP_FIGURES": BATTERY_STEP_FIGURES, "PEAK_LEVEL": peak, "SETTLE_LEVEL": end,
        "DONE_FALL_END": done_fall + 1e-7, "DONE_FALL": done_fall, "RUN_END": run_end})


def test_battery_step_known_answer():
    figures = step()
    assert figures["code"] == 21
    assert figures["sag_mv"] == pytest.approx(140.0, abs=0.1)
    assert figures["overshoot_mv"] == pytest.approx(30.0, abs=0.1)
    assert figures["return_mv"] == pytest.approx(1.0, abs=0.1)


def test_return_error_is_a_distance_both_ways():
    assert step(end=4.699)["return_mv"] == pytest.approx(1.0, abs=0.1)
    assert step(peak=4.69, end=4.69)["overshoot_mv"] == pytest.approx(-10.0, abs=0.1)


def test_done_falling_after_the_step_fails():
    with pytest.raises(DeckFailed):
        step(done_fall=2.5e-3)


def test_run_too_short_after_the_return_fails():
    with pytest.raises(DeckFailed):
        step(run_end=2.4e-3)


def test_garbled_waveform_fails():
    with pytest.raises(DeckFailed):
        step(peak="abc")
