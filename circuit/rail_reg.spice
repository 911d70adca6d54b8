* ring rail regulator
.subckt rail_reg vdd vss vref pd hold vring

* power-down inverter
XMPI pdb pd vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ logic only
XMNI pdb pd vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ logic only

* OTA input pair
XM1 mirror feedback tail vss sky130_fd_pr__nfet_01v8_lvt W=8 L=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ wide for low vgs, so the tail keeps 0.18 V at slow
XM2 pass_gate vref tail vss sky130_fd_pr__nfet_01v8_lvt W=8 L=2 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ matched to XM1

* OTA mirror load
XM3 mirror mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt W=1 L=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ lvt keeps XM1 saturated at 1.3 V
XM4 pass_gate mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt W=1 L=4 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long for output resistance

* tail resistor, 2 R_u
* The tail current is (vref - vgs) / 2 R_u, about 0.22 uA at typical, so the OTA needs no bias input.
* It sets how fast the pass gate follows a supply step, so it is not smaller.
XRT1 tail tail1 vss sky130_fd_pr__res_high_po W=0.35 L=401 $ R_u, 400 kOhm
XRT2 tail1 tail_switch vss sky130_fd_pr__res_high_po W=0.35 L=401
* The tail switch turns on over about 20 ns: turned on at once, the input pair's channels formed
* from their drains and lifted pass_gate and mirror up to 0.1 V above vdd (the stress bench).
XMT tail_switch pdb_slow vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pd switch, drop under 1 mV
XRTS pdb pdb_slow vss sky130_fd_pr__res_high_po W=0.35 L=401 $ R_u
XCTS pdb_slow vss sky130_fd_pr__cap_mim_m3_1 W=5 L=5

* raised tail while hold is high
* hold puts R_u / 2 across the lower tail unit, so the tail carries 1.5 times its current and the
* OTA slews the Miller capacitor 1.5 times as fast. Shorting the unit (twice the current) left the
* loop 44.3 degrees at typical and the heaviest load (design review, R24).
* The capacitor on tail1 makes the tail current fall over about 0.3 us when hold falls. A step lets the mirror lag and kicks vring by 13 mV.
XMH tail1 hold boost vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ minimum, little charge into the tail
XRH boost tail_switch vss sky130_fd_pr__res_high_po W=0.35 L=201 $ R_u / 2
XCS tail1 vss sky130_fd_pr__cap_mim_m3_1 W=22 L=22 $ 1 pF with 270 kOhm

* pass device and its pd switch
XMS pass_source pd vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 30 mV at 3 uA, slow
XMP vring pass_gate pass_source vdd sky130_fd_pr__pfet_01v8_lvt W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ gate sits 0.3 V above vss at slow, 3 uA
XMG pass_gate pdb vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ holds the pass gate off in pd
XMR vring pd vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=8 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ empties the rail in pd over about 0.5 us, not 4 us through the divider (R23); faster, it dragged the ring's floating gates and osc below ground

* Miller compensation
* The Miller capacitor ties the pass gate to vring, so in a supply step the pass device sees the
* whole step until the OTA moves its gate. A small capacitor and a larger tail keep that short.
XRZ pass_gate zero vss sky130_fd_pr__res_high_po W=0.35 L=802 $ 2 R_u, zero near the output pole
XCC zero vring sky130_fd_pr__cap_mim_m3_1 W=11 L=11 $ 0.24 pF

* divider, 5 R_u tapped at 3/5
XRD1 vring divider1 vss sky130_fd_pr__res_high_po W=0.35 L=401 $ R_u, as in the V-to-I converter
XRD2 divider1 feedback vss sky130_fd_pr__res_high_po W=0.35 L=401
XRD3 feedback divider3 vss sky130_fd_pr__res_high_po W=0.35 L=401
XRD4 divider3 divider4 vss sky130_fd_pr__res_high_po W=0.35 L=401
XRD5 divider4 vss vss sky130_fd_pr__res_high_po W=0.35 L=401

* divider capacitors
* XCFT across the upper 2 R_u and XCFB under the tap keep the divider at 3/5 well past crossover,
* which adds phase lead. XCFB goes to vdd rather than vss, so a supply ramp drives the tap
* by about C_FB dV/dt 1.2 R_u, the offset the OTA needs to move the pass gate and Miller capacitor
* with vdd, and the rail no longer has to sag or rise to provide it.
XCFT feedback vring sky130_fd_pr__cap_mim_m3_1 W=13 L=13 $ 0.33 pF, 1.5 C_FB
XCFB feedback vdd sky130_fd_pr__cap_mim_m3_1 W=10 L=10 $ 0.2 pF

* rail capacitor
XCR vring vss sky130_fd_pr__cap_mim_m3_1 W=32 L=32 $ 2 pF

* wire loads
CW1 pass_gate vss 5f
CW2 mirror vss 3f
XCMI mirror vdd sky130_fd_pr__cap_mim_m3_1 W=4 L=4 $ about 35 fF: the input pair's channel charge, drawn from mirror as the rail comes up, lifted it 0.1 V above vdd
CW3 feedback vss 3f
CW4 tail vss 3f
CW5 pass_source vss 3f
CW6 pdb vss 2f
.ends rail_reg
