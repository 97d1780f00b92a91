import sys

import pytest

from spice import ROOT, DeckFailed, run_case

sys.path.insert(0, str(ROOT / "benches"))
import quiescent  # noqa: E402
from simulate import SimulationFailed  # noqa: E402

REGULATOR_SUPPLY = str(ROOT / "benches" / "lib" / "regulator_supply.ngs")
LOGIC_SUPPLY = str(ROOT / "benches" / "lib" / "logic_supply.ngs")
PERIOD = 30.5176e-6


# REGULATOR DECK

def regulator(**change):
    replace = {"REGULATOR_SUPPLY": REGULATOR_SUPPLY, "BATTERY_SINK": "dc 100u sin(100u 20u 20k)",
               "OUTPUT_V": 3.31}
    replace.update(change)
    return run_case("regulator_supply_known", replace)


def test_regulator_known_answer():
    figures = regulator()
    assert figures["battery_ua"] == pytest.approx(100.0, abs=0.05)
    assert figures["analog_vddl_ua"] == pytest.approx(2.0, abs=0.01)
    assert figures["vout_v"] == pytest.approx(3.31, abs=1e-6)
    assert figures["drop_mv"] == pytest.approx(3600 - 0.2 - 3310, abs=0.1)


def test_regulator_output_far_from_its_tap_fails():
    with pytest.raises(DeckFailed):
        regulator(OUTPUT_V=3.4)


def test_regulator_pin_above_the_battery_fails():
    # a sink that gives current puts the pin over the battery, as a false point does
    with pytest.raises(DeckFailed):
        regulator(BATTERY_SINK="dc -100u sin(-100u 20u 20k)")


def test_regulator_unsettled_current_fails():
    with pytest.raises(DeckFailed):
        regulator(BATTERY_SINK="pwl(0 100u 1m 101u)")


def test_regulator_missing_logic_supply_fails():
    with pytest.raises(DeckFailed):
        regulator(**{"vlogic logic_supply 0 1.8": ""})


def test_regulator_garbled_input_fails():
    with pytest.raises(DeckFailed):
        regulator(OUTPUT_V="x")


# LOGIC DECK

def logic(code=7, done_at=1.5e-3, sink="3u", real_clock_from=0, **change):
    replace = {"LOGIC_SUPPLY": LOGIC_SUPPLY, "DONE_AT": done_at, "DONE_RISE": done_at + 10e-9,
               "REAL_CLOCK_FROM": real_clock_from,
               "SETTLED_AT": done_at + PERIOD, "SETTLED_END": done_at + PERIOD + 10e-9, "LOGIC_SINK": sink}
    replace.update({f"CODE{bit}_V": 1.8 * (code >> bit & 1) for bit in range(5)})
    replace.update(change)
    return run_case("logic_supply_known", replace)


def test_logic_known_answer():
    figures = logic()
    assert figures["logic_vddl_ua"] == pytest.approx(3.0, abs=0.01)
    assert figures["logic_code"] == 7


def test_logic_wrong_code_fails():
    with pytest.raises(DeckFailed):
        logic(code=6)


def test_logic_line_between_levels_fails():
    with pytest.raises(DeckFailed):
        logic(CODE1_V=0.9)


def test_logic_window_after_the_run_fails():
    # the window ends six clocks after DONE, 2.083 ms, after the 2 ms run
    with pytest.raises(DeckFailed):
        logic(done_at=1.9e-3)
    assert logic(done_at=1.8e-3)["logic_vddl_ua"] == pytest.approx(3.0, abs=0.01)


def test_logic_without_done_fails():
    with pytest.raises(DeckFailed):
        logic(DONE_RISE=3e-3, DONE_AT=2.9e-3)


def test_logic_window_before_the_real_clock_fails():
    # the window starts two clocks after DONE, where the real clock has run only one
    with pytest.raises(DeckFailed):
        logic(real_clock_from=1.5e-3 + 1.5 * PERIOD)
    assert logic(real_clock_from=1.5e-3 + 0.5 * PERIOD)["logic_vddl_ua"] == pytest.approx(3.0, abs=0.01)


def test_logic_garbled_input_fails():
    with pytest.raises(DeckFailed):
        logic(sink="x")


# COMMAND BENCH

class Simulator:
    def __init__(self, regulator, logic):
        self.figures = {"regulator": regulator, "logic": logic}

    def run(self, deck, name, replace):
        assert replace == {"SEARCH_CODE": 7, "WAVEFORM": 0}
        return self.figures[name], ""


REGULATOR = {"vout_v": 3.32, "drop_mv": 280.0, "battery_ua": 110.0, "analog_vddl_ua": 0.5}
LOGIC = {"logic_vddl_ua": 0.25, "logic_code": 7.0}


def bench(monkeypatch, capsys, regulator=REGULATOR, logic=LOGIC, corner="tt", battery="3.6"):
    monkeypatch.setenv("SIGNOFF_CORNER", corner)
    monkeypatch.setenv("SIGNOFF_VDD", battery)
    monkeypatch.delenv("SIGNOFF_WAVEFORM", raising=False)
    monkeypatch.setattr(quiescent.Simulator, "from_environment", lambda: Simulator(regulator, logic))
    status = quiescent.main()
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    return status, {name: float(value) for name, value in printed.items()}


def test_bench_known_sum(monkeypatch, capsys):
    status, printed = bench(monkeypatch, capsys)
    assert status == 0
    assert printed["iq_ua"] == pytest.approx(110.75)
    assert printed["battery_ua"] == 110.0
    assert printed["analog_vddl_ua"] == 0.5
    assert printed["logic_vddl_ua"] == 0.25
    assert printed["code"] == 7
    assert printed["ngspice_cpu_s"] >= 0


def test_bench_missing_figure_fails(monkeypatch, capsys):
    status, printed = bench(monkeypatch, capsys, logic={"logic_code": 7.0})
    assert status == 1
    assert "iq_ua" not in printed


def test_bench_figure_not_a_number_fails(monkeypatch, capsys):
    status, printed = bench(monkeypatch, capsys, regulator=REGULATOR | {"battery_ua": float("nan")})
    assert status == 1
    assert "iq_ua" not in printed


def test_bench_negative_current_fails(monkeypatch, capsys):
    status, _ = bench(monkeypatch, capsys, regulator=REGULATOR | {"analog_vddl_ua": -0.5})
    assert status == 1


def test_bench_logic_code_other_than_the_search_fails(monkeypatch, capsys):
    status, _ = bench(monkeypatch, capsys, logic=LOGIC | {"logic_code": 6.0})
    assert status == 1


def test_bench_corner_without_a_search_run_fails(monkeypatch, capsys):
    status, _ = bench(monkeypatch, capsys, corner="ss_cold", battery="3.0")
    assert status == 1


def test_bench_failed_simulation_fails(monkeypatch, capsys):
    class Failing(Simulator):
        def run(self, deck, name, replace):
            raise SimulationFailed(f"{name}: ngspice failed")

    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    monkeypatch.setenv("SIGNOFF_VDD", "3.6")
    monkeypatch.delenv("SIGNOFF_WAVEFORM", raising=False)
    monkeypatch.setattr(quiescent.Simulator, "from_environment", lambda: Failing(REGULATOR, LOGIC))
    assert quiescent.main() == 1
