* trim dac unit step

* supply and bench bias
* The reference device is diode-connected and sunk by 0.48 uA, near the 0.5 uA that
* the V-to-I converter sets in it, so the gate line sits where it runs in the macro.
Vdd vdd 0 {vdd}
Iref gate_line 0 480n
Vpd pd 0 0

* code pins
Vt4 trim4 0 0
Vt3 trim3 0 0
Vt2 trim2 0 0
Vt1 trim1 0 0
Vt0 trim0 0 0

* output into the ring's bias diode
Xdut vdd 0 gate_line gate_line pd trim4 trim3 trim2 trim1 trim0 idac trim_dac
Vout idac diode 0
XNB diode diode 0 0 sky130_fd_pr__nfet_01v8 L=2 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

.control
save i(Vout) v(vdd) v(gate_line) v(diode)

* code 0 and code 31
op
let current0 = i(Vout)
let supply = v(vdd)
set logic_high = "$&supply"
alter Vt4 dc = $logic_high
alter Vt3 dc = $logic_high
alter Vt2 dc = $logic_high
alter Vt1 dc = $logic_high
alter Vt0 dc = $logic_high
op
let current31 = i(Vout)

* code 15
alter Vt4 dc = 0
op
let current15 = i(Vout)

* code 16
alter Vt4 dc = $logic_high
alter Vt3 dc = 0
alter Vt2 dc = 0
alter Vt1 dc = 0
alter Vt0 dc = 0
op
let current16 = i(Vout)
let gate = v(gate_line)

* report the step against the mean step
let lsb = 1e9 * (op2.current31 - op1.current0) / 31
let step = 1e9 * 100 * (op4.current16 - op3.current15) / lsb
let low = 1e9 * op1.current0
let high = 1e9 * op2.current31
echo "dac_step: idac $&low nA at code 0 and $&high nA at code 31, mean step $&lsb nA, gate line $&gate V"
echo "step_lsb_pct = $&step"
.endc
.end
