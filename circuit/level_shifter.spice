* ring level shifter
.subckt level_shifter vdd vss vring osc pd clk_raw
* power-down inverter
XIP pdb pd vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long, it leaks all through pd
XIN pdb pd vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* complement of osc on vring
XCP oscb osc vring vring sky130_fd_pr__pfet_01v8_lvt L=0.35 W=0.84 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26 $ fast edge, it sets the duty error
XCN oscb osc foot vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* latch with nfet inputs
XLA na nb vdd vdd sky130_fd_pr__pfet_01v8 L=0.6 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak, so the 1.0 V inputs win quickly at 1.9 V and the fight costs little
XLB nb na vdd vdd sky130_fd_pr__pfet_01v8 L=0.6 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XDA na osc foot vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.5 nf=1 ad=0.44 as=0.44 pd=3.58 ps=3.58
XDB nb oscb foot vss sky130_fd_pr__nfet_01v8 L=0.15 W=1.5 nf=1 ad=0.44 as=0.44 pd=3.58 ps=3.58
XDR nb pd vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ sets the latch in pd (nb low, na high), whatever state the run left (R23); na high keeps XOP2 off, so XOP1 holds no drop

* footer of the vring inverter and the latch
XFT foot pdb vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long, to keep its pd leakage down

* output nor with pd
XOP1 no pd vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ opens in pd, clk_raw clamped low
XOP2 clk_raw na no vdd sky130_fd_pr__pfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XON1 clk_raw na vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XON2 clk_raw pd vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* wire loads
Cwa na vss 1f
Cwb nb vss 1f
XCLA na vss sky130_fd_pr__cap_mim_m3_1 W=3 L=3 $ holds na and nb above ground when the input's gate falls
XCLB nb vss sky130_fd_pr__cap_mim_m3_1 W=3 L=3
Cwc oscb vss 1f
.ends level_shifter
