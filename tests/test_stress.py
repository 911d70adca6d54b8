"""Device stress on synthetic waveform sets with known answers, and the netlist flattening behind it."""

import numpy as np
import pytest

from ringclock import stress
from ringclock.stress import StressError
from ringclock.waveform import WaveformError, read_raw

TIME = np.linspace(0, 4e-6, 401)

NETLIST = """* a block with a nested cell, a wiring capacitor and a p-well in a deep n-well
.subckt inner a b vss
XN a b vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42
.ends inner
.subckt block vdd vss in out
XP out in vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42
XI out in vss inner
XR in out vss sky130_fd_pr__res_high_po W=0.35 L=10
Cw out vss 1f
XW out neg vdd vneg sky130_fd_pr__nfet_01v8 L=1 W=0.42
XD vneg vss sky130_fd_pr__model__parasitic__diode_pw2dn area=1e-12 perim=4e-6
.ends block
"""


def flat():
    return stress.flatten([NETLIST], "Xdut vdd 0 in out block")


def waves(**overrides):
    """Every node of the test block at a quiet level, with some replaced."""
    levels = {"vdd": 1.8, "in": 0.0, "out": 1.8, "xdut.vneg": -0.5, "xdut.neg": -0.5}
    signals = {name: np.full_like(TIME, value) for name, value in levels.items()}
    signals.update(overrides)
    return signals


def bump(base, peak, at):
    """A level with one triangular excursion to peak at time at."""
    return base + (peak - base) * np.clip(1 - np.abs(TIME - at) / 0.2e-6, 0, None)


def test_flatten_names_nodes_as_ngspice_does():
    devices = {device.name: device for device in flat().devices}
    assert set(devices) == {"xdut.xp", "xdut.xi.xn", "xdut.xr", "xdut.xw", "xdut.xd"}
    assert devices["xdut.xi.xn"].terminals == {"d": "out", "g": "in", "s": "0", "b": "0"}
    assert devices["xdut.xw"].terminals["b"] == "xdut.vneg"


def test_a_device_in_a_deep_n_well_gets_its_ring():
    device = {device.name: device for device in flat().devices}["xdut.xw"]
    assert device.terminals["ring"] == "0"


def test_wiring_capacitors_are_counted_not_judged():
    assert flat().wiring == 1


def test_an_unknown_element_fails():
    with pytest.raises(StressError, match="can't be judged"):
        stress.flatten([NETLIST.replace("Cw out vss 1f", "Lw out vss 1n")], "Xdut vdd 0 in out block")


def test_a_cosimulated_cell_is_left_out_and_counted():
    text = NETLIST + ".subckt top vdd vss in out\nXb vdd vss in out block\nXs in out digital\n.ends top\n"
    result = stress.flatten([text], "Xdut vdd 0 in out top", cosimulated=("digital",))
    assert result.skipped == {"digital": 1}
    with pytest.raises(StressError, match="neither defined nor a kit device"):
        stress.flatten([text], "Xdut vdd 0 in out top")


def test_a_known_worst_pair_is_found_with_its_device_and_time():
    signals = waves(out=bump(1.8, 2.3, 2e-6))
    worst, _ = stress.measure(flat(), TIME, signals)
    # out at 2.3 V against xdut.neg at -0.5 V across XW's drain and gate
    assert worst.value == pytest.approx(2.8)
    assert worst.device == "xdut.xw"
    assert worst.what == "d above g"
    assert worst.time == pytest.approx(2e-6)


@pytest.mark.parametrize("high, low", [(1.2, -1.5), (1.5, -1.2)])
def test_both_orders_of_two_unequal_values(high, low):
    # in moves above and below out, whose resistor is the only device between them that sees it
    quiet = {"vdd": 0.0, "out": 0.0, "xdut.vneg": 0.0, "xdut.neg": 0.0}
    swing = bump(0.0, high, 1e-6) + bump(0.0, low, 3e-6)
    worst, _ = stress.measure(flat(), TIME, waves(**{**{k: np.zeros_like(TIME) for k in quiet}, "in": swing}))
    assert worst.value == pytest.approx(max(high, -low))
    assert worst.time == pytest.approx(1e-6 if high > -low else 3e-6)
    # XP is the first device with in on a terminal; its drain sits on out
    assert worst.device == "xdut.xp"
    assert worst.what == ("g above d" if high > -low else "d above g")


def test_junction_forward_bias_is_signed():
    # the p-well at vneg rises 0.4 V above its deep n-well (vss); a reverse bias never counts
    signals = waves(**{"xdut.vneg": bump(-0.5, 0.4, 1.5e-6)})
    _, forward = stress.measure(flat(), TIME, signals)
    assert forward.value == pytest.approx(0.4)
    assert forward.device == "xdut.xd"
    assert forward.what == "p-well to deep n-well"
    assert forward.time == pytest.approx(1.5e-6)


def test_a_missing_node_fails():
    signals = waves()
    del signals["xdut.neg"]
    with pytest.raises(StressError, match="no waveform"):
        stress.measure(flat(), TIME, signals)


def test_a_window_limits_the_search():
    signals = waves(out=bump(1.8, 2.3, 2e-6))
    worst, _ = stress.measure(flat(), TIME, signals, start=2.5e-6)
    assert worst.value == pytest.approx(2.3)


def write_raw(path, names, table, points=None):
    header = ["Title: test", "Date: today", "Plotname: Transient Analysis", "Flags: real",
              f"No. Variables: {len(names)}", f"No. Points: {points if points is not None else len(table)}", "Variables:"]
    header += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    path.write_bytes(("\n".join(header) + "\nBinary:\n").encode() + np.asarray(table, dtype="<f8").tobytes())


def test_a_binary_raw_file_reads_back(tmp_path):
    table = np.column_stack([TIME, np.sin(TIME * 1e6)])
    write_raw(tmp_path / "run.raw", ["time", "v(out)"], table)
    wave = read_raw(tmp_path / "run.raw")
    assert np.allclose(wave["out"], table[:, 1])


def test_a_cut_raw_file_fails(tmp_path):
    table = np.column_stack([TIME, TIME])
    write_raw(tmp_path / "run.raw", ["time", "v(out)"], table, points=len(table) + 1)
    with pytest.raises(WaveformError, match="bytes of data"):
        read_raw(tmp_path / "run.raw")
