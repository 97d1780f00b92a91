import pytest

from spice import ROOT, DeckFailed, run_case

FB_CAPACITANCE = str(ROOT / "benches" / "lib" / "fb_capacitance.ngs")


def added(node_f, frequency="1meg", tap_dc=1.2, **replace):
    text = dict(replace)
    text.update({"FB_CAPACITANCE": FB_CAPACITANCE, "NODE_F": node_f, "FREQUENCY": frequency, "TAP_DC": tap_dc})
    return run_case("fb_capacitance_known", text)


def test_capacitance_known_answer():
    # 620 fF behind nothing but its own 76 kohm source, less the 500 fF reference
    assert added("620f")["fb_cap_ff"] == pytest.approx(120.0, abs=0.5)


def test_capacitance_below_the_reference_is_negative():
    assert added("400f")["fb_cap_ff"] == pytest.approx(-100.0, abs=0.5)


def test_capacitance_holds_across_frequency():
    assert added("620f", frequency="100k")["fb_cap_ff"] == pytest.approx(120.0, abs=0.5)


def test_node_off_its_tap_gives_no_figure():
    with pytest.raises(DeckFailed):
        added("620f", tap_dc=1.226)


def test_missing_reference_fails():
    with pytest.raises(DeckFailed):
        added("620f", **{"let reference_z = v(lone)": ""})


def test_impedance_without_its_phase_fails():
    with pytest.raises(DeckFailed):
        added("620f", **{"let node_z = v(fb)": "let node_z = mag(v(fb))"})


def test_sweep_of_several_frequencies_fails():
    with pytest.raises(DeckFailed):
        added("620f", **{"ac lin 1 FREQUENCY FREQUENCY": "ac lin 3 1meg 2meg"})
