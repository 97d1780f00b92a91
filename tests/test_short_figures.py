import pytest

from spice import ROOT, DeckFailed, run_case

SHORT_FIGURES = str(ROOT / "benches" / "lib" / "short_figures.ngs")
HELD_STATE = str(ROOT / "benches" / "lib" / "held_state.ngs")


def short(done_at=0.7e-3, done_fall=2.9e-3, return_to=4.7, code1_late=0.0, pass_current=True):
    """A short from 1 to 2 ms after DONE at DONE_AT, DONE falling at DONE_FALL unless that
    is past the run, the output ramping back to RETURN_TO, and code1 rising to CODE1_LATE
    at 2.8 ms."""
    return run_case("short_known", {
        "SHORT_FIGURES": SHORT_FIGURES, "HELD_STATE": HELD_STATE, "DONE_AT": done_at, "DONE_RISE": done_at + 10e-9,
        "DONE_FALL_END": done_fall + 10e-9, "DONE_FALL": done_fall, "RETURN_TO": return_to,
        "CODE1_LATE": code1_late, "PASS_LINE": "let pass_current = v(pass)" if pass_current else ""})


def test_short_figures_known_answer():
    figures = short(done_fall=3.5e-3)
    assert figures["ilim_ma"] == pytest.approx(100.0, abs=0.5)
    assert figures["overshoot_pct"] == pytest.approx(30.0, abs=0.5)
    assert figures["inrush_ma"] == pytest.approx(110.0, abs=0.5)
    assert figures["drop_before_mv"] == pytest.approx(260.0, abs=0.5)
    assert figures["code"] == 21
    assert figures["ilim_flag"] == 1


def test_recovery_to_20_mv_under_the_output_before_the_short():
    # the ramp from 50 mV at 2 ms reaches 4.68 V after 600 us * 4.63 / 4.65
    assert short(done_fall=3.5e-3)["recover_us"] == pytest.approx(597.4, abs=0.5)


def test_recovery_needs_the_output_back():
    with pytest.raises(DeckFailed):
        short(done_fall=3.5e-3, return_to=4.6)


def test_done_falling_after_the_short_fails():
    with pytest.raises(DeckFailed):
        short(done_fall=2.5e-3)


def test_done_after_the_short_fails():
    with pytest.raises(DeckFailed):
        short(done_at=1.2e-3, done_fall=3.5e-3)


def test_code_moving_after_done_fails():
    with pytest.raises(DeckFailed):
        short(done_fall=3.5e-3, code1_late=1.8)


def test_no_pass_current_fails():
    with pytest.raises(DeckFailed):
        short(done_fall=3.5e-3, pass_current=False)
