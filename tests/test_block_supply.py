import pytest

from spice import ROOT, DeckFailed, run_case

BLOCK_SUPPLY = str(ROOT / "benches" / "lib" / "block_supply.ngs")


def split(limiter_source="vin_limiter", limiter_load="500k"):
    return run_case("block_supply_known", {
        "BLOCK_SUPPLY": BLOCK_SUPPLY, "VLIMITER_IN": limiter_source, "LIMITER_LOAD": limiter_load})


def test_block_supply_known_answer():
    figures = split()
    assert figures["bias_ua"] == pytest.approx(11.0, abs=0.01)
    assert figures["amplifier_ua"] == pytest.approx(20.0, abs=0.01)
    assert figures["buffer_ua"] == pytest.approx(40.0, abs=0.01)
    assert figures["comparator_ua"] == pytest.approx(4.0, abs=0.01)
    assert figures["limiter_ua"] == pytest.approx(3.0, abs=0.01)
    assert figures["ladder_ua"] == pytest.approx(8.0, abs=0.01)
    assert figures["tree_ua"] == pytest.approx(0.1, abs=0.01)
    assert figures["shifters_ua"] == pytest.approx(0.2, abs=0.01)
    assert figures["blocks_ua"] == pytest.approx(86.3, abs=0.01)


def test_supplies_count_the_battery_and_vddl_positive():
    # the vout source stands for the pass device here, so the supplies see the rest
    figures = split()
    assert figures["supplies_ua"] == pytest.approx(86.3 - 8.0 - 1.0 - 0.5 - 0.1 - 0.1, abs=0.01)


def test_one_block_moves_alone():
    figures = split(limiter_load="250k")
    assert figures["limiter_ua"] == pytest.approx(5.0, abs=0.01)
    assert figures["bias_ua"] == pytest.approx(11.0, abs=0.01)


def test_a_missing_source_fails():
    with pytest.raises(DeckFailed):
        split(limiter_source="vin_limiter_missing")
