import pytest

from spice import ROOT, DeckFailed, run_case

CODE_CHOICE = str(ROOT / "benches" / "lib" / "code_choice.inc")
FINAL_STATE = str(ROOT / "benches" / "lib" / "final_state.ngs")
LOOP_GAIN = str(ROOT / "benches" / "lib" / "loop_gain.ngs")


def choose(vdd, drop, load):
    return run_case("code_choice", {"CODE_CHOICE": CODE_CHOICE, "vdd=3.0": f"vdd={vdd}",
                                    "drop=0.2": f"drop={drop}", "choice_load=0.02": f"choice_load={load}"})


@pytest.mark.parametrize("vdd, drop, load, code", [
    (3.0, 0.2, 0.02, 2),
    (3.6, 0.2, 0.02, 8),
    (3.65, 0.2, 0.02, 8),
    (5.0, 0.2, 0.02, 21),
    (3.0, 0.4, 0.02, 0),
    (5.0, 0.4, 0.02, 19),
    (3.0, 2.3, 0.02, 0),
    (5.0, 2.3, 0.0001, 1),
    (5.0, 2.3, 0.02, 0),
])
def test_code_choice_known_answers(vdd, drop, load, code):
    figures = choose(vdd, drop, load)
    assert figures["valid"] == 1
    assert figures["code"] == code


def test_code_choice_without_a_battery_in_range_is_invalid():
    assert choose(5.0, 2.5, 0.02)["valid"] == 0


def test_code_choice_garbled_input_fails():
    with pytest.raises(DeckFailed):
        choose(3.0, "abc", 0.02)


def test_final_state_sets_the_pin_drop():
    figures = run_case("final_state_known", {"CODE_CHOICE": CODE_CHOICE, "FINAL_STATE": FINAL_STATE})
    assert figures["code"] == 2
    assert figures["drop_mv"] == pytest.approx(200.0, abs=0.01)
    # 2.8 V out at its tap, 0.2 V drop, 2 ohm carrying 20 mA plus 3.0 mA into the 1 kohm drain
    assert figures["battery_v"] == pytest.approx(3.0 + 2 * (0.02 + 3.0e-3), abs=1e-4)


def test_final_state_without_a_valid_code_fails():
    with pytest.raises(DeckFailed):
        run_case("final_state_known", {"CODE_CHOICE": CODE_CHOICE, "FINAL_STATE": FINAL_STATE, "drop=0.2": "drop=2.5"})


def loop(gain):
    return run_case("loop_known", {"LOOP_GAIN": LOOP_GAIN, "GAIN": gain})


def test_loop_gain_known_two_pole_loop():
    figures = loop(-100)
    # loaded T0 = 90 (39.08 dB), poles at 1 kHz and 1 MHz: |T| = 1 at 89.6 kHz, 85.5 degrees
    assert figures["loop_dc_db"] == pytest.approx(39.085, abs=0.02)
    assert figures["ugf_khz"] == pytest.approx(89.65, rel=0.01)
    assert figures["pm_deg"] == pytest.approx(85.52, abs=0.3)


def test_loop_gain_follows_the_forward_gain():
    assert loop(-50)["ugf_khz"] == pytest.approx(44.8, rel=0.02)


def test_loop_gain_sign_error_is_seen():
    figures = loop(100)
    assert figures["loop_dc_db"] == pytest.approx(39.085, abs=0.05)
    assert abs(figures["pm_deg"] - 85.52) > 90


def test_loop_gain_without_the_probe_fails():
    with pytest.raises(DeckFailed):
        run_case("loop_known", {"LOOP_GAIN": LOOP_GAIN, "GAIN": -100, "vprobe loop_b loop_a dc 0 ac 0": "rshort loop_b loop_a 1"})


def test_final_state_refuses_a_collapsed_output():
    with pytest.raises(DeckFailed):
        run_case("final_state_known", {"CODE_CHOICE": CODE_CHOICE, "FINAL_STATE": FINAL_STATE, "vout vout 0 2.8": "vout vout 0 -16"})


def test_final_state_takes_no_step_from_a_pin_above_the_battery():
    # 50 mA pushed into the pin lifts it over the battery, a point the trim must not follow
    with pytest.raises(DeckFailed):
        run_case("final_state_known", {"CODE_CHOICE": CODE_CHOICE, "FINAL_STATE": FINAL_STATE,
                                        "rdrain vin 0 1k": "ipush 0 vin 0.05"})


def test_final_state_refuses_an_output_far_from_its_tap():
    # code 2 puts the tap at 2.8 V; an output at 3.3 V is 0.5 V from it, a false point
    with pytest.raises(DeckFailed):
        run_case("final_state_known", {"CODE_CHOICE": CODE_CHOICE, "FINAL_STATE": FINAL_STATE,
                                        "vout vout 0 2.8": "vout vout 0 3.3"})


def false_band(low, high):
    # the output leaps to 6 V, a false point, for batteries between low and high
    return {"CODE_CHOICE": CODE_CHOICE, "FINAL_STATE": FINAL_STATE,
            "vout vout 0 2.8": f"bout vout 0 v = v(battery) > {low} && v(battery) < {high} ? 6 : 2.8"}


def test_final_state_returns_to_the_true_point_nearest_a_false_band():
    # the target, 3.046 V, lies in a band of false points 1 mV wide
    figures = run_case("final_state_known", false_band(3.0455, 3.0465))
    assert not 3.0455 < figures["battery_v"] < 3.0465
    assert figures["drop_mv"] == pytest.approx(200.0, abs=1.0)


def test_final_state_fails_inside_a_wide_false_band():
    with pytest.raises(DeckFailed):
        run_case("final_state_known", false_band(3.0435, 3.0485))


RAIL_GAP = str(ROOT / "benches" / "lib" / "rail_gap.ngs")


def rail_gap(y_high):
    return run_case("rail_gap_known", {"RAIL_GAP": RAIL_GAP, "Y_HIGH": y_high})["rail_gap_mv"]


def test_rail_gap_takes_the_widest_gap():
    # the high output 40 mV under its rail, against 30 mV on the low output of the other state
    assert rail_gap(2.56) == pytest.approx(40.0, abs=1e-6)
    assert rail_gap(2.59) == pytest.approx(30.0, abs=1e-6)


def test_rail_gap_reads_a_swapped_output_as_a_whole_rail():
    assert rail_gap(0.0) == pytest.approx(2600.0, abs=1e-6)


def test_rail_gap_garbled_input_fails():
    with pytest.raises(DeckFailed):
        rail_gap("abc")


def test_rail_gap_missing_input_fails():
    with pytest.raises(DeckFailed):
        run_case("rail_gap_known", {"RAIL_GAP": RAIL_GAP, "let y_high = Y_HIGH": ""})
