* ring rail loop phase margin, with hold low and high, at the lightest and heaviest ring load

* supply and reference
VDD vdd 0 {vdd}
VREF reference 0 {vref} ac 1
RREF reference vref 100k

* pd held low; hold low for the running loop and high for the raised wake-up tail
XBPD 0 0 0 vdd vdd pd sky130_fd_sc_hd__buf_1
XBLOW 0 0 0 vdd vdd hold_low sky130_fd_sc_hd__buf_1
XBHIGH vdd 0 0 vdd vdd hold_high sky130_fd_sc_hd__buf_1

* The loop closes inside the cell, so the AC source is placed in series with vref, which the OTA
* compares with the divider tap. The loop gain is the tap's response over the OTA's differential input.
XLIGHT vdd 0 vref pd hold_low ring_light rail_reg
ILIGHT ring_light 0 0.3u
CLIGHT ring_light 0 50f

XHEAVY vdd 0 vref pd hold_low ring_heavy rail_reg
IHEAVY ring_heavy 0 3u
CHEAVY ring_heavy 0 50f

XLIGHTH vdd 0 vref pd hold_high ring_light_h rail_reg
ILIGHTH ring_light_h 0 0.3u
CLIGHTH ring_light_h 0 50f

XHEAVYH vdd 0 vref pd hold_high ring_heavy_h rail_reg
IHEAVYH ring_heavy_h 0 3u
CHEAVYH ring_heavy_h 0 50f

.control
save v(vref) v(xlight.feedback) v(xheavy.feedback) v(xlighth.feedback) v(xheavyh.feedback) v(ring_light) v(ring_heavy) v(ring_light_h) v(ring_heavy_h)
op
echo "rail_loop: hold low: ring_light $&v(ring_light) V, ring_heavy $&v(ring_heavy) V"
echo "rail_loop: hold high: ring_light $&v(ring_light_h) V, ring_heavy $&v(ring_heavy_h) V"

ac dec 40 10 100meg

* hold low, light load
let light = v(xlight.feedback) / (v(vref) - v(xlight.feedback))
let light_phase = 180 + cph(light) * 180 / pi
meas ac light_unity when vdb(light) = 0
meas ac light_margin find light_phase at = light_unity
echo "rail_loop: hold low, light load"
echo "pm_deg = $&light_margin"

* hold low, heavy load
let heavy = v(xheavy.feedback) / (v(vref) - v(xheavy.feedback))
let heavy_phase = 180 + cph(heavy) * 180 / pi
meas ac heavy_unity when vdb(heavy) = 0
meas ac heavy_margin find heavy_phase at = heavy_unity
echo "rail_loop: hold low, heavy load"
echo "pm_deg = $&heavy_margin"

* hold high, light load
let light_h = v(xlighth.feedback) / (v(vref) - v(xlighth.feedback))
let light_h_phase = 180 + cph(light_h) * 180 / pi
meas ac light_high_unity when vdb(light_h) = 0
meas ac light_high_margin find light_h_phase at = light_high_unity
echo "rail_loop: hold high, light load"
echo "pm_deg = $&light_high_margin"

* hold high, heavy load
let heavy_h = v(xheavyh.feedback) / (v(vref) - v(xheavyh.feedback))
let heavy_h_phase = 180 + cph(heavy_h) * 180 / pi
meas ac heavy_high_unity when vdb(heavy_h) = 0
meas ac heavy_high_margin find heavy_h_phase at = heavy_high_unity
echo "rail_loop: hold high, heavy load"
echo "pm_deg = $&heavy_high_margin"
.endc

.end
