* qfg ring frequency at a fixed bias

* supplies, 1.0 V ring rail and a negative rail for the gate-line sinks
Vdd vdd 0 {vdd}
Vring vring 0 1.0
Vneg vneg 0 -0.8

* The ring takes the DAC current of code 14 at typical, and each gate line is sunk
* by five DAC units (5 I_r), as in the gate-line bias block.
Iidac vdd idac 640n
Ivgn vgn vneg 66n
Ivgp vgp vneg 66n

* power-down released at 0.5 us, preset held for four cycles
Vpd pd 0 pwl(0 {vdd} 0.5u {vdd} 0.51u 0)
Vpreset preset 0 pwl(0 {vdd} 2.5u {vdd} 2.51u 0)

Xdut vdd 0 vring idac pd preset osc vgn vgp qfg_ring

* level shifter input gates as the load of osc
XLP oscb osc vring vring sky130_fd_pr__pfet_01v8_lvt L=0.35 W=0.84 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XLN oscb osc 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XLA 0 osc 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=1.5 nf=1 ad=0.44 as=0.44 pd=3.58 ps=3.58

.control
save v(osc) v(idac) v(vgn) v(vgp)
tran 2n 16u

* five whole periods once the gates have settled
meas tran start when v(osc)=0.5 rise=1 td=10u
meas tran stop when v(osc)=0.5 rise=6 td=10u
let f_ring_mhz = 5 / (stop - start) / 1e6
let bias_n = v(idac)[length(v(idac)) - 1]
let line_n = v(vgn)[length(v(vgn)) - 1]
let line_p = v(vgp)[length(v(vgp)) - 1]
echo "ring_bias: idac at $&bias_n V, vgn at $&line_n V, vgp at $&line_p V"
echo "f_ring_mhz = $&f_ring_mhz"
.endc
.end
