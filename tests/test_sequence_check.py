import pytest

from spice import ROOT, DeckFailed, run_case

SEQUENCE_CHECK = str(ROOT / "benches" / "lib" / "sequence_check.ngs")
PERIOD = 30.5176e-6
FIRST_EDGE = 10e-6 + 2.5e-9


def edge(clock):
    """Mid-swing time of a rising clock edge, counted from the first one after 250 us."""
    first_after_release = 8
    return FIRST_EDGE + (first_after_release + clock - 1) * PERIOD


def sequence(load_clock, steps, period=PERIOD):
    load_at = edge(load_clock)
    done_at = load_at + steps * 5 * PERIOD
    return run_case("sequence_known", {
        "SEQUENCE_CHECK": SEQUENCE_CHECK, "LOAD_AT": load_at, "LOAD_RISE": load_at + 10e-9,
        "DONE_AT": done_at, "DONE_RISE": done_at + 10e-9, "CLOCK_PERIOD": period})


def test_sequence_known_answer():
    assert sequence(11, 7)["sequence_steps"] == pytest.approx(7.0, abs=0.01)


def test_load_request_a_clock_early_fails():
    with pytest.raises(DeckFailed):
        sequence(10, 7)


def test_load_request_a_clock_late_fails():
    with pytest.raises(DeckFailed):
        sequence(12, 7)


def test_half_step_fails():
    with pytest.raises(DeckFailed):
        sequence(11, 6.5)


def test_garbled_sequence_fails():
    with pytest.raises(DeckFailed):
        run_case("sequence_known", {"SEQUENCE_CHECK": SEQUENCE_CHECK, "LOAD_AT": "x", "LOAD_RISE": "y",
                                    "DONE_AT": 1e-3, "DONE_RISE": 1.00001e-3})


def test_steps_counted_in_the_given_period():
    # 7 steps of the real clock are 3.5 steps of a clock twice as long, not a whole number
    with pytest.raises(DeckFailed):
        sequence(11, 7, period=2 * PERIOD)
    # and 8 steps of it are 4
    assert sequence(11, 8, period=2 * PERIOD)["sequence_steps"] == pytest.approx(4.0, abs=0.01)


def test_missing_period_fails():
    with pytest.raises(DeckFailed):
        sequence(11, 7, period="x")
