* ring rail loop phase margin

* supply and reference
VDD vdd 0 {vdd}
VREF reference 0 {vref} ac 1
RREF reference vref 100k

* pd and hold held low
XBPD 0 0 0 vdd vdd pd sky130_fd_sc_hd__buf_1
XBHOLD 0 0 0 vdd vdd hold sky130_fd_sc_hd__buf_1

* The loop closes inside the cell, so the AC source is placed in series with vref, which the OTA
* compares with the divider tap. The loop gain is the tap's response over the OTA's differential input.
XLIGHT vdd 0 vref pd hold ring_light rail_reg
ILIGHT ring_light 0 0.3u
CLIGHT ring_light 0 50f

XHEAVY vdd 0 vref pd hold ring_heavy rail_reg
IHEAVY ring_heavy 0 3u
CHEAVY ring_heavy 0 50f

.control
save v(vref) v(xlight.feedback) v(xheavy.feedback) v(ring_light) v(ring_heavy)
op
echo "rail_loop: ring_light $&v(ring_light) V, ring_heavy $&v(ring_heavy) V"

ac dec 40 10 100meg

* measure the light load
let light = v(xlight.feedback) / (v(vref) - v(xlight.feedback))
let light_phase = 180 + cph(light) * 180 / pi
meas ac light_unity when vdb(light) = 0
meas ac light_margin find light_phase at = light_unity
echo "pm_deg = $&light_margin"

* measure the heavy load
let heavy = v(xheavy.feedback) / (v(vref) - v(xheavy.feedback))
let heavy_phase = 180 + cph(heavy) * 180 / pi
meas ac heavy_unity when vdb(heavy) = 0
meas ac heavy_margin find heavy_phase at = heavy_unity
echo "pm_deg = $&heavy_margin"
.endc

.end
