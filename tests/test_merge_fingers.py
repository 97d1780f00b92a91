import importlib.util
import subprocess
import sys

import pytest

from spice import ROOT

SCRIPT = ROOT / "scripts" / "merge_fingers.py"
spec = importlib.util.spec_from_file_location("merge_fingers", SCRIPT)
merge_fingers = importlib.util.module_from_spec(spec)
spec.loader.exec_module(merge_fingers)

MODEL = "sky130_fd_pr__pfet_g5v0d10v5"


def finger(name, drain, source, ad, as_, pd, ps, gate="G", width=20):
    return f"{name} {drain} {gate} {source} B {MODEL} ad={ad} pd={pd} as={as_} ps={ps} w={width} l=0.5"


def netlist(*devices):
    return [".subckt cell A B G S", "C0 A B 1f", *devices, ".ends cell"]


def devices(lines):
    return [line.split() for line in lines if line.startswith("X")]


def test_fingers_merge_with_areas_per_net():
    # two fingers with A as drain and one reversed; A's diffusion is 1 + 2 + 30 um2
    lines = merge_fingers.merge(netlist(
        finger("X0", "A", "S", 1, 10, 4, 40),
        finger("X1", "A", "S", 2, 20, 5, 50),
        finger("X2", "S", "A", 300, 30, 600, 60)), fingers=50)
    [merged] = devices(lines)
    assert merged[1:6] == ["A", "G", "S", "B", MODEL]
    assert merged[6:] == ["w=60", "l=0.5", "nf=3", "ad=33", "as=330", "pd=69", "ps=690"]


def test_fingers_split_into_blocks():
    lines = merge_fingers.merge(netlist(*[finger(f"X{i}", "A", "S", 1, 1, 1, 1) for i in range(5)]), fingers=2)
    assert [device[8] for device in devices(lines)] == ["nf=2", "nf=2", "nf=1"]


def test_other_gate_or_width_stays_apart_and_capacitors_stay():
    lines = merge_fingers.merge(netlist(
        finger("X0", "A", "S", 1, 1, 1, 1),
        finger("X1", "A", "S", 1, 1, 1, 1, gate="S"),
        finger("X2", "A", "S", 1, 1, 1, 1, width=10)), fingers=50)
    assert len(devices(lines)) == 3
    assert "C0 A B 1f" in lines
    assert lines[-1] == ".ends cell"


def test_a_device_without_its_areas_fails():
    with pytest.raises(merge_fingers.NetlistError):
        merge_fingers.merge(netlist(f"X0 A G S B {MODEL} w=20 l=0.5"), fingers=50)


def test_a_garbled_number_fails():
    with pytest.raises(merge_fingers.NetlistError):
        merge_fingers.merge(netlist(finger("X0", "A", "S", "1x", 1, 1, 1)), fingers=50)


def test_two_subcircuits_fail():
    with pytest.raises(merge_fingers.NetlistError):
        merge_fingers.merge(netlist(finger("X0", "A", "S", 1, 1, 1, 1)) + [".ends other"], fingers=50)


def test_a_missing_file_fails(tmp_path):
    result = subprocess.run([sys.executable, str(SCRIPT), str(tmp_path / "none.spice"), str(tmp_path / "out.spice")],
                            capture_output=True, text=True)
    assert result.returncode != 0


def test_resistors_pass_as_they_are():
    resistor = "X9 A B VSS sky130_fd_pr__res_high_po_0p35 l=119.5"
    lines = merge_fingers.merge(netlist(finger("X0", "A", "S", 1, 1, 1, 1), resistor), fingers=50)
    assert resistor in lines
    assert len(devices(lines)) == 2


def test_a_transistor_line_with_a_net_missing_fails():
    with pytest.raises(merge_fingers.NetlistError):
        merge_fingers.merge(netlist(f"X0 A G S {MODEL} w=20 l=0.5 ad=1 as=1 pd=1 ps=1"), fingers=50)


def test_scale_suffixes_are_read():
    lines = merge_fingers.merge(netlist(finger("X0", "A", "S", "1.5k", 1, "2meg", 1),
                                        finger("X1", "A", "S", 500, 1, 1, 1)), fingers=50)
    [merged] = devices(lines)
    assert "ad=2000" in merged
    assert "pd=2e+06" in merged
