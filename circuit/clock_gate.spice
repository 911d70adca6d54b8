* clock gate and sequencer interface

.subckt clock_gate vdd vss pd clk_raw hold_seq clk_en_seq clk_ok_seq vseq rst_n hold clk_out clk_ok

* Sequencer header
* pfet_01v8 rather than lvt keeps its off current near 1 nA at ff, 85 C
Xheader vseq pd vdd vdd sky130_fd_pr__pfet_01v8 L=0.35 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ about 40 mV drop at 20 uA edge peaks

* Reset hold after pd falls
* The ramp charges through a long pfet, so reset and isolation stay on for
* 300 to 700 ns after pd falls while vseq settles.
Xramp_up ramp pd vdd vdd sky130_fd_pr__pfet_01v8 L=13 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ a few hundred nA into the ramp cap; shorter than before, so its channel charge takes ramp less below ground when it turns on
Xramp_clear ramp pd vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ rst_n falls 8 ns into a pd pulse at slow, else clk_ok can follow a 20 ns pulse back up
Xramp_cap ramp vss sky130_fd_pr__cap_mim_m3_1 W=12.2 L=12.2 $ 300 fF sets the delay with the pull-up
Xreset_inv ramp vss vss vdd vdd reset sky130_fd_sc_hd__inv_1
Xrelease_inv reset vss vss vdd vdd rst_n sky130_fd_sc_hd__inv_1

* Isolation of sequencer outputs
Xiso_hold hold_seq reset vss vss vdd vdd hold sky130_fd_sc_hd__lpflow_inputiso1p_1
Xiso_en clk_en_seq reset vss vss vdd vdd clk_en sky130_fd_sc_hd__lpflow_inputiso0p_1
Xiso_ok clk_ok_seq reset vss vss vdd vdd ok_iso sky130_fd_sc_hd__lpflow_inputiso0p_1

* Glitch-free gate
* The latch passes clk_en only while clk_raw is low, so the first gated pulse is a whole high phase.
* It is drawn from inverters and transmission gates, with hvt pfets as in the kit's cells, which
* keeps its power-down leakage near theirs, so every node is driven or tied through an
* on switch to a driven node. The kit's dlclkp_1 left the node between its nand's two nfets and
* the node between its latch's two feedback pfets floating while gated off, and each clk_raw
* edge coupled them 0.28 V below ground and 0.44 V above vdd (the stress bench).
XCIP clkb clk_raw vdd vdd sky130_fd_pr__pfet_01v8_hvt L=0.15 W=0.84 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ clk_raw inverted for the switches
XCIN clkb clk_raw vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* latch, transparent while clk_raw is low
XLIN latch clkb clk_en vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XLIP latch clk_raw clk_en vdd sky130_fd_pr__pfet_01v8_hvt L=0.15 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XQNP qn latch vdd vdd sky130_fd_pr__pfet_01v8_hvt L=0.15 W=0.84 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XQNN qn latch vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XQP q qn vdd vdd sky130_fd_pr__pfet_01v8_hvt L=0.15 W=0.84 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XQN q qn vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XLFN latch clk_raw q vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ holds the latch while clk_raw is high
XLFP latch clkb q vdd sky130_fd_pr__pfet_01v8_hvt L=0.15 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
* and of clk_raw and q: clk_raw through a switch while q is high, gclk held low while it is low
XAN gclk q clk_raw vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XAP gclk qn clk_raw vdd sky130_fd_pr__pfet_01v8_hvt L=0.15 W=1.68 nf=1 ad=0.49 as=0.49 pd=3.94 ps=3.94 $ wide, for equal rise and fall at the driver
XAL gclk qn vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* Output drivers
Xclk_driver gclk vss vss vdd vdd clk_out sky130_fd_sc_hd__buf_2

* clk_ok falls straight from pd, ahead of any clk_out edge that pd causes,
* and the isolation then holds it low until the sequencer counts again.
XROD ok_iso ok_slow vss sky130_fd_pr__res_high_po W=0.35 L=101 $ R_u / 4 into 20 fF, a 2 ns edge, as at the sequencer's outputs
XCOD ok_slow vss sky130_fd_pr__cap_mim_m3_1 W=3 L=3
XRPD pd pd_ok vss sky130_fd_pr__res_high_po W=0.35 L=51 $ R_u / 8 into 20 fF: clk_ok still falls within 2 ns of pd
XCPD pd_ok vss sky130_fd_pr__cap_mim_m3_1 W=3 L=3
Xok_driver pd_ok ok_slow vss vss vdd vdd clk_ok sky130_fd_sc_hd__and2b_1

* Wire loads
Cw_ramp ramp vss 2f
Cw_gclk gclk vss 3f
XCLT latch vss sky130_fd_pr__cap_mim_m3_1 W=2 L=2 $ the latch's nodes carry about 10 fF, so clk_raw's edges move them little outside the rails
XCQN qn vss sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XCQ q vss sky130_fd_pr__cap_mim_m3_1 W=2 L=2
Cw_en clk_en vss 3f
Cw_vseq vseq vss 20f

.ends clock_gate
