* qfg gate-line bias
.subckt qfg_bias vdd vss vref vring pd osc gate_line vgn vgp

* power-down inverter
XIP pdb pd vdd vdd sky130_fd_pr__pfet_01v8 L=1 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XIN pdb pd vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* pump phases on vring
* The phases never overlap high, so an output switch never connects a high flying
* node to vneg. In the short gap with both low a clamp takes back a little of the
* pumped charge, which costs efficiency but never charge from vneg.
XFT foot pdb vss vss sky130_fd_pr__nfet_01v8 L=0.5 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long, to keep its pd leakage down
XIP1 oscb osc vring vring sky130_fd_pr__pfet_01v8_lvt L=0.35 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XIN1 oscb osc foot vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* phase_a, nor of oscb and phase_b
XAP1 mid_a oscb vring vring sky130_fd_pr__pfet_01v8_lvt L=0.35 W=1.68 nf=1 ad=0.49 as=0.49 pd=3.94 ps=3.94
XAP2 phase_a phase_b mid_a vring sky130_fd_pr__pfet_01v8_lvt L=0.35 W=1.68 nf=1 ad=0.49 as=0.49 pd=3.94 ps=3.94
XAN1 phase_a oscb foot vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XAN2 phase_a phase_b foot vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26

* phase_b, nor of osc and phase_a
XBP1 mid_b osc vring vring sky130_fd_pr__pfet_01v8_lvt L=0.35 W=1.68 nf=1 ad=0.49 as=0.49 pd=3.94 ps=3.94
XBP2 phase_b phase_a mid_b vring sky130_fd_pr__pfet_01v8_lvt L=0.35 W=1.68 nf=1 ad=0.49 as=0.49 pd=3.94 ps=3.94
XBN1 phase_b osc foot vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XBN2 phase_b phase_a foot vss sky130_fd_pr__nfet_01v8 L=0.15 W=0.84 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26

* flying capacitors, bottom plate on the driver
XCFA fly_a phase_a sky130_fd_pr__cap_mim_m3_1 W=12.7 L=12.7 $ droop about 0.1 V at the 160 nA load of the sinks
XCFB fly_b phase_b sky130_fd_pr__cap_mim_m3_1 W=12.7 L=12.7

* cross-coupled pump switches
* The ground clamps are pfets in an n-well at vss and the output switches sit in the
* deep n-well, so no n+ diffusion outside that well ever sees a negative node. They are
* weak, so the charge lost in the phase gap stays small.
XKA fly_a fly_b vss vss sky130_fd_pr__pfet_01v8_lvt L=2 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XKB fly_b fly_a vss vss sky130_fd_pr__pfet_01v8_lvt L=2 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XOA fly_a fly_b vneg vneg sky130_fd_pr__nfet_01v8 L=1 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XOB fly_b fly_a vneg vneg sky130_fd_pr__nfet_01v8 L=1 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* negative rail reservoir
XCV vneg vss sky130_fd_pr__cap_mim_m3_1 W=10 L=10

* I_r feed from the V-to-I gate line
* The cascode gate sits at vss, so the feed pfet and the cascode split the drop from
* vdd down to the diode, which can sit 1.3 V below ground, running and in power-down.
* XRF's source is on vdd: the V-to-I converter holds the gate line at vdd in pd, which turns
* it off, and a pd switch in series let its source float above vdd in pd (design review, R21).
* When the gate line falls at pd release, XRF's gate-drain capacitance pulls feed down, and
* the 13 nA feed cannot restore it quickly; the first cut's feed fell to -0.57 V. XFC, a
* follower from vref, holds feed above about 0.1 V and carries nothing once feed sits at the
* cascode's V_SG (0.8 to 0.9 V). A capacitor on feed would do it too, but the 13 nA feed then
* takes microseconds to charge it, which holds back the sinks and the gate lines at wake-up.
XRF feed gate_line vdd vdd sky130_fd_pr__pfet_01v8 L=11 W=0.5 nf=1 ad=0.15 as=0.15 pd=1.58 ps=1.58 $ one trim DAC unit
XFC vdd vref feed vss sky130_fd_pr__nfet_01v8 L=1 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ off by 0.3 V or more in use
XRC diode vss feed feed sky130_fd_pr__pfet_01v8 L=0.5 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* sinks in the deep n-well
XSD diode diode vneg vneg sky130_fd_pr__nfet_01v8 L=4 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XSN vgn diode vneg vneg sky130_fd_pr__nfet_01v8 L=4 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ 5 I_r, so each pair device carries 1.25 I_r and the gates settle on the bias lines before clk_ok
XSP vgp diode vneg vneg sky130_fd_pr__nfet_01v8 L=4 W=10 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* p-well to deep n-well junction, well ring at vss
* The kit's junction model has a series resistance of 0.9 nOhm and, at the drawn well
* area of about 150 um^2, injects microamperes of numerical current into vneg in a
* transient. The diode is therefore kept at a token area and its 58 fF of junction
* capacitance (AC value at 0.8 V reverse) is carried as an estimated load.
XDW vneg vss sky130_fd_pr__model__parasitic__diode_pw2dn area=150e-12 perim=50e-6 $ the kit's scale reads these in um, so this is a token area
Cdw vneg vss 58f

* wire loads
Cwa fly_a vss 2f
Cwb fly_b vss 2f
Cwpa phase_a vss 2f
Cwpb phase_b vss 2f
Cwv vneg vss 3f
Cwd diode vss 1f
.ends qfg_bias
