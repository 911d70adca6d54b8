* ringclock top level

.include vtoi.spice
.include trim_dac.spice
.include rail_reg.spice
.include qfg_ring.spice
.include qfg_bias.spice
.include level_shifter.spice
.include clock_gate.spice

.subckt ringclock vdd vss vref pd trim4 trim3 trim2 trim1 trim0 clk_out clk_ok

* Power-down for the analog blocks
* The bias, trim, rail, ring, QFG and level-shifter blocks take pd through R_u / 8 into about 0.3 pF, so its
* edges reach them over about 15 ns. With pd's own edge (1 ns from a kit buffer) each block's
* pd inverter and clamps coupled their nodes 50 to 270 mV outside the rails at every pd edge
* (the stress bench). clk_ok and the clock gate take pd itself, so clk_ok still falls
* straight from pd.
XRPD pd pd_slow vss sky130_fd_pr__res_high_po W=0.35 L=51 $ R_u / 8, 50 kOhm
XCPD pd_slow vss sky130_fd_pr__cap_mim_m3_1 W=12 L=12

* Bias and trim
Xvtoi vdd vss vref pd_slow gate_line ref_drain vtoi
Xdac vdd vss gate_line ref_drain pd_slow trim4 trim3 trim2 trim1 trim0 idac trim_dac

* Ring rail
Xrail vdd vss vref pd_slow hold vring rail_reg

* Oscillator
Xring vdd vss vring idac pd_slow hold osc vgn vgp qfg_ring
Xqbias vdd vss vref vring pd_slow osc gate_line vgn vgp qfg_bias
Xshift vdd vss vring osc pd_slow clk_raw level_shifter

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
Cw_hold_seq hold_seq vss 5f

.ends ringclock
