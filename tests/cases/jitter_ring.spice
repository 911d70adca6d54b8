* Flat ring fragment in the form that Magic extracts, for the jitter bench's tests: stage 1's
* switches, starving fingers, gate devices and a wiring capacitor, with a device of stage 2, a load
* on n1 and a bias stack that the copies of stage 1 leave out
.subckt qfg_ring vdd vss vring idac pd preset osc vgn vgp
X1 n1 n5 x1_pm vring sky130_fd_pr__pfet_01v8 ad=0.87 pd=6.58 as=0.87 ps=6.58 w=3 l=0.15
X2 n1 n5 x1_nm vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.5
X3 x1_pm x1_gp vring vring sky130_fd_pr__pfet_01v8_lvt ad=2.088 pd=14.98 as=2.088 ps=14.98 w=7.2 l=2
X4 x1_pm x1_gp vring vring sky130_fd_pr__pfet_01v8_lvt ad=2.088 pd=14.98 as=2.088 ps=14.98 w=7.2 l=2
X5 x1_nm x1_gn vlow vss sky130_fd_pr__nfet_01v8 ad=1.218 pd=8.98 as=1.218 ps=8.98 w=4.2 l=2
X6 n5 x1_gn sky130_fd_pr__cap_mim_m3_1 l=2 w=2
X7 x1_gn preset idac vss sky130_fd_pr__nfet_01v8_lvt ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.15
X8 x1_gp preset vbp vss sky130_fd_pr__nfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.15
X9 n2 n1 x2_nm vss sky130_fd_pr__nfet_01v8 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.5
X10 idac idac nb1 vss sky130_fd_pr__nfet_01v8 ad=3.48 pd=24.58 as=3.48 ps=24.58 w=12 l=2
X11 vss n1 vss vss sky130_fd_pr__nfet_01v8 ad=0.522 pd=4.18 as=0.522 ps=4.18 w=1.8 l=2
Cw1 n1 x1_gn 1.2898e-16
Cw2 n1 n2 2.6268e-16
.ends qfg_ring
