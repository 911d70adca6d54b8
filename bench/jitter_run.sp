* ringclock jitter testbench body: the analog chain running, for the levels and slew of stage 1's edges

* Supplies and reference
Vdd vdd 0 {vdd}
Vbench vbench 0 {vdd}
Vref_source vref_source 0 {vref}
Rref_source vref_source vref 100k

* pd low, hold and the trim code through kit buffers
* The run starts from the operating point with pd low and the presets closed, which is the
* ring's dead-zone rest. hold falls at t_hold, once the ring runs, as the sequencer's does at the
* 4th cycle, so the starving gates float and the stage inputs boost them for the rest of the run.
Xpd_driver 0 0 0 vbench vbench pd sky130_fd_sc_hd__buf_1
Vhold_source hold_source 0 PWL(0 {vdd} {t_hold} {vdd} {t_hold + 1n} 0)
Xhold_driver hold_source 0 0 vbench vbench hold sky130_fd_sc_hd__buf_1
Vtrim4_source trim4_source 0 {vdd * trim_bit4}
Vtrim3_source trim3_source 0 {vdd * trim_bit3}
Vtrim2_source trim2_source 0 {vdd * trim_bit2}
Vtrim1_source trim1_source 0 {vdd * trim_bit1}
Vtrim0_source trim0_source 0 {vdd * trim_bit0}
Xtrim4_driver trim4_source 0 0 vbench vbench trim4 sky130_fd_sc_hd__buf_1
Xtrim3_driver trim3_source 0 0 vbench vbench trim3 sky130_fd_sc_hd__buf_1
Xtrim2_driver trim2_source 0 0 vbench vbench trim2 sky130_fd_sc_hd__buf_1
Xtrim1_driver trim1_source 0 0 vbench vbench trim1 sky130_fd_sc_hd__buf_1
Xtrim0_driver trim0_source 0 0 vbench vbench trim0 sky130_fd_sc_hd__buf_1

* Analog chain, wired as in the macro
XRPD pd pd_slow 0 sky130_fd_pr__res_high_po W=0.35 L=51
XCPD pd_slow 0 sky130_fd_pr__cap_mim_m3_1 W=12 L=12
Xvtoi vdd 0 vref pd_slow gate_line ref_drain vtoi
Xdac vdd 0 gate_line ref_drain pd_slow trim4 trim3 trim2 trim1 trim0 idac trim_dac
Xrail vdd 0 vref pd_slow hold vring rail_reg
Xring vdd 0 vring idac pd_slow hold osc vgn vgp qfg_ring
Xqbias vdd 0 vref vring pd_slow osc gate_line vgn vgp qfg_bias
Xshift vdd 0 vring osc pd_slow clk_raw level_shifter
Xraw_load clk_raw 0 0 vdd vdd raw_load sky130_fd_sc_hd__buf_1
Cw_gate_line gate_line 0 20f
Cw_idac idac 0 10f
Cw_vring vring 0 15f
Cw_osc osc 0 5f
Cw_clk_raw clk_raw 0 8f
Cw_hold hold 0 10f
