* clock gate and sequencer interface

.subckt clock_gate vdd vss pd clk_raw hold_seq clk_en_seq clk_ok_seq vseq rst_n hold clk_out clk_ok

* Sequencer header
* pfet_01v8 rather than lvt keeps its off current near 1 nA at ff, 85 C
Xheader vseq pd vdd vdd sky130_fd_pr__pfet_01v8 L=0.35 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ about 40 mV drop at 20 uA edge peaks

* Reset hold after pd falls
* The ramp charges through a long pfet, so reset and isolation stay on for
* 300 to 700 ns after pd falls while vseq settles.
Xramp_up ramp pd vdd vdd sky130_fd_pr__pfet_01v8 L=20 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ a few hundred nA into the ramp cap
Xramp_clear ramp pd vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ rst_n falls 8 ns into a pd pulse at slow, else clk_ok can follow a 20 ns pulse back up
Xramp_cap ramp vss sky130_fd_pr__cap_mim_m3_1 W=10 L=10 $ 200 fF sets the delay with the pull-up
Xreset_inv ramp vss vss vdd vdd reset sky130_fd_sc_hd__inv_1
Xrelease_inv reset vss vss vdd vdd rst_n sky130_fd_sc_hd__inv_1

* Isolation of sequencer outputs
Xiso_hold hold_seq reset vss vss vdd vdd hold sky130_fd_sc_hd__lpflow_inputiso1p_1
Xiso_en clk_en_seq reset vss vss vdd vdd clk_en sky130_fd_sc_hd__lpflow_inputiso0p_1
Xiso_ok clk_ok_seq reset vss vss vdd vdd ok_iso sky130_fd_sc_hd__lpflow_inputiso0p_1

* Glitch-free gate
* The latch passes clk_en only while clk_raw is low, so the first gated pulse is a whole high phase.
Xgate clk_raw clk_en vss vss vdd vdd gclk sky130_fd_sc_hd__dlclkp_1

* Output drivers
Xclk_driver gclk vss vss vdd vdd clk_out sky130_fd_sc_hd__buf_2

* clk_ok falls straight from pd, ahead of any clk_out edge that pd causes,
* and the isolation then holds it low until the sequencer counts again.
Xok_driver pd ok_iso vss vss vdd vdd clk_ok sky130_fd_sc_hd__and2b_1

* Wire loads
Cw_ramp ramp vss 2f
Cw_gclk gclk vss 3f
Cw_en clk_en vss 3f
Cw_vseq vseq vss 20f

.ends clock_gate
