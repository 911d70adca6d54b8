* ring, gate-line bias, rail and level shifter for the model fit

* Supplies and reference
Vdd vdd 0 {vdd}
Vref_source vref_source 0 {vref}
Rref_source vref_source vref 100k

* pd and hold through kit buffers, pd then through the macro's own R_u / 8 and 0.3 pF
* The control section sets hold low at the 4th rising clk_raw edge, as the sequencer does. With the
* sequencer's cosimulation in the bench the run took twice the CPU time.
Vpd_source pd_source 0 PWL(0 {vdd} {t_release} {vdd} {t_release + 1n} 0)
Xpd_driver pd_source 0 0 vdd vdd pd sky130_fd_sc_hd__buf_1
XRPD pd pd_slow 0 sky130_fd_pr__res_high_po W=0.35 L=51
XCPD pd_slow 0 sky130_fd_pr__cap_mim_m3_1 W=12 L=12
Vhold_source hold_source 0 DC {vdd}
Xhold_driver hold_source 0 0 vdd vdd hold sky130_fd_sc_hd__buf_1

* Bias current into idac: bench current sources with 1 GOhm across them, about the DAC's cascoded
* output. Iidac rises to i_bias at pd release, and the control section steps Istep.
Iidac vdd idac PWL(0 0 {t_release} 0 {t_release + 0.5u} {i_bias})
Istep vdd idac DC 0
Ridac vdd idac 1G

* Gate line from the DAC's reference device, sunk by 36 unit currents
Xreference gate_line gate_line vdd vdd sky130_fd_pr__pfet_01v8 L=11 W=18 nf=36 ad=2.61 as=2.76 pd=19.44 ps=20.52
Ireference gate_line 0 PWL(0 0 {t_release} 0 {t_release + 0.5u} {36 * i_unit})
Rreference gate_line 0 1G

* Blocks as the macro wires them
Xrail vdd 0 vref pd_slow hold vring rail_reg
Xring vdd 0 vring idac pd_slow hold osc vgn vgp qfg_ring
Xqbias vdd 0 vref vring pd_slow osc gate_line vgn vgp qfg_bias
Xshift vdd 0 vring osc pd_slow clk_raw level_shifter

* Wire loads as in the macro
Cw_gate_line gate_line 0 20f
Cw_idac idac 0 10f
Cw_vring vring 0 15f
Cw_osc osc 0 5f
Cw_clk_raw clk_raw 0 8f
Cw_hold hold 0 10f

* clk_raw into the clock gate's input inverter
XLP clk_rawb clk_raw vdd vdd sky130_fd_pr__pfet_01v8_hvt L=0.15 W=0.84 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XLN clk_rawb clk_raw 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
