* trim_dac
.subckt trim_dac vdd vss gate_line ref_drain pd trim4 trim3 trim2 trim1 trim0 idac

* Every pfet_01v8 here is built from 0.5 x 11 um fingers, because the kit's narrow-width
* binning makes a single wide device about four times weaker per micron.
* The layout places the reference, base and units as one common-centroid array of
* fingers inside a ring of dummy fingers tied to vdd.

* reference device
XREF ref_drain gate_line vdd vdd sky130_fd_pr__pfet_01v8 L=11 W=18 nf=36 ad=2.61 as=2.76 pd=19.44 ps=20.52 $ 36 fingers give I_unit near 13.3 nA at tt

* base of 34 units
XBASE sum gate_line vdd vdd sky130_fd_pr__pfet_01v8 L=11 W=17 nf=34 ad=2.47 as=2.61 pd=18.36 ps=19.44

* output cascode
XCAS idac gate_line sum vdd sky130_fd_pr__pfet_01v8_lvt L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ holds the units near 0.3 V, so idac is flat in vdd and load

* power-down control
XPDP pdb pd vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPDN pdb pd vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* Units are switched at their gates, which carry no current, so the switches need no
* headroom. A disabled unit gate is pulled to vdd.

* bit 4, 16 units
XT4P trimb4 trim4 vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XT4N trimb4 trim4 vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XE4P1 enable_mid4 pd vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XE4P2 enable4 trimb4 enable_mid4 vdd sky130_fd_pr__pfet_01v8 L=0.5 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XE4N1 enable4 pd vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XE4N2 enable4 trimb4 vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XB4P enableb4 enable4 vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XB4N enableb4 enable4 vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XS4N unit_gate4 enable4 gate_line vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XS4P unit_gate4 enableb4 gate_line vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XS4OFF unit_gate4 enable4 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XU4_0 sum unit_gate4 vdd vdd sky130_fd_pr__pfet_01v8 L=11 W=0.5 nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58
XU4_1 sum unit_gate4 vdd vdd sky130_fd_pr__pfet_01v8 L=11 W=0.5 nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58
XU4_2 sum unit_gate4 vdd vdd sky130_fd_pr__pfet_01v8 L=11 W=0.5 nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58
XU4_3 sum unit_gate4 vdd vdd sky130_fd_pr__pfet_01v8 L=11 W=0.5 nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58
XU4_4 sum unit_gate4 vdd vdd sky130_fd_pr__pfet_01v8 L=11 W=0.5 nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58
XU4_5 sum unit_gate4 vdd vdd sky130_fd_pr__pfet_01v8 L=11 W=0.5 nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58
XU4_6 sum unit_gate4 vdd vdd sky130_fd_pr__pfet_01v8 L=11 W=0.5 nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58
XU4_7 sum unit_gate4 vdd vdd sky130_fd_pr__pfet_01v8 L=11 W=0.5 nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58
XU4_8 sum unit_gate4 vdd vdd sky130_fd_pr__pfet_01v8 L=11 W=0.5 nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58
XU4_9 sum unit_gate4 vdd vdd sky130_fd_pr__pfet_01v8 L=11 W=0.5 nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58
XU4_10 sum unit_gate4 vdd vdd sky130_fd_pr__pfet_01v8 L=11 W=0.5 nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58
XU4_11 sum unit_gate4 vdd vdd sky130_fd_pr__pfet_01v8 L=11 W=0.5 nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58
XU4_12 sum unit_gate4 vdd vdd sky130_fd_pr__pfet_01v8 L=11 W=0.5 nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58
XU4_13 sum unit_gate4 vdd vdd sky130_fd_pr__pfet_01v8 L=11 W=0.5 nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58
XU4_14 sum unit_gate4 vdd vdd sky130_fd_pr__pfet_01v8 L=11 W=0.5 nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58
XU4_15 sum unit_gate4 vdd vdd sky130_fd_pr__pfet_01v8 L=11 W=0.5 nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58

* bit 3, 8 units
XT3P trimb3 trim3 vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XT3N trimb3 trim3 vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XE3P1 enable_mid3 pd vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XE3P2 enable3 trimb3 enable_mid3 vdd sky130_fd_pr__pfet_01v8 L=0.5 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XE3N1 enable3 pd vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XE3N2 enable3 trimb3 vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XB3P enableb3 enable3 vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XB3N enableb3 enable3 vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XS3N unit_gate3 enable3 gate_line vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XS3P unit_gate3 enableb3 gate_line vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XS3OFF unit_gate3 enable3 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XU3_0 sum unit_gate3 vdd vdd sky130_fd_pr__pfet_01v8 L=11 W=0.5 nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58
XU3_1 sum unit_gate3 vdd vdd sky130_fd_pr__pfet_01v8 L=11 W=0.5 nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58
XU3_2 sum unit_gate3 vdd vdd sky130_fd_pr__pfet_01v8 L=11 W=0.5 nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58
XU3_3 sum unit_gate3 vdd vdd sky130_fd_pr__pfet_01v8 L=11 W=0.5 nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58
XU3_4 sum unit_gate3 vdd vdd sky130_fd_pr__pfet_01v8 L=11 W=0.5 nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58
XU3_5 sum unit_gate3 vdd vdd sky130_fd_pr__pfet_01v8 L=11 W=0.5 nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58
XU3_6 sum unit_gate3 vdd vdd sky130_fd_pr__pfet_01v8 L=11 W=0.5 nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58
XU3_7 sum unit_gate3 vdd vdd sky130_fd_pr__pfet_01v8 L=11 W=0.5 nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58

* bit 2, 4 units
XT2P trimb2 trim2 vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XT2N trimb2 trim2 vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XE2P1 enable_mid2 pd vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XE2P2 enable2 trimb2 enable_mid2 vdd sky130_fd_pr__pfet_01v8 L=0.5 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XE2N1 enable2 pd vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XE2N2 enable2 trimb2 vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XB2P enableb2 enable2 vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XB2N enableb2 enable2 vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XS2N unit_gate2 enable2 gate_line vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XS2P unit_gate2 enableb2 gate_line vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XS2OFF unit_gate2 enable2 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XU2_0 sum unit_gate2 vdd vdd sky130_fd_pr__pfet_01v8 L=11 W=0.5 nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58
XU2_1 sum unit_gate2 vdd vdd sky130_fd_pr__pfet_01v8 L=11 W=0.5 nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58
XU2_2 sum unit_gate2 vdd vdd sky130_fd_pr__pfet_01v8 L=11 W=0.5 nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58
XU2_3 sum unit_gate2 vdd vdd sky130_fd_pr__pfet_01v8 L=11 W=0.5 nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58

* bit 1, 2 units
XT1P trimb1 trim1 vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XT1N trimb1 trim1 vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XE1P1 enable_mid1 pd vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XE1P2 enable1 trimb1 enable_mid1 vdd sky130_fd_pr__pfet_01v8 L=0.5 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XE1N1 enable1 pd vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XE1N2 enable1 trimb1 vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XB1P enableb1 enable1 vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XB1N enableb1 enable1 vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XS1N unit_gate1 enable1 gate_line vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XS1P unit_gate1 enableb1 gate_line vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XS1OFF unit_gate1 enable1 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XU1_0 sum unit_gate1 vdd vdd sky130_fd_pr__pfet_01v8 L=11 W=0.5 nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58
XU1_1 sum unit_gate1 vdd vdd sky130_fd_pr__pfet_01v8 L=11 W=0.5 nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58

* bit 0, 1 unit
XT0P trimb0 trim0 vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XT0N trimb0 trim0 vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XE0P1 enable_mid0 pd vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XE0P2 enable0 trimb0 enable_mid0 vdd sky130_fd_pr__pfet_01v8 L=0.5 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XE0N1 enable0 pd vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XE0N2 enable0 trimb0 vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XB0P enableb0 enable0 vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XB0N enableb0 enable0 vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XS0N unit_gate0 enable0 gate_line vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XS0P unit_gate0 enableb0 gate_line vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XS0OFF unit_gate0 enable0 vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XU0_0 sum unit_gate0 vdd vdd sky130_fd_pr__pfet_01v8 L=11 W=0.5 nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58
.ends trim_dac
