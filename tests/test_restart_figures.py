import pytest

from spice import ROOT, DeckFailed, run_case

RESTART_FIGURES = str(ROOT / "benches" / "lib" / "restart_figures.ngs")


def restart(code4_after=1.8, load_fall=1.5e-3, pulse_end=1.51e-3):
    return run_case("restart_known", {
        "RESTART_FIGURES": RESTART_FIGURES, "CODE4_AFTER": code4_after, "LOAD_FALL_END": load_fall + 1e-7,
        "LOAD_FALL": load_fall, "PULSE_END": pulse_end})


def test_restart_code_known_answers():
    # 00101 before the pulse; code4 high after it gives 10101
    assert restart()["restart_code"] == 21
    assert restart(code4_after=0)["restart_code"] == 5


def test_restart_with_load_request_still_high_fails():
    with pytest.raises(DeckFailed):
        restart(load_fall=2.5e-3)


def test_no_pulse_in_the_run_gives_no_figure():
    with pytest.raises(DeckFailed, match="no figure"):
        restart(pulse_end=1.0)


def test_restart_garbled_pulse_end_fails():
    with pytest.raises(DeckFailed):
        restart(pulse_end="abc")
