* vtoi
.subckt vtoi vdd vss vref pd gate_line ref_drain

* power-down control
XPDP pdb pd vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPDN pdb pd vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XHDR vddon pd vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ shared header of the amplifier and bias branches

* set resistor, 3 R_u
XRS1 vset rset1 vss sky130_fd_pr__res_high_po W=0.35 L=401
XRS2 rset1 rset2 vss sky130_fd_pr__res_high_po W=0.35 L=401
XRS3 rset2 rset_foot vss sky130_fd_pr__res_high_po W=0.35 L=401
XRSW rset_foot pdb vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ under 1 kOhm, below 0.1% of R_set

* follower and bias copy
* The copy takes 1/21 of the R_set current, which the reference device ratio allows for.
XMF ref_drain fgate vset vss sky130_fd_pr__nfet_01v8_lvt L=0.5 W=60 nf=6 ad=8.7 as=10.15 pd=64.35 ps=77.1 $ weak inversion keeps fgate under the OTA ceiling at slow
XMFC bias_p fgate vset vss sky130_fd_pr__nfet_01v8_lvt L=0.5 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 1/20 of the follower, about 24 nA

* bias mirror
XMBP bias_p bias_p vddon vddon sky130_fd_pr__pfet_01v8_lvt L=2 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ lvt so the copy keeps 0.2 V at slow
XMBC bias_n bias_p vddon vddon sky130_fd_pr__pfet_01v8_lvt L=2 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMBN bias_n bias_n vss vss sky130_fd_pr__nfet_01v8 L=2 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* set-point OTA
* The diode-connected cascode on the output side gives both input devices the same drain
* voltage, which keeps the offset flat in vdd. It also blocks the OTA while fgate is low,
* so the start-up lifts fgate.
XMT1 tail1 bias_n vss vss sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ about 48 nA
XM1 pair1 vref tail1 vss sky130_fd_pr__nfet_01v8_lvt L=8 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ long, for low DIBL offset
XM2 pair2 vset tail1 vss sky130_fd_pr__nfet_01v8_lvt L=8 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM1C ota_mirror fgate pair1 vss sky130_fd_pr__nfet_01v8_lvt L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM2C fgate fgate pair2 vss sky130_fd_pr__nfet_01v8_lvt L=1 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XM3 ota_mirror ota_mirror vddon vddon sky130_fd_pr__pfet_01v8_lvt L=8 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ lvt for a ceiling near vdd - 0.1 V
XM4 fgate ota_mirror vddon vddon sky130_fd_pr__pfet_01v8_lvt L=8 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCC fgate vss sky130_fd_pr__cap_mim_m3_1 W=10 L=10 $ dominant pole, 75 degrees

* supply feed-forward
* The follower's body effect makes the gate-line loop recharge XCM whenever vdd moves, which
* leaves the gate line lagging vdd by about 20 mV in a 0.3 V/us step. XCF draws the same charge
* from vdd through the follower, so the reference pfet does not have to supply it.
XCF vset vdd sky130_fd_pr__cap_mim_m3_1 W=15 L=15

* gate-line follower
* XCM closes the gate-line loop at high frequency around the follower, so the reference
* pfet acts as a diode there. Its size and the sink current set the phase margin.
XMS vddon ref_drain gate_line vss sky130_fd_pr__nfet_01v8 L=1 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ V_GS near 0.65 V leaves 0.25 to 0.45 V on the reference pfet
XMSK gate_line bias_n vss vss sky130_fd_pr__nfet_01v8 L=2 W=6 nf=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ about 140 nA
XCM ref_drain gate_line sky130_fd_pr__cap_mim_m3_1 W=28 L=28

* start-up
* kick is high from pd release until ref_drain and biased have both risen, that is until the
* reference conducts and the bias mirror carries current. A short pd pulse empties fgate but
* leaves the gate line low, so ref_drain rises at once and would end the kick before it lifts fgate.
XKP1 kick_mid pd vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XKP2 kick ref_drain kick_mid vdd sky130_fd_pr__pfet_01v8 L=0.5 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ not lvt, so it stays off with 0.3 V on it at fast
XKP3 kick biased kick_mid vdd sky130_fd_pr__pfet_01v8 L=0.5 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XKN1 kick pd vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XKN2 kick ref_drain kick_low vss sky130_fd_pr__nfet_01v8 L=0.5 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XKN3 kick_low biased vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ wide, so XKN2 alone still sets when the kick ends
XSU gate_line kick vss vss sky130_fd_pr__nfet_01v8 L=3 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ 5 uA or more at slow
XSB tail1 kick vss vss sky130_fd_pr__nfet_01v8 L=8 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSF vddon kick fgate vss sky130_fd_pr__nfet_01v8 L=1 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* bias sense
* biased has no load but the kick gates, so the copy lifts it to vddon and then carries no current.
XKS biased bias_p vddon vddon sky130_fd_pr__pfet_01v8_lvt L=1 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ small, to keep its gate off bias_p

* power-down clamps
XGPU gate_line pdb vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCLF fgate pd vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XCLN bias_n pd vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XCLD ref_drain pd vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XCLS vset pd vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ else XCF lifts vset with the supply ramp
XCLP bias_p pdb vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XCLB biased pd vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* wire loads
Cw1 vset vss 5f
Cw2 fgate vss 3f
Cw3 bias_n vss 3f
Cw4 bias_p vss 2f
Cw5 kick vss 2f
Cw6 ota_mirror vss 2f
Cw7 biased vss 1f
.ends vtoi
