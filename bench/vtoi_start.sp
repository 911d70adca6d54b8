* vtoi start-up from zero

* The operating point at time zero has every source at 0 V, so the run starts from an
* all-zero state. Supply and reference ramp up together, and pd is released at 3 us.
VDD vdd 0 pwl(0 0 1u {vdd})
VREF reference 0 pwl(0 0 1u {vref})
RREF reference vref 100k
VPDIN pd_in 0 pwl(0 0 1u {vdd} 3u {vdd} 3.01u 0)
XBPD pd_in 0 0 vdd vdd pd sky130_fd_sc_hd__buf_1

* trim at code 0 and code 31
VLOIN trim_low_in 0 0
VHIIN trim_high_in 0 pwl(0 0 1u {vdd})
XBLO trim_low_in 0 0 vdd vdd trim_low sky130_fd_sc_hd__buf_1
XBHI trim_high_in 0 0 vdd vdd trim_high sky130_fd_sc_hd__buf_1

* V-to-I converter and DAC into the ring's bias diode, once for each code
XV0 vdd 0 vref pd gate_line0 ref_drain0 vtoi
XD0 vdd 0 gate_line0 ref_drain0 pd trim_low trim_low trim_low trim_low trim_low idac0 trim_dac
VM0 idac0 diode0 0
XNB0 diode0 diode0 0 0 sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

XV31 vdd 0 vref pd gate_line31 ref_drain31 vtoi
XD31 vdd 0 gate_line31 ref_drain31 pd trim_high trim_high trim_high trim_high trim_high idac31 trim_dac
VM31 idac31 diode31 0
XNB31 diode31 diode31 0 0 sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Trapezoidal integration leaves a slowly decaying charge error in the gate capacitance of the
* long pfets, which reads as a false drift of idac over microseconds, so Gear is used.
.option method=gear

.control
save v(pd) v(vdd) i(vm0) i(vm31) v(gate_line0) v(gate_line31) @m.xv0.xsu.msky130_fd_pr__nfet_01v8[id] @m.xv0.xsb.msky130_fd_pr__nfet_01v8[id] @m.xv0.xsf.msky130_fd_pr__nfet_01v8[id] @m.xv0.xkp1.msky130_fd_pr__pfet_01v8[id] @m.xv31.xsu.msky130_fd_pr__nfet_01v8[id] @m.xv31.xsb.msky130_fd_pr__nfet_01v8[id] @m.xv31.xsf.msky130_fd_pr__nfet_01v8[id] @m.xv31.xkp1.msky130_fd_pr__pfet_01v8[id]
tran 5n 16u
echo "vtoi_start: transient done"

* find pd release
meas tran supply find v(vdd) at = 2u
let half = supply / 2
meas tran t_release when v(pd) = half fall = 1

* settling of idac into 1% of its final value, code 0
meas tran final0 avg i(vm0) from = 15u to = 16u
let error0 = abs(i(vm0) / final0 - 1) - 0.01
meas tran t_in0 when error0 = 0 cross = last
let start0 = (t_in0 - t_release) * 1e6
echo "vtoi_start: code 0 idac $&final0 A"
echo "t_start_us = $&start0"

* code 31
meas tran final31 avg i(vm31) from = 15u to = 16u
let error31 = abs(i(vm31) / final31 - 1) - 0.01
meas tran t_in31 when error31 = 0 cross = last
let start31 = (t_in31 - t_release) * 1e6
echo "vtoi_start: code 31 idac $&final31 A"
echo "t_start_us = $&start31"

* current left in the start-up branch, over the last microsecond
let branch0 = abs(@m.xv0.xsu.msky130_fd_pr__nfet_01v8[id]) + abs(@m.xv0.xsb.msky130_fd_pr__nfet_01v8[id]) + abs(@m.xv0.xsf.msky130_fd_pr__nfet_01v8[id]) + abs(@m.xv0.xkp1.msky130_fd_pr__pfet_01v8[id])
let branch31 = abs(@m.xv31.xsu.msky130_fd_pr__nfet_01v8[id]) + abs(@m.xv31.xsb.msky130_fd_pr__nfet_01v8[id]) + abs(@m.xv31.xsf.msky130_fd_pr__nfet_01v8[id]) + abs(@m.xv31.xkp1.msky130_fd_pr__pfet_01v8[id])
meas tran left0 avg branch0 from = 15u to = 16u
meas tran left31 avg branch31 from = 15u to = 16u
let left0_na = left0 * 1e9
let left31_na = left31 * 1e9
echo "i_startup_na = $&left0_na"
echo "i_startup_na = $&left31_na"
.endc

.end
