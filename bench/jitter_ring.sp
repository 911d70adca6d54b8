* ringclock jitter testbench body: the analog chain with two copies of stage 1 held at its edges

* Supplies and reference
Vdd vdd 0 {vdd}
Vbench vbench 0 {vdd}
Vref_source vref_source 0 {vref}
Rref_source vref_source vref 100k

* pd and the rail's hold low, as while the clock runs, and the trim code through kit buffers
* The ring's presets are closed, so each starving gate sits on its bias line. At an operating point the
* pump does not run, so the pseudo-resistors' gate lines have no negative rail to sit on and the open
* gates would rest wherever leakage takes them.
Xpd_driver 0 0 0 vbench vbench pd sky130_fd_sc_hd__buf_1
Xhold_driver 0 0 0 vbench vbench hold sky130_fd_sc_hd__buf_1
Xpreset_driver vbench 0 0 vbench vbench preset sky130_fd_sc_hd__buf_1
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
Xring vdd 0 vring idac pd_slow preset osc vgn vgp
+ rise_in rise_out rise_gn rise_gp fall_in fall_out fall_gn fall_gp qfg_ring_held
Xqbias vdd 0 vref vring pd_slow osc gate_line vgn vgp qfg_bias
Xshift vdd 0 vring osc pd_slow clk_raw level_shifter
Xraw_load clk_raw 0 0 vdd vdd raw_load sky130_fd_sc_hd__buf_1
Cw_gate_line gate_line 0 20f
Cw_idac idac 0 10f
Cw_vring vring 0 15f
Cw_osc osc 0 5f
Cw_clk_raw clk_raw 0 8f
Cw_hold hold 0 10f

* Held copies of stage 1
* Each copy's input comes through 100 kOhm from the level that stage 1's input has as its output
* crosses half the rail, and each starving gate from the level that it has then, through the
* copy's own preset switch. The output sits at half the rail through a 0 V source, whose current
* the H source turns into a voltage for .noise.
Vrise_in_source rise_in_source 0 dc {rise_in} ac 0
Rrise_in rise_in_source rise_in 100k
Vrise_gn rise_gn 0 {rise_gn}
Vrise_gp rise_gp 0 {rise_gp}
Vrise_trip rise_trip 0 {rise_trip}
Vrise_sense rise_trip rise_out 0
Hrise_current rise_current 0 Vrise_sense 1
Vfall_in_source fall_in_source 0 dc {fall_in} ac 0
Rfall_in fall_in_source fall_in 100k
Vfall_gn fall_gn 0 {fall_gn}
Vfall_gp fall_gp 0 {fall_gp}
Vfall_trip fall_trip 0 {fall_trip}
Vfall_sense fall_trip fall_out 0
Hfall_current fall_current 0 Vfall_sense 1

* Noise probe on idac, which carries no current at the operating point
Ibias_probe 0 idac dc 0 ac 1
