import pytest

from spice import ROOT, DeckFailed, run_case

SETTLED_TAP = str(ROOT / "benches" / "lib" / "settled_tap.ngs")


def settled(level):
    return run_case("settled_tap_known", {"SETTLED_TAP": SETTLED_TAP, "LEVEL": level})


def test_settled_tap_known_answer():
    figures = settled(4.71)
    assert figures["vout_v"] == pytest.approx(4.71, abs=1e-4)
    assert figures["tap_code"] == 21
    assert figures["tap_offset_mv"] == pytest.approx(10.0, abs=0.1)
    assert figures["vout_swing_mv"] == pytest.approx(4.0, abs=0.1)
    # the ramp down after 0.3 ms is slower than the ripple rises, so the peak lies just past it
    assert figures["vout_peak_v"] == pytest.approx(4.7506, abs=2e-4)
    assert figures["vddl_peak_v"] == pytest.approx(0.12, abs=1e-4)


def test_tap_offset_is_a_distance_both_ways():
    assert settled(3.13)["tap_code"] == 5
    assert settled(3.13)["tap_offset_mv"] == pytest.approx(30.0, abs=0.1)
    assert settled(3.17)["tap_code"] == 6
    assert settled(3.17)["tap_offset_mv"] == pytest.approx(30.0, abs=0.1)


def test_output_beyond_the_taps_is_measured_from_the_end_taps():
    assert settled(4.95)["tap_offset_mv"] == pytest.approx(250.0, abs=0.1)
    assert settled(2.0)["tap_offset_mv"] == pytest.approx(600.0, abs=0.1)


def test_settled_tap_garbled_input_fails():
    with pytest.raises(DeckFailed):
        settled("abc")
