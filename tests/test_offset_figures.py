import pytest

from spice import ROOT, DeckFailed, run_case

OFFSET_FIGURES = str(ROOT / "benches" / "lib" / "offset_figures.ngs")


def offset(fb_at):
    return run_case("offset_known", {"OFFSET_FIGURES": OFFSET_FIGURES, "FB_AT": fb_at})


def test_offset_known_answer():
    # 3 mV at the input, referred through 3.6 / 1.2
    assert offset(1.203)["offset_vout_mv"] == pytest.approx(9.0, abs=0.05)


def test_offset_sign_follows_the_input():
    assert offset(1.196)["offset_vout_mv"] == pytest.approx(-12.0, abs=0.05)


def test_offset_outside_the_sweep_fails():
    with pytest.raises(DeckFailed):
        offset(1.25)


def test_offset_garbled_input_fails():
    with pytest.raises(DeckFailed):
        offset("1.2x3")
