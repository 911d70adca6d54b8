* trim_dac
* Intended arrangement: the reference, the base and the 31 units are placed as one
* common-centroid array of L=11 fingers, with a ring of dummy fingers tied to vdd.
.subckt trim_dac vdd vss gate_line ref_drain pd trim4 trim3 trim2 trim1 trim0 idac

* reference device, 36 unit widths
XREF ref_cascode gate_line vdd vdd sky130_fd_pr__pfet_01v8 L=11 W=18.5 nf=37 ad=2.76 as=2.76 pd=20.52 ps=20.52 $ I_ref over I_unit, after the bias copy takes 1/21

XCASR ref_drain gate_line ref_cascode vdd sky130_fd_pr__pfet_01v8_lvt L=2 W=1.5 nf=1 ad=0.44 as=0.44 pd=3.58 ps=3.58 $ matches the output cascode density near code 14

* base of 34 units
XBASE sum gate_line vdd vdd sky130_fd_pr__pfet_01v8 L=11 W=17 nf=34 ad=2.47 as=2.61 pd=18.36 ps=19.44

* output cascode
XCAS idac gate_line sum vdd sky130_fd_pr__pfet_01v8_lvt L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ holds the units near 0.3 V, so idac is flat in vdd and in load

* bit 4, 16 units
XI4P trimb4 trim4 vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XI4N trimb4 trim4 vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XG4N unit_gate4 trim4 gate_line vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XG4P unit_gate4 trimb4 gate_line vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XG4OFF unit_gate4 trim4 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XU4_0 sum unit_gate4 vdd vdd sky130_fd_pr__pfet_01v8 L=11 W=0.5 nf=1 ad=0.15 as=0.15 pd=1.6 ps=1.6
XU4_1 sum unit_gate4 vdd vdd sky130_fd_pr__pfet_01v8 L=11 W=0.5 nf=1 ad=0.15 as=0.15 pd=1.6 ps=1.6
XU4_2 sum unit_gate4 vdd vdd sky130_fd_pr__pfet_01v8 L=11 W=0.5 nf=1 ad=0.15 as=0.15 pd=1.6 ps=1.6
XU4_3 sum unit_gate4 vdd vdd sky130_fd_pr__pfet_01v8 L=11 W=0.5 nf=1 ad=0.15 as=0.15 pd=1.6 ps=1.6
XU4_4 sum unit_gate4 vdd vdd sky130_fd_pr__pfet_01v8 L=11 W=0.5 nf=1 ad=0.15 as=0.15 pd=1.6 ps=1.6
XU4_5 sum unit_gate4 vdd vdd sky130_fd_pr__pfet_01v8 L=11 W=0.5 nf=1 ad=0.15 as=0.15 pd=1.6 ps=1.6
XU4_6 sum unit_gate4 vdd vdd sky130_fd_pr__pfet_01v8 L=11 W=0.5 nf=1 ad=0.15 as=0.15 pd=1.6 ps=1.6
XU4_7 sum unit_gate4 vdd vdd sky130_fd_pr__pfet_01v8 L=11 W=0.5 nf=1 ad=0.15 as=0.15 pd=1.6 ps=1.6
XU4_8 sum unit_gate4 vdd vdd sky130_fd_pr__pfet_01v8 L=11 W=0.5 nf=1 ad=0.15 as=0.15 pd=1.6 ps=1.6
XU4_9 sum unit_gate4 vdd vdd sky130_fd_pr__pfet_01v8 L=11 W=0.5 nf=1 ad=0.15 as=0.15 pd=1.6 ps=1.6
XU4_10 sum unit_gate4 vdd vdd sky130_fd_pr__pfet_01v8 L=11 W=0.5 nf=1 ad=0.15 as=0.15 pd=1.6 ps=1.6
XU4_11 sum unit_gate4 vdd vdd sky130_fd_pr__pfet_01v8 L=11 W=0.5 nf=1 ad=0.15 as=0.15 pd=1.6 ps=1.6
XU4_12 sum unit_gate4 vdd vdd sky130_fd_pr__pfet_01v8 L=11 W=0.5 nf=1 ad=0.15 as=0.15 pd=1.6 ps=1.6
XU4_13 sum unit_gate4 vdd vdd sky130_fd_pr__pfet_01v8 L=11 W=0.5 nf=1 ad=0.15 as=0.15 pd=1.6 ps=1.6
XU4_14 sum unit_gate4 vdd vdd sky130_fd_pr__pfet_01v8 L=11 W=0.5 nf=1 ad=0.15 as=0.15 pd=1.6 ps=1.6
XU4_15 sum unit_gate4 vdd vdd sky130_fd_pr__pfet_01v8 L=11 W=0.5 nf=1 ad=0.15 as=0.15 pd=1.6 ps=1.6

* bit 3, 8 units
XI3P trimb3 trim3 vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XI3N trimb3 trim3 vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XG3N unit_gate3 trim3 gate_line vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XG3P unit_gate3 trimb3 gate_line vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XG3OFF unit_gate3 trim3 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XU3_0 sum unit_gate3 vdd vdd sky130_fd_pr__pfet_01v8 L=11 W=0.5 nf=1 ad=0.15 as=0.15 pd=1.6 ps=1.6
XU3_1 sum unit_gate3 vdd vdd sky130_fd_pr__pfet_01v8 L=11 W=0.5 nf=1 ad=0.15 as=0.15 pd=1.6 ps=1.6
XU3_2 sum unit_gate3 vdd vdd sky130_fd_pr__pfet_01v8 L=11 W=0.5 nf=1 ad=0.15 as=0.15 pd=1.6 ps=1.6
XU3_3 sum unit_gate3 vdd vdd sky130_fd_pr__pfet_01v8 L=11 W=0.5 nf=1 ad=0.15 as=0.15 pd=1.6 ps=1.6
XU3_4 sum unit_gate3 vdd vdd sky130_fd_pr__pfet_01v8 L=11 W=0.5 nf=1 ad=0.15 as=0.15 pd=1.6 ps=1.6
XU3_5 sum unit_gate3 vdd vdd sky130_fd_pr__pfet_01v8 L=11 W=0.5 nf=1 ad=0.15 as=0.15 pd=1.6 ps=1.6
XU3_6 sum unit_gate3 vdd vdd sky130_fd_pr__pfet_01v8 L=11 W=0.5 nf=1 ad=0.15 as=0.15 pd=1.6 ps=1.6
XU3_7 sum unit_gate3 vdd vdd sky130_fd_pr__pfet_01v8 L=11 W=0.5 nf=1 ad=0.15 as=0.15 pd=1.6 ps=1.6

* bit 2, 4 units
XI2P trimb2 trim2 vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XI2N trimb2 trim2 vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XG2N unit_gate2 trim2 gate_line vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XG2P unit_gate2 trimb2 gate_line vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XG2OFF unit_gate2 trim2 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XU2_0 sum unit_gate2 vdd vdd sky130_fd_pr__pfet_01v8 L=11 W=0.5 nf=1 ad=0.15 as=0.15 pd=1.6 ps=1.6
XU2_1 sum unit_gate2 vdd vdd sky130_fd_pr__pfet_01v8 L=11 W=0.5 nf=1 ad=0.15 as=0.15 pd=1.6 ps=1.6
XU2_2 sum unit_gate2 vdd vdd sky130_fd_pr__pfet_01v8 L=11 W=0.5 nf=1 ad=0.15 as=0.15 pd=1.6 ps=1.6
XU2_3 sum unit_gate2 vdd vdd sky130_fd_pr__pfet_01v8 L=11 W=0.5 nf=1 ad=0.15 as=0.15 pd=1.6 ps=1.6

* bit 1, 2 units
XI1P trimb1 trim1 vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XI1N trimb1 trim1 vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XG1N unit_gate1 trim1 gate_line vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XG1P unit_gate1 trimb1 gate_line vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XG1OFF unit_gate1 trim1 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XU1_0 sum unit_gate1 vdd vdd sky130_fd_pr__pfet_01v8 L=11 W=0.5 nf=1 ad=0.15 as=0.15 pd=1.6 ps=1.6
XU1_1 sum unit_gate1 vdd vdd sky130_fd_pr__pfet_01v8 L=11 W=0.5 nf=1 ad=0.15 as=0.15 pd=1.6 ps=1.6

* bit 0, 1 unit
XI0P trimb0 trim0 vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XI0N trimb0 trim0 vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XG0N unit_gate0 trim0 gate_line vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XG0P unit_gate0 trimb0 gate_line vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XG0OFF unit_gate0 trim0 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XU0_0 sum unit_gate0 vdd vdd sky130_fd_pr__pfet_01v8 L=11 W=0.5 nf=1 ad=0.15 as=0.15 pd=1.6 ps=1.6

* wire loads
Cw1 sum vss 10f
Cw2 unit_gate4 vss 6f
Cw3 unit_gate3 vss 5f
Cw4 unit_gate2 vss 4f
Cw5 unit_gate1 vss 3f
Cw6 unit_gate0 vss 2f
.ends trim_dac
