import pytest

from spice import ROOT, DeckFailed, run_case

RETURN_FIGURES = str(ROOT / "benches" / "lib" / "return_figures.ngs")


def return_time(start, final, arrive, glitch=None):
    return run_case("return_known", {"RETURN_FIGURES": RETURN_FIGURES, "START": start, "FINAL": final,
                                     "ARRIVE": arrive, "GLITCH": start if glitch is None else glitch})


def test_return_from_the_top_known_answer():
    # 2 V down over 2 us: within 0.2 V of the end after 1.8 us
    assert return_time(4.8, 2.8, "12u")["return_us"] == pytest.approx(1.8, abs=0.02)


def test_return_from_the_floor_known_answer():
    # 1.2 V up over 4 us: within 0.12 V of the end after 3.6 us
    assert return_time(0.6, 1.8, "14u")["return_us"] == pytest.approx(3.6, abs=0.02)


def test_return_follows_the_speed():
    assert return_time(4.8, 2.8, "11u")["return_us"] == pytest.approx(0.9, abs=0.02)


def test_return_ignores_a_crossing_before_the_step():
    # the glitch to 2.9 V passes the band edge at 3.0 V before the step
    assert return_time(4.8, 2.8, "12u", glitch=2.9)["return_us"] == pytest.approx(1.8, abs=0.02)


def test_return_without_a_move_fails():
    with pytest.raises(DeckFailed):
        return_time(4.8, 4.75, "12u")


def test_return_without_the_step_time_fails():
    with pytest.raises(DeckFailed):
        run_case("return_known", {"RETURN_FIGURES": RETURN_FIGURES, "START": 4.8, "FINAL": 2.8, "ARRIVE": "12u",
                                  "GLITCH": 4.8, "vstep step_node 0 10u": "", "rstep step_node 0 1meg": ""})


def test_return_that_ends_before_settling_fails():
    # the gate is still moving when the run ends, so the last 2 us are not a final level
    with pytest.raises(DeckFailed):
        return_time(4.8, 2.8, "40u")
