* qfg gate time constants

* supplies and ring rail
Vdd vdd 0 {vdd}
Vring vring 0 1.0
Vref ref 0 {vref}

* bias from a poly resistor on vref
* idac is the trim DAC output at code 14 (48 units) and steps up 20% at 20 us. The gate
* line is a copy of the DAC reference, so the qfg_bias feed carries one unit.
XRset ref sense 0 sky130_fd_pr__res_high_po W=1.41 L=4100 $ 0.635 uA at 27 C
Vsense sense 0 0
Bdac vdd idac I = i(Vsense) * (1 + 0.2 * min(max((time - 20u) / 10n, 0), 1))
XREF gate_line gate_line vdd vdd sky130_fd_pr__pfet_01v8 L=11 W=18 nf=36 ad=2.61 as=2.76 pd=19.44 ps=20.52
Bref gate_line 0 I = i(Vsense) * 36 / 48

* power-down released at 0.5 us, preset held until the bias has settled
Vpd pd 0 pwl(0 {vdd} 0.5u {vdd} 0.51u 0)
Vpreset preset 0 pwl(0 {vdd} 7u {vdd} 7.01u 0)

Xdut vdd 0 vring idac pd preset osc vgn vgp qfg_ring
Xbias vdd 0 ref vring pd osc gate_line vgn vgp qfg_bias
Xshift vdd 0 vring osc pd clk_raw level_shifter
Cclk clk_raw 0 8f $ the clock gate's input and wire

.save v(osc) v(clk_raw) v(vdd) v(idac) v(xdut.vbp) v(vgn) v(vgp) v(xbias.vneg)
+ v(xdut.x1.gn) v(xdut.x2.gn) v(xdut.x3.gn) v(xdut.x4.gn) v(xdut.x5.gn)
+ v(xdut.x1.gp) v(xdut.x2.gp) v(xdut.x3.gp) v(xdut.x4.gp) v(xdut.x5.gp)

.control
tran 2n 27u

* mark whole periods before and after the step
echo running: measuring the settled ring before the step
meas tran tpre1 when v(osc)=0.5 rise=1 td=17u
meas tran tpre2 when v(osc)=0.5 rise=5 td=17u
meas tran tpost1 when v(osc)=0.5 rise=1 td=20.3u
meas tran tpost2 when v(osc)=0.5 rise=2 td=20.3u
let period = tpost2 - tpost1
let spacing = floor(1.5u / period + 0.5)
let r1 = 1 + spacing
let r2 = 1 + 2 * spacing
let r1e = r1 + 1
let r2e = r2 + 1
meas tran w1 when v(osc)=0.5 rise=$&r1 td=20.3u
meas tran w1e when v(osc)=0.5 rise=$&r1e td=20.3u
meas tran w2 when v(osc)=0.5 rise=$&r2 td=20.3u
meas tran w2e when v(osc)=0.5 rise=$&r2e td=20.3u
let delta = spacing * period
let f_mhz = 4 / (tpre2 - tpre1) / 1e6
echo f_mhz = $&f_mhz

* clk_raw duty cycle
meas tran vdd_level avg v(vdd) from=$&tpre1 to=$&tpre2
let half = vdd_level / 2
meas tran clk_rise when v(clk_raw)=$&half rise=1 td=$&tpre1
meas tran clk_fall when v(clk_raw)=$&half fall=1 td=$&clk_rise
meas tran clk_next when v(clk_raw)=$&half rise=2 td=$&tpre1
let duty_pct = (clk_fall - clk_rise) / (clk_next - clk_rise) * 100
echo duty_pct = $&duty_pct

* negative rail and gate lines
meas tran vneg_mean avg v(xbias.vneg) from=$&tpre1 to=$&tpre2
meas tran vgn_mean avg v(vgn) from=$&tpre1 to=$&tpre2
meas tran vgp_mean avg v(vgp) from=$&tpre1 to=$&tpre2
meas tran ripple_n pp v(vgn) from=$&tpre1 to=$&tpre2
meas tran ripple_p pp v(vgp) from=$&tpre1 to=$&tpre2
meas tran vneg_pp pp v(xbias.vneg) from=$&tpre1 to=$&tpre2
meas tran vneg_min min v(xbias.vneg)
let gate_line_ripple_mv = max(ripple_n, ripple_p) * 1e3
let vneg_ripple_mv = vneg_pp * 1e3
echo vneg = $&vneg_mean
echo vneg_min = $&vneg_min
echo vgn = $&vgn_mean
echo vgp = $&vgp_mean
echo gate_line_ripple_mv = $&gate_line_ripple_mv
echo vneg_ripple_mv = $&vneg_ripple_mv

* name the gates by stage
* The probes are written out in full, because signoff maps them onto the extracted
* net names only where they appear literally in the deck.
let gn1 = v(xdut.x1.gn)
let gn2 = v(xdut.x2.gn)
let gn3 = v(xdut.x3.gn)
let gn4 = v(xdut.x4.gn)
let gn5 = v(xdut.x5.gn)
let gp1 = v(xdut.x1.gp)
let gp2 = v(xdut.x2.gp)
let gp3 = v(xdut.x3.gp)
let gp4 = v(xdut.x4.gp)
let gp5 = v(xdut.x5.gp)

* fit each gate's mean to an exponential
* Part of the line step reaches a gate at once, through the gate capacitance of its
* pair, so the size of the recovery alone says little; its shape decides. A gate whose
* mean has come within 5% of the line step of its final value by the first window has
* a time constant below that window and is given 0. One whose mean shrinks towards
* its final value from window to window gets the three-point fit. Any other has not
* begun to recover within the windows, a time constant of 5 us or more, and is given
* 100 us.
echo fitting: ten gates
let tau_min = 1
let tau_max = 0
let offset_max = 0
meas tran line_pre avg v(idac) from=$&tpre1 to=$&tpre2
meas tran line_post avg v(idac) from=$&w2 to=$&w2e
let step_n = abs(line_post - line_pre)
foreach gate gn1 gn2 gn3 gn4 gn5
  let diff = $gate - v(idac)
  meas tran offset avg diff from=$&tpre1 to=$&tpre2
  meas tran m0 avg diff from=$&tpost1 to=$&tpost2
  meas tran m1 avg diff from=$&w1 to=$&w1e
  meas tran m2 avg diff from=$&w2 to=$&w2e
  let d0 = m0 - m1
  let d1 = m1 - m2
  if abs(m0 - m2) < 0.05 * step_n
    let tau = 0
  else
    if d0 * d1 > 0 and abs(d0) > abs(d1)
      let tau = delta / ln(d0 / d1)
    else
      let tau = 100u
    end
  end
  let tau_us = tau * 1e6
  let offset_mv = offset * 1e3
  echo gate $gate tau_us $&tau_us offset_mv $&offset_mv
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

meas tran line_pre avg v(xdut.vbp) from=$&tpre1 to=$&tpre2
meas tran line_post avg v(xdut.vbp) from=$&w2 to=$&w2e
let step_p = abs(line_post - line_pre)
foreach gate gp1 gp2 gp3 gp4 gp5
  let diff = $gate - v(xdut.vbp)
  meas tran offset avg diff from=$&tpre1 to=$&tpre2
  meas tran m0 avg diff from=$&tpost1 to=$&tpost2
  meas tran m1 avg diff from=$&w1 to=$&w1e
  meas tran m2 avg diff from=$&w2 to=$&w2e
  let d0 = m0 - m1
  let d1 = m1 - m2
  if abs(m0 - m2) < 0.05 * step_p
    let tau = 0
  else
    if d0 * d1 > 0 and abs(d0) > abs(d1)
      let tau = delta / ln(d0 / d1)
    else
      let tau = 100u
    end
  end
  let tau_us = tau * 1e6
  let offset_mv = offset * 1e3
  echo gate $gate tau_us $&tau_us offset_mv $&offset_mv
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
.endc
.end
