* qfg ring oscillator

* one current-starved stage with its two quasi-floating starving gates
.subckt qfg_ring_stage vring vss vlow in out vbn vbp vgn vgp preset
* starved inverter
XMPS pm gp vring vring sky130_fd_pr__pfet_01v8_lvt L=2 W=9.6 nf=1 ad=2.78 as=2.78 pd=19.78 ps=19.78 $ about 3% current sigma, a little weaker than the nfet side for 50% duty
XMPI out in pm vring sky130_fd_pr__pfet_01v8_lvt L=0.35 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ switch, lvt for the 1.0 V rail
XMNI out in nm vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNS nm gn vlow vss sky130_fd_pr__nfet_01v8 L=2 W=5.6 nf=1 ad=1.62 as=1.62 pd=11.78 ps=11.78 $ about 3.5% current sigma

* node capacitance
* Most of the node load is gate oxide, whose corner moves against the resistor and
* MIM corners, so the untrimmed spread stays inside the DAC range. XCN is the
* smallest plate, because the drawn node adds about 25 fF of wiring.
XCN out vss sky130_fd_pr__cap_mim_m3_1 W=2 L=2 $ sets the landing code at typical
XGN vss out vss vss sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XGP vring out vring vring sky130_fd_pr__pfet_01v8_lvt L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* nfet starving gate
XCCN in gn sky130_fd_pr__cap_mim_m3_1 W=2 L=2 $ smallest plate, coupled from the stage input
XCRN gn vss sky130_fd_pr__cap_mim_m3_1 W=5.5 L=5.5 $ sets the gate swing, and so the boost gain
XRN1 vbn vgn midn midn sky130_fd_pr__pfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ pseudo-resistor pair, well on the shared source
XRN2 gn vgn midn midn sky130_fd_pr__pfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSN gn preset vbn vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ lvt to pass vbn from a 1.3 V gate

* pfet starving gate
XCCP in gp sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XCRP gp vring sky130_fd_pr__cap_mim_m3_1 W=4.5 L=4.5 $ gate swing about 0.1 V peak to peak
XRP1 vbp vgp midp midp sky130_fd_pr__pfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRP2 gp vgp midp midp sky130_fd_pr__pfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSP gp preset vbp vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends qfg_ring_stage

.subckt qfg_ring vdd vss vring idac pd preset osc vgn vgp
* power-down inverter
XIP pdb pd vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long, it leaks all through pd
XIN pdb pd vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* footer shared by every vring branch
XFT vlow pdb vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ long, to keep its pd leakage down

* nfet bias line
* The bias diodes and the vbp copy are 100 um^2 or more each, so that their mismatch,
* which all five stages share, stays near 1% of current in weak inversion. Each is a
* stack of L = 2 segments, so its threshold tracks the L = 2 starve devices over corners.
XNB1 idac idac nb1 vss sky130_fd_pr__nfet_01v8 L=2 W=24 nf=1 ad=6.96 as=6.96 pd=48.58 ps=48.58
XNB2 nb1 idac nb2 vss sky130_fd_pr__nfet_01v8 L=2 W=24 nf=1 ad=6.96 as=6.96 pd=48.58 ps=48.58
XNB3 nb2 idac nb3 vss sky130_fd_pr__nfet_01v8 L=2 W=24 nf=1 ad=6.96 as=6.96 pd=48.58 ps=48.58
XNB4 nb3 idac vss vss sky130_fd_pr__nfet_01v8 L=2 W=24 nf=1 ad=6.96 as=6.96 pd=48.58 ps=48.58
XNBD idac pd vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* pfet bias line referred to vring
XNC1 vbp idac nc1 vss sky130_fd_pr__nfet_01v8 L=2 W=24 nf=1 ad=6.96 as=6.96 pd=48.58 ps=48.58
XNC2 nc1 idac nc2 vss sky130_fd_pr__nfet_01v8 L=2 W=24 nf=1 ad=6.96 as=6.96 pd=48.58 ps=48.58
XNC3 nc2 idac nc3 vss sky130_fd_pr__nfet_01v8 L=2 W=24 nf=1 ad=6.96 as=6.96 pd=48.58 ps=48.58
XNC4 nc3 idac vlow vss sky130_fd_pr__nfet_01v8 L=2 W=24 nf=1 ad=6.96 as=6.96 pd=48.58 ps=48.58
XPB1 vbp vbp pb1 vring sky130_fd_pr__pfet_01v8_lvt L=2 W=36 nf=1 ad=10.44 as=10.44 pd=72.58 ps=72.58
XPB2 pb1 vbp pb2 vring sky130_fd_pr__pfet_01v8_lvt L=2 W=36 nf=1 ad=10.44 as=10.44 pd=72.58 ps=72.58
XPB3 pb2 vbp vring vring sky130_fd_pr__pfet_01v8_lvt L=2 W=36 nf=1 ad=10.44 as=10.44 pd=72.58 ps=72.58
XPBU vbp pdb vring vring sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* pseudo-resistor replicas
* Four units of the pair device each, so one pair device carries a quarter of
* its sink current. The sinks and the negative rail are in qfg_bias.
XRNR1 vgn vgn idac idac sky130_fd_pr__pfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRNR2 vgn vgn idac idac sky130_fd_pr__pfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRNR3 vgn vgn idac idac sky130_fd_pr__pfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRNR4 vgn vgn idac idac sky130_fd_pr__pfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRPR1 vgp vgp vbp vbp sky130_fd_pr__pfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRPR2 vgp vgp vbp vbp sky130_fd_pr__pfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRPR3 vgp vgp vbp vbp sky130_fd_pr__pfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XRPR4 vgp vgp vbp vbp sky130_fd_pr__pfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* ring of five stages
X1 vring vss vlow n5 n1 idac vbp vgn vgp preset qfg_ring_stage
X2 vring vss vlow n1 n2 idac vbp vgn vgp preset qfg_ring_stage
X3 vring vss vlow n2 n3 idac vbp vgn vgp preset qfg_ring_stage
X4 vring vss vlow n3 n4 idac vbp vgn vgp preset qfg_ring_stage
X5 vring vss vlow n4 n5 idac vbp vgn vgp preset qfg_ring_stage

* tap inverter
XTP osc n5 vring vring sky130_fd_pr__pfet_01v8_lvt L=0.7 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ weak beside the nfet, so the threshold sits at mid-rail
XTN osc n5 vlow vss sky130_fd_pr__nfet_01v8 L=0.15 W=2.8 nf=1 ad=0.81 as=0.81 pd=6.18 ps=6.18
.ends qfg_ring
