"""Conversion of the routed sequencer to a SPICE subcircuit of kit cells."""

from pathlib import Path

import pytest

from ringclock import gate_netlist
from ringclock.gate_netlist import NetlistError

CASES = Path(__file__).parent / "cases"
VERILOG = (CASES / "gates_seq.v").read_text()
SPEF = (CASES / "gates_seq.spef").read_text()
LIBRARY = gate_netlist.kit_ports((CASES / "gates_cells.spice").read_text())


def convert(verilog=VERILOG, spef=SPEF):
    return gate_netlist.convert(gate_netlist.read_verilog(verilog), gate_netlist.read_spef(spef), LIBRARY)


def lines():
    return convert()[0].splitlines()


def test_subcircuit_has_the_ports_of_the_cosimulated_sequencer():
    assert ".subckt ringclock_seq vseq vss clk rst_n hold clk_en clk_ok" in lines()
    assert lines()[-1] == ".ends ringclock_seq"


def test_cells_take_kit_pin_order_and_the_switched_rail():
    assert "Xcount_0__DFF_PN0_ clk w__01_ rst_n vss vss vseq vseq w_count_0 sky130_fd_sc_hd__dfrtp_1" in lines()
    assert "X_02_ w_count_0 vss vss vseq vseq w__01_ sky130_fd_sc_hd__inv_1" in lines()
    assert "Xen_q clk clk_ok rst_n vss vss vseq vseq clk_en sky130_fd_sc_hd__dfrtn_1" in lines()
    assert "Xhold_q clk w_count_0 rst_n vss vss vseq vseq hold sky130_fd_sc_hd__dfstp_1" in lines()


def test_constants_and_assigns_become_rails_and_ports():
    assert "Xok_flop clk vseq rst_n vss vss vseq vseq clk_ok sky130_fd_sc_hd__dfrtp_1" in lines()
    assert not any("ok_q" in line for line in lines())


def test_taps_fill_and_decaps_are_kept():
    assert "XTAP_TAPCELL_ROW_0_0 vss vseq sky130_fd_sc_hd__tapvpwrvgnd_1" in lines()
    assert "XFILLER_0_5 vss vss vseq vseq sky130_fd_sc_hd__decap_3" in lines()
    assert convert()[1]["passive"] == 3


def test_one_wiring_capacitor_a_net_in_farads_from_picofarads():
    capacitors = {line.split()[1]: line.split()[3] for line in lines() if line.startswith("Cw_")}
    assert capacitors == {"clk": "4.2f", "rst_n": "3.1f", "hold": "1.2f", "clk_en": "0.8f", "clk_ok": "2.5f",
                          "w_count_0": "1.7f", "w__01_": "0.6f"}
    assert all(line.split()[2] == "vss" for line in lines() if line.startswith("Cw_"))
    assert convert()[1]["wiring_f"] == pytest.approx(13.9e-15)


def test_femtofarad_unit_is_read():
    text = convert(spef=SPEF.replace("*C_UNIT 1 PF", "*C_UNIT 1 FF"))[0]
    assert "Cw_clk clk vss 0.0042f" in text.splitlines()


def test_used_cells_are_listed():
    assert gate_netlist.cells_used(convert()[0]) == sorted(
        ["sky130_fd_sc_hd__dfrtp_1", "sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__dfstp_1", "sky130_fd_sc_hd__dfrtn_1",
         "sky130_fd_sc_hd__tapvpwrvgnd_1", "sky130_fd_sc_hd__decap_3", "sky130_fd_sc_hd__fill_1"])


def test_a_cell_missing_from_the_kit_fails():
    with pytest.raises(NetlistError, match="not in the kit"):
        convert(verilog=VERILOG.replace("sky130_fd_sc_hd__inv_1", "sky130_fd_sc_hd__inv_99"))


def test_a_garbled_verilog_netlist_fails():
    with pytest.raises(NetlistError):
        convert(verilog=VERILOG.replace(".Y(_01_));", ".Y(_01_);"))
    with pytest.raises(NetlistError):
        convert(verilog=VERILOG.replace("endmodule", ""))


def test_an_unconnected_input_fails():
    with pytest.raises(NetlistError, match="input D"):
        convert(verilog=VERILOG.replace(".D(1'b1), ", ""))


def test_a_missing_port_fails():
    with pytest.raises(NetlistError, match="clk_en"):
        convert(verilog=VERILOG.replace("clk_en", "clk_enable"))


def test_a_garbled_spef_fails():
    with pytest.raises(NetlistError, match="C_UNIT"):
        convert(spef=SPEF.replace("*C_UNIT 1 PF\n", ""))
    with pytest.raises(NetlistError, match="capacitance"):
        convert(spef=SPEF.replace("*D_NET *1 0.0042", "*D_NET *1 0.00x2"))
    with pytest.raises(NetlistError, match="END"):
        convert(spef=SPEF.rsplit("*END", 1)[0])


def test_a_spef_of_another_netlist_fails():
    with pytest.raises(NetlistError, match="lacks"):
        convert(spef=SPEF.replace("*7 _01_", "*7 _99_"))


def test_a_net_without_capacitance_fails():
    with pytest.raises(NetlistError, match="no capacitance"):
        convert(spef=SPEF.replace("*D_NET *6 0.0017\n*CONN\n*I *8:Q O\n*CAP\n1 *6 0.0017\n*END\n", ""))
