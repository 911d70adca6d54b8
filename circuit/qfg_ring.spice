* qfg ring oscillator

* one current-starved stage with its two quasi-floating starving gates
.subckt qfg_ring_stage vring vss vlow in out vbn vbp vgrn vgrp preset
* starved inverter
XMPS pm gp vring vring sky130_fd_pr__pfet_01v8_lvt L=2 W=5.6 nf=1 ad=1.62 as=1.62 pd=11.78 ps=11.78 $ 1.4 times the vbp diode
XMPI out in pm vring sky130_fd_pr__pfet_01v8_lvt L=0.35 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ switch, lvt for the 1.0 V rail
XMNI out in nm vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNS nm gn vlow vss sky130_fd_pr__nfet_01v8 L=2 W=2.8 nf=1 ad=0.81 as=0.81 pd=6.18 ps=6.18 $ 1.4 times the vbn diode

* node capacitance
* Most of the node load is gate oxide, whose corner moves against the resistor and
* MIM corners, so the untrimmed spread stays inside the DAC range.
XCN out vss sky130_fd_pr__cap_mim_m3_1 W=3.3 L=3.3 $ trims f to 2.00 MHz at code 14
XGN vss out vss vss sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XGP vring out vring vring sky130_fd_pr__pfet_01v8_lvt L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* nfet starving gate
* The pseudo-resistor is lvt because a pfet_01v8 would need its gate below 0 V to
* pass a few nA around the 0.65 V line at slow and -20 C.
XCCN in gn sky130_fd_pr__cap_mim_m3_1 W=2 L=2 $ smallest plate, coupled from the stage input
XCRN gn vss sky130_fd_pr__cap_mim_m3_1 W=6 L=6 $ sets the gate swing, and so the boost gain
XRN1 vbn vgrn midn midn sky130_fd_pr__pfet_01v8_lvt L=1 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRN2 gn vgrn midn midn sky130_fd_pr__pfet_01v8_lvt L=1 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSN gn preset vbn vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ lvt to pass vbn from a 1.3 V gate

* pfet starving gate
* An nfet pseudo-resistor is used here because vbp sits at 0.3 V at slow, too low
* for any pfet pair. Its gate rides about 0.45 V above vbp.
XCCP in gp sky130_fd_pr__cap_mim_m3_1 W=2 L=2
XCRP gp vring sky130_fd_pr__cap_mim_m3_1 W=5 L=5 $ gate swing about 0.1 V peak to peak
XRP1 vbp vgrp midp vss sky130_fd_pr__nfet_01v8_lvt L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XRP2 gp vgrp midp vss sky130_fd_pr__nfet_01v8_lvt L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSP gp preset vbp vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* wire loads
Cwo out vss 2f
Cwn gn vss 1f
Cwp gp vss 1f
.ends qfg_ring_stage

.subckt qfg_ring vdd vss vring idac pd preset osc
* power-down inverter
XIP pdb pd vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long, it leaks all through pd
XIN pdb pd vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* footer shared by every vring branch
XFT vlow pdb vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ long, to keep its pd leakage down

* nfet bias line
XNB idac idac vss vss sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XNBD idac pd vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* pfet bias line referred to vring
XNC vbp idac vlow vss sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPB vbp vbp vring vring sky130_fd_pr__pfet_01v8_lvt L=2 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPBU vbp pdb vring vring sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* replica for the lvt pseudo-resistors on the nfet gates
XRNR idac vgrn vgrn idac sky130_fd_pr__pfet_01v8_lvt L=1 W=1 nf=1 m=5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ five pseudo-resistor units, so each pair unit carries a fifth
XRNS vgrn idac vlow vss sky130_fd_pr__nfet_01v8 L=7.7 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ about idac/20, sets tau near 1.2 us

* replica for the nfet pseudo-resistors on the pfet gates
XRPR vgrp vgrp vbp vss sky130_fd_pr__nfet_01v8_lvt L=0.5 W=1 nf=1 m=5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ five pseudo-resistor units
XRPS vgrp vbp vring vring sky130_fd_pr__pfet_01v8_lvt L=3.8 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ about idac/25, sets tau

* ring of five stages
X1 vring vss vlow n5 n1 idac vbp vgrn vgrp preset qfg_ring_stage
X2 vring vss vlow n1 n2 idac vbp vgrn vgrp preset qfg_ring_stage
X3 vring vss vlow n2 n3 idac vbp vgrn vgrp preset qfg_ring_stage
X4 vring vss vlow n3 n4 idac vbp vgrn vgrp preset qfg_ring_stage
X5 vring vss vlow n4 n5 idac vbp vgrn vgrp preset qfg_ring_stage

* tap inverter
XTP osc n5 vring vring sky130_fd_pr__pfet_01v8_lvt L=1.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ weak beside the nfet, so the threshold sits at mid-rail
XTN osc n5 vlow vss sky130_fd_pr__nfet_01v8 L=0.15 W=2.8 nf=1 ad=0.81 as=0.81 pd=6.18 ps=6.18

* wire loads
Cwb idac vss 5f
Cwp vbp vss 5f
Cwl vlow vss 5f
.ends qfg_ring
