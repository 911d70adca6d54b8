* rail and gate line through supply steps

* Steps of 0.3 V in 1 us between 6 us plateaus, up and down across 1.3 to 1.9 V. The run
* starts and ends at the trim supply of 1.6 V, and every period after the first step is
* judged against the settled period at 1.6 V from 12 to 16 us, because the code is not
* trimmed here.
VDD vdd 0 pwl(0 1.6 16u 1.6 17u 1.9 23u 1.9 24u 1.6 30u 1.6 31u 1.3 37u 1.3 38u 1.6 44u 1.6)
VREF reference 0 {vref}
RREF reference vref 100k

* pd released at 0.5 us, hold lowered at 2 us
VPDIN pd_in 0 pwl(0 1.6 0.5u 1.6 0.51u 0)
VHOLDIN hold_in 0 pwl(0 1.6 2u 1.6 2.01u 0)
XBPD pd_in 0 0 vdd vdd pd sky130_fd_sc_hd__buf_1
XBHOLD hold_in 0 0 vdd vdd hold sky130_fd_sc_hd__buf_1

* bias and DAC at code 13, rail, ring with its gate-line bias, and level shifter
Xvtoi vdd 0 vref pd gate_line ref_drain vtoi
Xdac vdd 0 gate_line ref_drain pd 0 vdd vdd 0 vdd idac trim_dac
Xrail vdd 0 vref pd hold vring rail_reg
Xring vdd 0 vring idac pd hold osc vgn vgp qfg_ring
Xqbias vdd 0 vref vring pd osc gate_line vgn vgp qfg_bias
Xshift vdd 0 vring osc pd clk_raw level_shifter

* wire loads between blocks, as in the macro
Cw_gate_line gate_line 0 20f
Cw_idac idac 0 10f
Cw_vring vring 0 15f
Cw_osc osc 0 5f
Cw_clk_raw clk_raw 0 8f

.option method=gear

.control
save v(vdd) v(vring) v(clk_raw)
tran 2n 44u
echo "rail_step: transient done"
let crossing = v(clk_raw) - v(vdd) / 2

* rising edges of clk_raw
* A failed meas keeps its old value, so the scan stops when the edge time repeats.
let edges = vector(200) * 0
let count = 0
let previous = 0
let k = 1
while k < 200
  meas tran edge when crossing = 0 rise = $&k
  if edge <= previous
    break
  end
  let edges[count] = edge
  let count = count + 1
  let previous = edge
  let k = k + 1
end
echo "rail_step: $&count rising edges"

* settled period and vring at 1.6 V before the first step
let sum = 0
let number = 0
let j = 0
while j < count - 1
  if edges[j] >= 12u
    if edges[j + 1] <= 16u
      let sum = sum + edges[j + 1] - edges[j]
      let number = number + 1
    end
  end
  let j = j + 1
end
let settled = sum / number

* settled period at 1.6 V after the last step, to show drift
let sum = 0
let final_number = 0
let j = 0
while j < count - 1
  if edges[j] >= 41u
    if edges[j + 1] <= 44u
      let sum = sum + edges[j + 1] - edges[j]
      let final_number = final_number + 1
    end
  end
  let j = j + 1
end
let drift = (sum / final_number / settled - 1) * 100
meas tran vring_settled avg v(vring) from = 12u to = 16u
echo "rail_step: settled period $&settled s over $&number periods, vring $&vring_settled V"
echo "rail_step: period after the last step $&drift % from the settled period"

* worst period error in each step window and over the whole run
let windows = vector(5)
let windows[0] = 16u
let windows[1] = 23u
let windows[2] = 30u
let windows[3] = 37u
let windows[4] = 44u
let worst = 0
let w = 0
while w < 4
  let low = 0
  let high = 0
  let j = 0
  while j < count - 1
    if edges[j] >= windows[w]
      if edges[j + 1] <= windows[w + 1]
        let error = ((edges[j + 1] - edges[j]) / settled - 1) * 100
        if error < low
          let low = error
        end
        if error > high
          let high = error
        end
      end
    end
    let j = j + 1
  end
  let start = windows[w]
  let stop = windows[w + 1]
  meas tran ring_low min v(vring) from = $&start to = $&stop
  meas tran ring_high max v(vring) from = $&start to = $&stop
  let dip = (ring_low / vring_settled - 1) * 100
  let rise = (ring_high / vring_settled - 1) * 100
  echo "rail_step: step $&w periods $&low to $&high %, vring $&dip to $&rise %"
  if abs(low) > worst
    let worst = abs(low)
  end
  if high > worst
    let worst = high
  end
  let w = w + 1
end
meas tran ring_min min v(vring) from = 16u to = 44u
meas tran ring_max max v(vring) from = 16u to = 44u
let excursion = max(abs(ring_min / vring_settled - 1), abs(ring_max / vring_settled - 1)) * 100
echo "step_period_error_pct = $&worst"
echo "step_vring_excursion_pct = $&excursion"
.endc

.end
