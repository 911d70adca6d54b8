* V-to-I converter, trim DAC and ring rail for the model fit

* Supplies and reference
Vdd vdd 0 {vdd}
Vref_source vref_source 0 {vref}
Rref_source vref_source vref 100k

* pd and the trim pins through kit buffers, pd then through the macro's own R_u / 8 and 0.3 pF
* pd is low at the operating points (its DC value) and released at t_release in the transient.
Vpd_source pd_source 0 DC 0 PWL(0 {vdd} {t_release} {vdd} {t_release + 1n} 0)
Xpd_driver pd_source 0 0 vdd vdd pd sky130_fd_sc_hd__buf_1
XRPD pd pd_slow 0 sky130_fd_pr__res_high_po W=0.35 L=51
XCPD pd_slow 0 sky130_fd_pr__cap_mim_m3_1 W=12 L=12
Vtrim4_source trim4_source 0 {vdd * trim_bit4}
Vtrim3_source trim3_source 0 {vdd * trim_bit3}
Vtrim2_source trim2_source 0 {vdd * trim_bit2}
Vtrim1_source trim1_source 0 {vdd * trim_bit1}
Vtrim0_source trim0_source 0 {vdd * trim_bit0}
Xtrim4_driver trim4_source 0 0 vdd vdd trim4 sky130_fd_sc_hd__buf_1
Xtrim3_driver trim3_source 0 0 vdd vdd trim3 sky130_fd_sc_hd__buf_1
Xtrim2_driver trim2_source 0 0 vdd vdd trim2 sky130_fd_sc_hd__buf_1
Xtrim1_driver trim1_source 0 0 vdd vdd trim1 sky130_fd_sc_hd__buf_1
Xtrim0_driver trim0_source 0 0 vdd vdd trim0 sky130_fd_sc_hd__buf_1

* V-to-I converter and DAC
Xvtoi vdd 0 vref pd_slow gate_line ref_drain vtoi
Xdac vdd 0 gate_line ref_drain pd_slow trim4 trim3 trim2 trim1 trim0 idac trim_dac
Cw_gate_line gate_line 0 20f
Cw_idac idac 0 10f

* DAC load: the ring's bias diode stack and the gates of its pfet-line stack
* Vsense measures the DAC current.
Vsense idac idac_load 0
XNB1 idac_load idac_load nb1 0 sky130_fd_pr__nfet_01v8 L=2 W=24 nf=1 ad=6.96 as=6.96 pd=48.58 ps=48.58
XNB2 nb1 idac_load nb2 0 sky130_fd_pr__nfet_01v8 L=2 W=24 nf=1 ad=6.96 as=6.96 pd=48.58 ps=48.58
XNB3 nb2 idac_load nb3 0 sky130_fd_pr__nfet_01v8 L=2 W=24 nf=1 ad=6.96 as=6.96 pd=48.58 ps=48.58
XNB4 nb3 idac_load 0 0 sky130_fd_pr__nfet_01v8 L=2 W=24 nf=1 ad=6.96 as=6.96 pd=48.58 ps=48.58
XNC1 0 idac_load 0 0 sky130_fd_pr__nfet_01v8 L=2 W=24 nf=1 ad=6.96 as=6.96 pd=48.58 ps=48.58
XNC2 0 idac_load 0 0 sky130_fd_pr__nfet_01v8 L=2 W=24 nf=1 ad=6.96 as=6.96 pd=48.58 ps=48.58
XNC3 0 idac_load 0 0 sky130_fd_pr__nfet_01v8 L=2 W=24 nf=1 ad=6.96 as=6.96 pd=48.58 ps=48.58
XNC4 0 idac_load 0 0 sky130_fd_pr__nfet_01v8 L=2 W=24 nf=1 ad=6.96 as=6.96 pd=48.58 ps=48.58

* Ring rail, hold low, loaded with R_u, about the ring's own draw
Vhold_source hold_source 0 0
Xhold_driver hold_source 0 0 vdd vdd hold sky130_fd_sc_hd__buf_1
Xrail vdd 0 vref pd_slow hold vring rail_reg
Cw_vring vring 0 15f
XRload vring 0 0 sky130_fd_pr__res_high_po W=0.35 L=401
