import pytest

from spice import ROOT, DeckFailed, run_case

LIB = ROOT / "benches" / "lib"


def point(fb_at, slope=10000):
    return run_case(
        "drop_point_known",
        {
            "DROP_POINT": str(LIB / "drop_point.ngs"),
            "OFFSET_FIGURES": str(LIB / "offset_figures.ngs"),
            "FB_AT": fb_at,
            "SLOPE": slope,
        },
    )


def test_point_known_answer_above_the_reference():
    figures = point(1.2031)
    assert figures["fb_op"] == pytest.approx(1.2031, abs=1e-6)
    # 3.1 mV at the input, referred through 3.4 / 1.2
    assert figures["offset_vout_mv"] == pytest.approx(8.783, abs=0.01)


def test_point_known_answer_below_the_reference():
    figures = point(1.1874)
    assert figures["fb_op"] == pytest.approx(1.1874, abs=1e-6)
    assert figures["offset_vout_mv"] == pytest.approx(-35.7, abs=0.01)


def test_point_with_a_gentle_transfer():
    assert point(1.21, slope=20)["fb_op"] == pytest.approx(1.21, abs=1e-6)


def test_point_outside_the_bracket_fails():
    with pytest.raises(DeckFailed):
        point(1.26)


def test_point_with_the_drop_falling_fails():
    with pytest.raises(DeckFailed):
        point(1.2, slope=-10000)


def test_point_garbled_input_fails():
    with pytest.raises(DeckFailed):
        point("1.2x3")
