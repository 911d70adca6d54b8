* qfg ring oscillator

* one current-starved stage with its two quasi-floating starving gates
.subckt qfg_ring_stage vring vss vlow in out vbn vbp vgn vgp preset
* starved inverter
XMPS pm gp vring vring sky130_fd_pr__pfet_01v8_lvt L=2 W=14.4 nf=1 ad=4.18 as=4.18 pd=29.38 ps=29.38 $ about 2.5% current sigma; wide so that its V_GS stays small on the 1.0 V rail
XMPI out in pm vring sky130_fd_pr__pfet_01v8 L=0.15 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ switch; regular threshold, so the two switches never conduct together (a dead zone, see design notes)
XMNI out in nm vss sky130_fd_pr__nfet_01v8 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ L = 0.5 keeps its threshold off the short-channel roll-off, for the dead zone
XMNS nm gn vlow vss sky130_fd_pr__nfet_01v8 L=2 W=8.4 nf=1 ad=2.44 as=2.44 pd=17.38 ps=17.38 $ about 3% current sigma

* node capacitance
* Most of the node load is gate oxide, whose corner moves against the resistor and
* MIM corners, so the untrimmed spread stays inside the DAC range. XGN and XGP set
* the landing codes with the drawn wiring (about 25 fF a node).
XCN out vss sky130_fd_pr__cap_mim_m3_1 W=2 L=2 $ the generator's smallest plate
XGN vss out vss vss sky130_fd_pr__nfet_01v8 L=2 W=1.8 nf=1 ad=0.52 as=0.52 pd=4.18 ps=4.18 $ gate-oxide load; 1.8 rather than 2 centres the landing codes, since XCN is at its smallest
XGP vring out vring vring sky130_fd_pr__pfet_01v8_lvt L=2 W=1.8 nf=1 ad=0.52 as=0.52 pd=4.18 ps=4.18

* nfet starving gate
XCCN in gn sky130_fd_pr__cap_mim_m3_1 W=2 L=2 $ couples the stage input into the gate, against XCRN
XCRN gn vss sky130_fd_pr__cap_mim_m3_1 W=9 L=9 $ sets the gate swing: a boost gain near 1.6, which falls little with temperature
XRN1 vbn vgn midn midn sky130_fd_pr__pfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ pseudo-resistor pair, well on the shared source
XRN2 gn vgn midn midn sky130_fd_pr__pfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSN gn preset vbn vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ lvt to pass vbn from a 1.3 V gate

* pfet starving gate
XCCP in gp sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XCRP gp vring sky130_fd_pr__cap_mim_m3_1 W=7.5 L=7.5 $ gate swing about 60 mV peak to peak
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
XFTC vlow pd vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ holds vlow at vss in pd: the footer's channel charge took it 0.38 V below ground when the footer opened, and the pfet bias line with it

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
