niptag_ringclock datasheet
==========================

niptag_ringclock is a 2.00 MHz clock macro for passive UHF RFID sensor tags on SKY130. It runs from the tag's rectified and limited supply, powers down fully between reader commands, and wakes into a counted, glitch-free clock. A five-stage current-starved ring runs from a regulated 1.0 V rail. Its current is set by a V-to-I converter from the tag's 0.6 V bandgap reference and a res_high_po resistor, and scaled by a 5-bit trim DAC. The ring rail is the same reference multiplied by a divider of the same unit resistor, so the reference voltage and the supply cancel from the frequency, which is set by resistance and capacitance alone.

Every starving gate of the ring is quasi-floating. It is coupled through a MIM capacitor from the node that drives its stage and rests at its bias line through a back-to-back pair of pfet_01v8 pseudo-resistors, so each starving device is boosted during its own edge and idles at low bias between edges. The gate's mean follows its bias line with a time constant of 0.5 to 5 us.

QFG bias
--------

A pfet_01v8 pair passes the few nanoamperes that set its resistance only with its gate well below the bias line, and at the slow corner that is below ground. The pairs' gates therefore share two gate lines, vgn for the nfet-side pairs and vgp for the pfet-side ones. Each gate line is the gate and drain of a replica of four pair units whose source is its bias line, so the pairs follow the replica over supply, temperature and process. A sink pulls five times I_r out of each replica into a negative rail, vneg, where I_r is one trim DAC unit taken from the V-to-I gate line through a cascode.

vneg is made inside the macro by a two-phase charge pump whose phases are driven from the ring tap on the ring rail. It sits near -0.87 V while the ring runs and never falls below -1.0 V. Every node below ground touches only pfet gates, p+ diffusion in n-wells at 0 V or above, and the p-well of a deep n-well that holds the sinks. The ratings that hold, and those that do not, are in Ratings below.

The pump starts with the ring, and the gate lines settle within a few microseconds. Until the sequencer releases hold at the 4th ring cycle, every QFG gate is held on its bias line by a preset switch. In power-down the pump stops and I_r is cut at vdd, and vneg leaks back toward ground within tens of microseconds. A wake-up may start with vneg still negative, and the macro then starts in the same way.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Level
     - Function
   * - vdd
     - supply
     - 1.3 to 1.9 V
     - rectified, limited tag supply
   * - vss
     - ground
     - 0 V
     -
   * - vref
     - input
     - 0.6 V
     - bandgap reference, gate load only
   * - pd
     - input
     - vdd logic
     - power-down, active high, asynchronous
   * - trim4 to trim0
     - input
     - vdd logic
     - static binary trim code, trim4 the most significant bit; a higher code gives a higher frequency
   * - clk_out
     - output
     - vdd logic
     - gated clock, low during pd and until clk_ok
   * - clk_ok
     - output
     - vdd logic
     - high from the 16th ring cycle after pd is released until pd is asserted again

Operation
---------

While pd is high every branch is open, the ring rail is discharged, the QFG gates are preset to their bias lines, clk_out and clk_ok are low and the sequencer is unpowered behind its header switch. pd must stay high while vdd ramps up.

When pd falls, the V-to-I converter and the rail regulator start, and the sequencer's reset is held for a few hundred nanoseconds while its rail settles. The sequencer then counts rising edges of the ring clock. At the 4th edge it releases the QFG presets, and at the 16th it raises clk_ok and enables the clock gate. The gate passes the enable only while the ring clock is low, so the first pulse on clk_out is a whole high phase.

Asserting pd while clk_out is high ends that pulse early. clk_ok falls straight from pd, ahead of the shortened clk_out edge, and stays low until the sequencer has counted 16 cycles after the next release, so logic that trusts only clk_ok never sees the short pulse as a clock. A pd pulse of any width from 20 ns up restarts the macro as from a full power-down, and clk_ok rises again about 11 us after pd falls at the slow corner. Time the assertion to a low phase of clk_out where the receiving logic needs whole pulses.

Power-down
----------

pd is asynchronous. clk_ok falls within 2 ns of pd's rise, ahead of any clk_out edge that pd causes (13 ns ahead or more in the benches). The analog blocks take pd through a 15 ns filter inside the macro, so a pd pulse shorter than about 10 ns may leave them running, while the sequencer still restarts its count; a pulse of 20 ns or more restarts the macro as from a full power-down.

The supply current falls over a few microseconds after pd, while the ring rail, the bias lines and the negative rail empty. At fast (ff, 1.9 V, 85 C, resistors and capacitors low), code 31, after a run, from the pd_current bench (schematic of the analog blocks with the drawn trim DAC and QFG ring extracted, sequencer as RTL):

.. list-table::
   :header-rows: 1

   * - Time after pd
     - Supply current
   * - 0 to 0.3 us
     - 7.35 uA
   * - 0.3 to 1 us
     - 407 nA
   * - 1 to 2 us
     - 78 nA
   * - 2 to 5 us
     - 27 nA
   * - 5 to 10 us
     - 16.3 nA (15.4 nA at code 0; 9.6 nA at tt and 10.3 nA at slow, each at 1.9 V and 85 C)

A tag that sleeps for more than about 5 us therefore averages close to the last figure, which is the one the pd_current row judges (at most 100 nA). The sequencer's own cells, behind their header switch, add about 10 nA by estimate; they run as RTL in these benches.

Ratings
-------

The stress bench runs the whole macro through a wake-up, a run, 6 us of pd, a second wake-up and pd for good, at every corner at -20 and 85 C, and reports the largest voltage between any two terminals of any device and the largest forward bias of any junction (design notes, device stress). At tt and slow no device sees more than 1.95 V, the 1.8 V devices' rating; at fast (1.9 V) the kit's isolation cells see up to 2.26 V for a few nanoseconds as pd is asserted, and 2.03 V when the sequencer's outputs switch, and the ring's floating gates against their preset switches 2.15 V at -20 C, so that rating does not hold at 1.9 V and pd edges. Junctions are forward-biased by up to 0.9 V for tens to hundreds of nanoseconds while the charge pump starts (its flying nodes against the clamps' n-wells), and by 0.35 to 0.65 V for a few microseconds at the QFG pseudo-resistors' wells while the gate lines settle; the 0.3 V limit of the project's stress row is not met. Both stay in the sign-off's open list.

Trim procedure
--------------

The macro is trimmed once, at 27 C and 1.6 V, and the code is stored by the tag. The frequency is close to proportional to 38 + code (the DAC's base of 34 units plus about four units of the ring's own offset), so one measurement predicts the code and one or two more confirm it.

1. Set the code to 14, release pd, wait for clk_ok, and measure the clk_out frequency f14 over 3 us, starting 0.3 us after clk_ok.
2. Take the code c nearest 2.00 MHz on the line f = f14 (38 + code) / 52, limited to 0 to 31, and measure at c unless c is 14.
3. Take the step of the line through the two measured codes farthest apart (f14 / 52 while only code 14 is measured). Where the frequency at c misses 2.00 MHz by more than half a step, move c to the code that this line puts at 2.00 MHz, at least one code towards 2.00 MHz, and measure there. Stop once a code misses by at most half a step, once the next code has already been measured, or at the end of the range.
4. Keep the measured code whose frequency is nearest 2.00 MHz.

The search usually takes two measurements and at most six, and the benches use exactly this search. The trim step is about 2.9% of the frequency at code 0 and 1.5% at code 31, so the best code lands within 1.5% of 2.00 MHz wherever the untrimmed frequency lies inside the DAC range.
