* ringclock top level

.include vtoi.spice
.include trim_dac.spice
.include rail_reg.spice
.include qfg_ring.spice
.include qfg_bias.spice
.include level_shifter.spice
.include clock_gate.spice

.subckt ringclock vdd vss vref pd trim4 trim3 trim2 trim1 trim0 clk_out clk_ok

* Bias and trim
Xvtoi vdd vss vref pd gate_line ref_drain vtoi
Xdac vdd vss gate_line ref_drain pd trim4 trim3 trim2 trim1 trim0 idac trim_dac

* Ring rail
Xrail vdd vss vref pd hold vring rail_reg

* Oscillator
Xring vdd vss vring idac pd hold osc vgn vgp qfg_ring
Xqbias vdd vss vring pd osc gate_line vgn vgp qfg_bias
Xshift vdd vss vring osc pd clk_raw level_shifter

* Sequencing and gating
Xgate vdd vss pd clk_raw hold_seq clk_en_seq clk_ok_seq vseq rst_n hold clk_out clk_ok clock_gate
Xseq vseq vss clk_raw rst_n hold_seq clk_en_seq clk_ok_seq ringclock_seq

* Wire loads between blocks
Cw_gate_line gate_line vss 20f
Cw_idac idac vss 10f
Cw_vring vring vss 15f
Cw_osc osc vss 5f
Cw_clk_raw clk_raw vss 8f
Cw_hold hold vss 10f

.ends ringclock
