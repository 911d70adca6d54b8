* vtoi loop phase margins

* supply and reference
VDD vdd 0 {vdd}
VREF reference 0 {vref} ac 0
RREF reference vref 100k

* pd low, trim at code 0 and code 31
XBPD 0 0 0 vdd vdd pd sky130_fd_sc_hd__buf_1
XBLO 0 0 0 vdd vdd trim_low sky130_fd_sc_hd__buf_1
XBHI vdd 0 0 vdd vdd trim_high sky130_fd_sc_hd__buf_1

* The gate-line loop is broken at the gate_line port with Tian's probe (a series voltage
* source and a shunt current source), which keeps the DC point and both port loadings.
XV0 vdd 0 vref pd drive0 ref_drain0 vtoi
VPROBE0 drive0 gate_line0 dc 0 ac 0
IPROBE0 0 gate_line0 dc 0 ac 0
XD0 vdd 0 gate_line0 ref_drain0 pd trim_low trim_low trim_low trim_low trim_low idac0 trim_dac
XNB0 idac0 idac0 0 0 sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

XV31 vdd 0 vref pd drive31 ref_drain31 vtoi
VPROBE31 drive31 gate_line31 dc 0 ac 0
IPROBE31 0 gate_line31 dc 0 ac 0
XD31 vdd 0 gate_line31 ref_drain31 pd trim_high trim_high trim_high trim_high trim_high idac31 trim_dac
XNB31 idac31 idac31 0 0 sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

.control
save v(vref) v(xv0.vset) v(xv31.vset) v(drive0) v(gate_line0) v(drive31) v(gate_line31) i(vprobe0) i(vprobe31) v(idac0) v(idac31) v(ref_drain0) v(ref_drain31)
op
echo "vtoi_loop: code 0 gate_line $&v(gate_line0) V, ref_drain $&v(ref_drain0) V, idac $&v(idac0) V"
echo "vtoi_loop: code 31 gate_line $&v(gate_line31) V, ref_drain $&v(ref_drain31) V, idac $&v(idac31) V"

* inject a voltage at the probes
alter @vprobe0[acmag] = 1
alter @vprobe31[acmag] = 1
ac dec 40 10 100meg
let tv0 = -v(drive0) / v(gate_line0)
let tv31 = -v(drive31) / v(gate_line31)

* inject a current at the probes
alter @vprobe0[acmag] = 0
alter @vprobe31[acmag] = 0
alter @iprobe0[acmag] = 1
alter @iprobe31[acmag] = 1
ac dec 40 10 100meg
let ti0 = -i(vprobe0) / (i(vprobe0) + 1)
let ti31 = -i(vprobe31) / (i(vprobe31) + 1)

* combine the two injections
let gate0 = (ac1.tv0 * ti0 - 1) / (ac1.tv0 + ti0 + 2)
let gate31 = (ac1.tv31 * ti31 - 1) / (ac1.tv31 + ti31 + 2)
let gate0_phase = 180 + cph(gate0) * 180 / pi
let gate31_phase = 180 + cph(gate31) * 180 / pi
meas ac gate0_unity when vdb(gate0) = 0
meas ac gate0_margin find gate0_phase at = gate0_unity
echo "pm_deg = $&gate0_margin"
meas ac gate31_unity when vdb(gate31) = 0
meas ac gate31_margin find gate31_phase at = gate31_unity
echo "pm_deg = $&gate31_margin"

* The set-point loop closes inside the cell, so its gain is taken from the response of
* vset to vref, the two inputs of the OTA.
alter @iprobe0[acmag] = 0
alter @iprobe31[acmag] = 0
alter @vref[acmag] = 1
ac dec 40 10 100meg
let set0 = v(xv0.vset) / (v(vref) - v(xv0.vset))
let set31 = v(xv31.vset) / (v(vref) - v(xv31.vset))
let set0_phase = 180 + cph(set0) * 180 / pi
let set31_phase = 180 + cph(set31) * 180 / pi
meas ac set0_unity when vdb(set0) = 0
meas ac set0_margin find set0_phase at = set0_unity
echo "pm_deg = $&set0_margin"
meas ac set31_unity when vdb(set31) = 0
meas ac set31_margin find set31_phase at = set31_unity
echo "pm_deg = $&set31_margin"
.endc

.end
