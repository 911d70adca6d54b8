* qfg gate time constants

* supplies and ring rail
Vdd vdd 0 {vdd}
Vring vring 0 1.0
Vref ref 0 {vref}

* trim current from vref across a poly resistor, stepped up 20 percent at 11 us
XRset ref sense 0 sky130_fd_pr__res_high_po W=1.41 L=4100 $ 0.635 uA (code 14) at 27 C
Vsense sense 0 0
Bdac vdd idac I = i(Vsense) * (1 + 0.2 * min(max((time - 11u) / 10n, 0), 1))

* power-down released at 0.5 us, preset held for four cycles
Vpd pd 0 pwl(0 {vdd} 0.5u {vdd} 0.51u 0)
Vpreset preset 0 pwl(0 {vdd} 2.5u {vdd} 2.51u 0)

Xdut vdd 0 vring idac pd preset osc qfg_ring
Xshift vdd 0 vring osc pd clk_raw level_shifter
Cclk clk_raw 0 8f $ dlclkp_1 CLK pin and wire

.save v(osc) v(idac) v(xdut.vbp) i(Vsense)
+ v(xdut.x1.gn) v(xdut.x2.gn) v(xdut.x3.gn) v(xdut.x4.gn) v(xdut.x5.gn)
+ v(xdut.x1.gp) v(xdut.x2.gp) v(xdut.x3.gp) v(xdut.x4.gp) v(xdut.x5.gp)

.control
tran 1n 18u

* mark whole periods before and after the step
meas tran tpre1 when v(osc)=0.5 rise=1 td=8.5u
meas tran tpre2 when v(osc)=0.5 rise=5 td=8.5u
meas tran tpost1 when v(osc)=0.5 rise=1 td=11.3u
meas tran tpost2 when v(osc)=0.5 rise=2 td=11.3u
let period = tpost2 - tpost1
let spacing = floor(1.5u / period + 0.5)
let r1 = 1 + spacing
let r2 = 1 + 2 * spacing
let r1e = r1 + 1
let r2e = r2 + 1
meas tran w1 when v(osc)=0.5 rise=$&r1 td=11.3u
meas tran w1e when v(osc)=0.5 rise=$&r1e td=11.3u
meas tran w2 when v(osc)=0.5 rise=$&r2 td=11.3u
meas tran w2e when v(osc)=0.5 rise=$&r2e td=11.3u
let delta = spacing * period
meas tran isense avg i(Vsense) from=$&tpre1 to=$&tpre2
let idac_ua = isense * 1e6
echo idac_ua = $&idac_ua

* fit each gate's mean to an exponential
let tau_min = 1
let tau_max = 0
let offset_max = 0
let swing_min = 1
let swing_max = 0
foreach gate x1.gn x2.gn x3.gn x4.gn x5.gn
  let diff = v(xdut.$gate) - v(idac)
  meas tran offset avg diff from=$&tpre1 to=$&tpre2
  meas tran m0 avg diff from=$&tpost1 to=$&tpost2
  meas tran m1 avg diff from=$&w1 to=$&w1e
  meas tran m2 avg diff from=$&w2 to=$&w2e
  let tau = delta / ln((m0 - m1) / (m1 - m2))
  meas tran swing pp v(xdut.$gate) from=$&tpre1 to=$&tpre2
  echo gate $gate tau_us $&tau offset $&offset swing $&swing
  if swing < swing_min
    let swing_min = swing
  end
  if swing > swing_max
    let swing_max = swing
  end
  if tau < tau_min
    let tau_min = tau
  end
  if tau > tau_max
    let tau_max = tau
  end
  if abs(offset) > offset_max
    let offset_max = abs(offset)
  end
end

foreach gate x1.gp x2.gp x3.gp x4.gp x5.gp
  let diff = v(xdut.$gate) - v(xdut.vbp)
  meas tran offset avg diff from=$&tpre1 to=$&tpre2
  meas tran m0 avg diff from=$&tpost1 to=$&tpost2
  meas tran m1 avg diff from=$&w1 to=$&w1e
  meas tran m2 avg diff from=$&w2 to=$&w2e
  let tau = delta / ln((m0 - m1) / (m1 - m2))
  meas tran swing pp v(xdut.$gate) from=$&tpre1 to=$&tpre2
  echo gate $gate tau_us $&tau offset $&offset swing $&swing
  if swing < swing_min
    let swing_min = swing
  end
  if swing > swing_max
    let swing_max = swing
  end
  if tau < tau_min
    let tau_min = tau
  end
  if tau > tau_max
    let tau_max = tau
  end
  if abs(offset) > offset_max
    let offset_max = abs(offset)
  end
end

let tau_min_us = tau_min * 1e6
let tau_max_us = tau_max * 1e6
let gate_offset_mv = offset_max * 1e3
echo tau_min_us = $&tau_min_us
echo tau_max_us = $&tau_max_us
echo gate_offset_mv = $&gate_offset_mv
let gate_swing_min_mv = swing_min * 1e3
let gate_swing_max_mv = swing_max * 1e3
echo gate_swing_min_mv = $&gate_swing_min_mv
echo gate_swing_max_mv = $&gate_swing_max_mv
.endc
.end
