"""Finger merge of an extracted netlist."""

import importlib.util
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parent.parent / "layout" / "merge_fingers.py"
spec = importlib.util.spec_from_file_location("merge_fingers", SCRIPT)
merge_fingers = importlib.util.module_from_spec(spec)
spec.loader.exec_module(merge_fingers)

NETLIST = """* block, extracted by Magic
.subckt block vdd vss gate out
X0 out gate vdd vdd sky130_fd_pr__pfet_01v8 ad=0.145 pd=1.58 as=0.145 ps=1.58 w=0.5 l=11
X1 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8 ad=0.145 pd=1.58 as=32.3 ps=353 w=0.5 l=11
X2 out gate vdd vdd sky130_fd_pr__pfet_01v8 ad=0.155 pd=1.68 as=0 ps=0 w=0.5 l=11
X3 out gate vss vss sky130_fd_pr__nfet_01v8 ad=0.12 pd=1.42 as=0.12 ps=1.42 w=0.42 l=0.15
C0 out vss 1.5e-15
.ends
"""


def merged():
    lines, before, after = merge_fingers.merge(NETLIST.splitlines())
    return lines, before, after


def test_parallel_fingers_become_one_instance():
    lines, before, after = merged()
    assert (before, after) == (4, 2)
    pfet = [line for line in lines if "pfet" in line]
    assert len(pfet) == 1
    assert pfet[0].startswith("X0 out gate vdd vdd sky130_fd_pr__pfet_01v8")
    assert pfet[0].endswith("w=0.5 l=11 m=2 mult=2")


def test_junctions_are_averaged():
    pfet = next(line for line in merged()[0] if "pfet" in line)
    values = dict(item.split("=") for item in pfet.split()[6:])
    assert float(values["ad"]) == pytest.approx(0.15)
    assert float(values["as"]) == pytest.approx(0.0725)


def test_shorted_dummies_go_and_capacitors_stay():
    lines = merged()[0]
    assert not any(line.startswith("X1 ") for line in lines)
    assert "C0 out vss 1.5e-15" in lines
    assert lines[-1] == ".ends"


def test_single_devices_keep_no_multiplier():
    nfet = next(line for line in merged()[0] if "nfet" in line)
    assert "m=" not in nfet


def test_unknown_parameters_are_refused():
    with pytest.raises(ValueError):
        merge_fingers.merge(["X0 a b c d sky130_fd_pr__nfet_01v8 w=1 l=1 nf=2"])
