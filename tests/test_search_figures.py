import pytest

from spice import ROOT, DeckFailed, run_case

SEARCH_FIGURES = str(ROOT / "benches" / "lib" / "search_figures.ngs")
FIVE_CLOCKS = 5 / 32768


def search(code, done_at=1.5e-3, load_at=None, step_at=None, first_code0=1.8, threshold=0.25,
           ilim=(0.3e-3, 0.35e-3), pass_current=True):
    """A search that ends at DONE_AT with CODE, LOAD_REQ five clocks before DONE unless
    told otherwise, and code0 leaving FIRST_CODE0 at STEP_AT when one is given. A threshold
    of None leaves the comparator's threshold out. ILIM is high over the interval ILIM."""
    if load_at is None:
        load_at = done_at - FIVE_CLOCKS
    if step_at is None:
        step_at = 2.1e-3
    bits = {f"BIT{bit}": 1.8 * ((code >> bit) & 1) for bit in range(5)}
    return run_case("search_known", {
        "SEARCH_FIGURES": SEARCH_FIGURES, "DONE_AT": done_at, "DONE_RISE": done_at + 10e-9,
        "LOAD_AT": load_at, "LOAD_RISE": load_at + 10e-9, "CODE0_FIRST": first_code0,
        "STEP_AT": step_at, "STEP_END": step_at + 10e-9,
        "ILIM_RISE": ilim[0], "ILIM_RISE_END": ilim[0] + 10e-9,
        "ILIM_FALL": ilim[1], "ILIM_FALL_END": ilim[1] + 10e-9,
        "PASS_LINE": "let pass_current = v(pass)" if pass_current else "",
        "THRESHOLD_LINE": "" if threshold is None else f"let search_threshold = {threshold}", **bits})


def test_search_figures_known_answer():
    figures = search(7)
    assert figures["search_ms"] == pytest.approx(1.25, abs=0.001)
    assert figures["final_drop_mv"] == pytest.approx(300.0, abs=0.5)
    assert figures["code"] == 7
    assert figures["first_step_us"] == pytest.approx(152.59, abs=0.05)


def test_search_figures_read_the_code_bits_in_order():
    assert search(24)["code"] == 24
    assert search(3)["code"] == 3


def test_due_code_from_the_settled_pin():
    # a 3.6 V pin leaves 250 mV over 3.35 V, so code 7 (3.3 V) is due and code 8 is not
    figures = search(7)
    assert figures["due_code"] == 7
    assert figures["code_offset"] == 0
    assert search(8)["code_offset"] == 1
    assert search(5)["code_offset"] == -2


def test_due_code_follows_the_threshold():
    # over a 3.6 V pin, 210 mV leaves code 7 (3.3 V) due and 350 mV code 6 (3.2 V)
    assert search(7, threshold=0.21)["due_code"] == 7
    assert search(7, threshold=0.35)["due_code"] == 6
    assert search(7, threshold=0.35)["code_offset"] == 1


def test_due_code_without_a_threshold_fails():
    with pytest.raises(DeckFailed):
        search(7, threshold=None)


def test_first_step_read_from_code0_before_done():
    load_at = 0.8e-3
    figures = search(20, load_at=load_at, step_at=load_at + FIVE_CLOCKS, first_code0=1.8)
    assert figures["first_step_us"] == pytest.approx(152.59, abs=0.05)


def test_first_step_at_two_and_a_half_clocks_fails():
    load_at = 0.8e-3
    with pytest.raises(DeckFailed):
        search(20, load_at=load_at, step_at=load_at + FIVE_CLOCKS / 2)


def test_first_step_at_ten_clocks_fails():
    with pytest.raises(DeckFailed):
        search(21, load_at=1.5e-3 - 2 * FIVE_CLOCKS)


def test_code0_rising_is_no_step():
    # code0 low before the step and high after it is the wrong edge, so DONE decides
    load_at = 0.8e-3
    with pytest.raises(DeckFailed):
        search(21, load_at=load_at, step_at=load_at + FIVE_CLOCKS, first_code0=0)


def test_search_without_load_request_fails():
    with pytest.raises(DeckFailed):
        search(7, load_at=2.15e-3)


def test_search_without_done_gives_no_figure():
    with pytest.raises(DeckFailed):
        search(7, done_at=3e-3)


def test_search_window_after_the_run_fails():
    # DONE at 2.0 ms puts the window at 2.2 to 2.3 ms, after the 2.2 ms run
    with pytest.raises(DeckFailed):
        search(0, done_at=2e-3)


def test_search_garbled_load_request_fails():
    with pytest.raises(DeckFailed):
        run_case("search_known", {
            "SEARCH_FIGURES": SEARCH_FIGURES, "DONE_AT": 1.5e-3, "DONE_RISE": 1.50001e-3,
            "LOAD_AT": "1.34m1", "LOAD_RISE": "x", "CODE0_FIRST": 1.8, "STEP_AT": 2.1e-3,
            "STEP_END": 2.10001e-3, **{f"BIT{bit}": 1.8 for bit in range(5)}})


def test_inrush_is_the_peak_before_done():
    # 120 mA at 0.4 ms counts, 300 mA after DONE does not
    assert search(7)["inrush_ma"] == pytest.approx(120.0, abs=0.5)


def test_inrush_without_the_pass_current_fails():
    with pytest.raises(DeckFailed):
        search(7, pass_current=False)


def test_hold_counts_from_half_a_clock_before_load_request_is_due():
    # release at 250 us, so the hold counts from 250 + 10.5 clocks = 570.4 us
    assert search(7)["hold_us"] == pytest.approx(0.0, abs=0.1)
    assert search(7, ilim=(0.7e-3, 0.9e-3))["hold_us"] == pytest.approx(200.0, abs=0.5)
    assert search(7, ilim=(0.3e-3, 0.6e-3))["hold_us"] == pytest.approx(29.6, abs=0.5)


def test_hold_stops_at_done():
    assert search(7, ilim=(1.4e-3, 1.8e-3))["hold_us"] == pytest.approx(100.0, abs=0.5)


def test_drop_at_the_top_code_before_the_first_decision():
    # under a 3.6 V pin the output is 3.0 V until 1.65 ms and 3.3 V to 1.85 ms, so 600 mV
    # before a decision at 1.5 ms and 300 mV before one at 1.85 ms
    assert search(7)["dropout_mv"] == pytest.approx(600.0, abs=0.5)
    assert search(7, done_at=1.85e-3)["dropout_mv"] == pytest.approx(300.0, abs=0.5)
