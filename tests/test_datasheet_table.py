import importlib.util
import re
import subprocess
import sys
import tomllib

import pytest

from spice import ROOT

SCRIPT = ROOT / "scripts" / "datasheet_table.py"
spec = importlib.util.spec_from_file_location("datasheet_table", SCRIPT)
datasheet = importlib.util.module_from_spec(spec)
spec.loader.exec_module(datasheet)

SPECS, CORNERS = datasheet.read_config(datasheet.CONFIG)
FIXTURE = ROOT / "tests" / "fixtures" / "signoff_values_run_7baafa4.csv"
HEADER = "row,where,value,unit,netlist\n"


def lines_by_row(text):
    """{row name: [parameter, conditions, min, typ, max, unit, limit, source]}"""
    abouts = {spec["about"]: name for name, spec in SPECS.items()}
    cells = [line.strip("|").split(" | ") for line in text.splitlines() if line.startswith("| ")]
    return {abouts[words[0].strip()]: [word.strip() for word in words] for words in cells[1:]}


def table(path):
    return lines_by_row(datasheet.table(SPECS, datasheet.read_values(path), "test run",
                                         corners=CORNERS))


def test_known_answers():
    lines = table(ROOT / "tests" / "cases" / "datasheet_known.csv")
    # min at ss_cold, typ at tt, max at ff_hot: a factor of 2 or swapped ends would show
    assert lines["amplifier_offset"][1:8] == ["tt, ss_cold, ff_hot", "-4.500", "2.500", "8.250",
                                             "mV", "-20 to 20 mV", "extracted, amplifier and buffer as schematic"]
    # two tt runs give a range
    assert lines["final_drop"][1:6] == ["tt, ff_hot; battery 3, 4.941 V", "259.0",
                                        "259.0 to 300.5", "348.0", "mV"]
    assert lines["final_drop"][7] == "extracted layout"
    assert lines["comparator_threshold_mismatch"][1] == "tt, 2 mismatch samples"
    # no runs in the CSV
    assert lines["quiescent"][1:5] == ["not measured", "", "", ""]
    assert lines["quiescent"][6] == "at most 150 uA"


@pytest.mark.parametrize("order", [1, -1])
def test_least_and_greatest_in_either_order(tmp_path, order):
    runs = [("ss_cold", 36.5), ("tt", 34.25), ("ff_hot", 39.75), ("tt", 35.5)][::order]
    path = tmp_path / "values.csv"
    path.write_text(HEADER + "".join(f"amplifier_gain,{where},{value},dB,schematic\n"
                                     for where, value in runs))
    assert table(path)["amplifier_gain"][2:5] == ["34.25", "34.25 to 35.50", "39.75"]


@pytest.mark.parametrize("text, message", [
    (None, "no such values file"),
    ("row,where,unit,netlist\namplifier_gain,tt,dB,schematic\n", "missing column(s) value"),
    (HEADER + "amplifier_gain,tt,36.5.1,dB,schematic\n", "is not a number"),
    (HEADER + "amplifier_gain,tt,nan,dB,schematic\n", "is not a number"),
    (HEADER + "amplifier_gains,tt,36.5,dB,schematic\n", "amplifier_gains not in"),
])
def test_bad_input_fails(tmp_path, text, message):
    path = tmp_path / "values.csv"
    if text is not None:
        path.write_text(text)
    with pytest.raises(SystemExit) as failure:
        datasheet.main([str(path), "--run", "test run"])
    assert message in str(failure.value)


def instantiated(path):
    """Subcircuits that a deck and the bench includes under benches/lib instantiate."""
    text = path.read_text()
    for include in re.findall(r"^\.include \$ROOT/(benches/lib/\S+\.inc)\s*$", text, re.M):
        text += "\n" + (ROOT / include).read_text()
    text = re.sub(r"\n\+", " ", text)
    return {line.split()[-1].lower() for line in text.splitlines() if re.match(r"^x\S*\s", line, re.I)}


def test_sources_follow_the_decks():
    with (ROOT / "signoff" / "headroom.toml").open("rb") as handle:
        benches = tomllib.load(handle)["bench"]
    for bench in benches:
        if "deck" in bench:
            cells = {cell for cell in instantiated(ROOT / bench["deck"]) if cell.startswith("dh_")}
            assert cells, bench["name"]
            schematic = sorted(datasheet.SCHEMATIC_BLOCKS[cell] for cell in cells if cell in datasheet.SCHEMATIC_BLOCKS)
            source = datasheet.SOURCES.get(bench["name"], datasheet.DEFAULT_SOURCE)
            if not schematic:
                assert source == datasheet.EXTRACTED, bench["name"]
            else:
                named = re.findall(r"amplifier|buffer|comparator|limiter", source)
                assert source.startswith("extracted, ") and sorted(named) == schematic, bench["name"]


def test_fixture_run(tmp_path):
    out = tmp_path / "table.md"
    result = subprocess.run([sys.executable, str(SCRIPT), str(FIXTURE), "--out", str(out),
                             "--run", "signoff run on commit 7baafa4"],
                            capture_output=True, text=True, timeout=30)
    assert result.returncode == 0, result.stderr
    text = out.read_text()
    assert "signoff run on commit 7baafa4" in text
    lines = lines_by_row(text)
    assert list(lines) == list(SPECS)
    assert lines["final_drop"][2:5] == ["259.1", "259.1 to 300.3", "348.1"]
    assert lines["phase_margin"][2] == "49.79"
    assert lines["output_noise"][1] == "not measured"
    assert lines["flow_setup_slack"][7] == "OpenROAD flow"


def test_missing_file_exits_non_zero(tmp_path):
    result = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path / "none.csv"),
                             "--run", "x"], capture_output=True, text=True, timeout=30)
    assert result.returncode == 1 and "no such values file" in result.stderr
