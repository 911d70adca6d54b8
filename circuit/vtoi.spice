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
* The pfets on vddon have their n-wells on vdd, so a well never floats below its drain in pd,
* where XCLP holds bias_p at vdd and vddon sinks behind the header.
XMBP bias_p bias_p vddon vdd sky130_fd_pr__pfet_01v8_lvt L=2 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ lvt so the copy keeps 0.2 V at slow
XMBC bias_n bias_p vddon vdd sky130_fd_pr__pfet_01v8_lvt L=2 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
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
* XP1C and XP2C hold the cascode sources below fgate plus a threshold. While vset rises at pd
* release, the model's channel charge of the long input devices lifted pair2 to 3.3 V at fast
* with both its devices off; in use both clamps are reverse-biased and carry no current.
XP1C fgate fgate pair1 vddon sky130_fd_pr__pfet_01v8_lvt L=0.5 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XP2C fgate fgate pair2 vddon sky130_fd_pr__pfet_01v8_lvt L=0.5 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XM3 ota_mirror ota_mirror vddon vdd sky130_fd_pr__pfet_01v8_lvt L=8 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ lvt for a ceiling near vdd - 0.1 V
XM4 fgate ota_mirror vddon vdd sky130_fd_pr__pfet_01v8_lvt L=8 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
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
* kick pulls the gate line down from pd release until the line has reached its working level
* and the bias mirror carries current. The first cut let the kick take the line to 0.1 V, from
* where the reference bootstrapped ref_drain to 2.3 to 2.5 V above ground through XCM (design
* review, R20). ref_drain now sits at vdd in pd with the gate line, so XCM starts discharged.
* The level is sensed by XRK, four DAC fingers on the gate line, against XKT, 1/32 of a kick
* reference that flows only while the kick is high: kend rises once the reference carries
* about the pull current's share of its fingers, which tracks the corners. Once the kick ends
* XKT carries nothing and kend stays high, so the kick fires again only after pd, which clears
* kend and biased; a short pd pulse therefore restarts it too.
XRK kend gate_line vdd vdd sky130_fd_pr__pfet_01v8 L=11 W=2 nf=4 ad=0.29 as=0.29 pd=3.16 ps=3.16 $ four 0.5 x 11 fingers, as the DAC's
XKR1 kick kr1 vss sky130_fd_pr__res_high_po W=0.35 L=401 $ kick reference, 2 R_u: about 1.2 uA at typical
XKR2 kr1 kd vss sky130_fd_pr__res_high_po W=0.35 L=401
XKD kd kd vss vss sky130_fd_pr__nfet_01v8 L=2 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XKT kend kd vss vss sky130_fd_pr__nfet_01v8 L=8 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1/32 of XKD
XCLK kend pd vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XCK kend vss sky130_fd_pr__cap_mim_m3_1 W=2 L=2 $ keeps XRK's overlap coupling off kend while the line falls
XKP1 kick_mid pd vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XKP2 kick kend kick_mid vdd sky130_fd_pr__pfet_01v8 L=0.5 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XKP3 kick biased kick_mid vdd sky130_fd_pr__pfet_01v8 L=0.5 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XKN1 kick pd vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XKN2 kick kend kick_low vss sky130_fd_pr__nfet_01v8 L=0.5 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XKN3 kick_low biased vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ wide, so XKN2 alone still sets when the kick ends
* While the kick pulls, XPCH feeds about 1 uA through XSHD, a copy of the follower XMS, and XSH
* ties ref_drain to its gate, so XCM holds about the follower's V_GS when the kick ends and the
* follower takes over at once. With XCM empty at the kick's end the reference had to charge it
* with its small excess current, which took 10 us at 1.9 V.
XKIP kickb kick vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XKIN kickb kick vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XPCH pch kickb vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XRPC pch sh vss sky130_fd_pr__res_high_po W=0.35 L=401 $ R_u
XSH ref_drain kick sh vss sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XSHD sh sh gate_line vss sky130_fd_pr__nfet_01v8 L=1 W=3 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ a copy of XMS
XSU gate_line kick kick_foot vss sky130_fd_pr__nfet_01v8 L=3 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XRSU kick_foot vss vss sky130_fd_pr__res_high_po W=0.35 L=201 $ R_u / 2: about 3 uA at slow and 8 uA at fast
XSB tail1 kick vss vss sky130_fd_pr__nfet_01v8 L=8 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XSF vddon kick fgate vss sky130_fd_pr__nfet_01v8 L=4 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ long, so vset rises at a few V/us and XM2's channel charge does not lift pair2 above the rails

* bias sense
* biased has no load but the kick gates, so the copy lifts it to vddon and then carries no current.
XKS biased bias_p vddon vdd sky130_fd_pr__pfet_01v8_lvt L=1 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ small, to keep its gate off bias_p

* power-down clamps
XGPU gate_line pdb vdd vdd sky130_fd_pr__pfet_01v8 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XCLF fgate pd vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XCLN bias_n pd vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XCLD ref_drain pdb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ strong, as XCM lifts ref_drain when the gate line rises at pd; ref_drain at vdd with the gate line, so XCM starts discharged (R20)
XCLS vset pd vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ else XCF lifts vset with the supply ramp
XCLP bias_p pdb vdd vdd sky130_fd_pr__pfet_01v8 L=0.15 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ short, so its channel charge lifts bias_p little above vdd at release
XCLB biased pd vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* wire loads
Cw1 vset vss 5f
Cw2 fgate vss 3f
Cw3 bias_n vss 3f
Cw4 bias_p vss 2f
Cw5 kick vss 2f
Cw6 ota_mirror vss 2f
Cw7 biased vss 1f
Cw8 kend vss 1f
.ends vtoi
