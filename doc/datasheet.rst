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

Electrical characteristics
--------------------------

Every figure below is the worst over the tt (tt, 1.6 V, 27 C), slow (ss, 1.3 V, -20 C, resistors and capacitors high) and fast (ff, 1.9 V, 85 C, resistors and capacitors low) corners, and over the supply and temperature points that its row names, from `signoff run signoff/ringclock.toml` in the CI run of commit b7d0050 (1527 s, 150.9 core-minutes). "Transistors" means the whole circuit on transistors with the trim DAC and the QFG ring simulated from their extracted layout and the other blocks from their schematic. Rows marked project are the project's own, beyond the specification. The four rows marked missed stand in signoff/pending with their recorded attempts, and the design notes give their account.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Conditions
     - Limit
     - Worst
     - Where
     - From
   * - Frequency error from 2.00 MHz after trim
     - 1.3 to 1.9 V, -20 to 85 C
     - at most 8%
     - 6.22%
     - slow, -20 C, 1.3 V
     - transistors, core extracted
   * - Trim reach: best code's error at 27 C, 1.6 V
     - 10 mismatch samples a corner
     - at most 1.5%
     - 1.12%
     - fast, sample 2
     - transistors, core extracted
   * - Untrimmed spread at code 14 (sigma over mean)
     - 27 C, 1.6 V, 10 samples
     - at most 2% (project)
     - 0.86%
     - slow
     - transistors, core extracted
   * - Running supply current
     - tt, 1.6 V, 27 C
     - at most 6 uA
     - 4.98 uA
     - tt
     - transistors, sequencer's cells included
   * - Power-down supply current, 5 to 10 us after pd
     - 1.9 V, 85 C
     - at most 100 nA
     - 16.3 nA
     - fast
     - transistors, sequencer's cells included
   * - Wake-up, pd release to clk_ok
     - -20 and 85 C
     - at most 20 us
     - 13.26 us
     - slow, -20 C
     - transistors
   * - First gated period's error from 2.00 MHz
     - -20 and 85 C
     - at most 8%
     - 6.33%
     - slow, -20 C
     - transistors
   * - Runt pulses on clk_out
     - -20 and 85 C
     - none
     - none
     - every corner
     - transistors
   * - Restart after a 40 ns pd pulse, to clk_ok
     - -20 and 85 C
     - at most 20 us (project)
     - 10.81 us
     - fast, -20 C
     - transistors
   * - clk_ok ahead of clk_out after pd
     - -20 and 85 C
     - at least 0 ns (project)
     - 13.2 ns
     - fast, -20 C
     - transistors
   * - Duty cycle into buf_1 and 50 fF
     -
     - 40 to 60%
     - 49.0 to 51.8%
     - fast, slow
     - transistors, core extracted
   * - Period error while vdd steps 0.3 V in 1 us
     - 1.3 to 1.9 V
     - at most 8% (project)
     - 12.43% (missed)
     - slow
     - transistors
   * - QFG gate time constant
     - 10 samples a corner
     - 0.5 to 5 us
     - 0.95 to 1.68 us
     - fast, slow
     - transistors, ring extracted
   * - V-to-I loop phase margin
     - both loads
     - at least 45 deg
     - 48.5 deg
     - fast
     - schematic
   * - Rail loop phase margin
     - both loads and hold states
     - at least 45 deg
     - 50.2 deg
     - tt
     - schematic
   * - V-to-I start-up to 1% at code 31
     - from all-zero
     - at most 5 us
     - 7.70 us (missed)
     - slow
     - schematic, DAC extracted
   * - Start-up branch current once biased
     -
     - at most 5 nA
     - 0.003 nA
     - fast
     - schematic
   * - Largest voltage on any device, two wake-ups and pds
     - -20 and 85 C
     - at most 1.95 V (project)
     - 2.26 V (missed)
     - fast, -20 C
     - transistors
   * - Largest junction forward bias, same run
     - -20 and 85 C
     - at most 0.3 V (project)
     - 0.89 V (missed)
     - slow, -20 C
     - transistors
   * - Model frequency against the circuit, code 16
     - code 16, both at a 10 ns maximum step
     - at most 2%
     - 1.05%
     - fast
     - model against transistors
   * - Sequencer bench failures
     -
     - none
     - none
     - tt
     - RTL, model and transistor clock gate
   * - Unknown sequencer outputs after reset
     -
     - none
     - none
     -
     - RTL in Icarus
   * - Sequencer routing and antenna violations
     -
     - none
     - none
     -
     - sky130hd flow
   * - Sequencer setup and hold slack, 5% derate
     - ss_n40C_1v28, ff_n40C_1v95
     - at least 0 ns
     - 98.09 ns, 0.20 ns
     - fast
     - sky130hd flow, Liberty
   * - Period jitter, rms (stretch)
     -
     - at most 0.3%
     - 0.215%
     - fast
     - estimate from .noise

Wake-up and power-down
----------------------

The wake-up from pd release to clk_ok takes the V-to-I converter's start-up, the ring's first edges and 16 ring cycles counted by the sequencer. In the same CI run it took 12.70 and 9.26 us at tt (-20 and 85 C), 13.26 and 10.66 us at slow, and 11.57 and 9.75 us at fast, against 20 us. The first gated period was within 6.33% of 2.00 MHz, and no runt came out of clk_out.

.. image:: wakeup_tt.png

The plot is written by `make plots` (ringclock/main.py, the main job of `make`) at tt, 1.6 V and 27 C on commit 29bddac, with the trim DAC and the QFG ring extracted and the other blocks on their schematic. It shows pd, clk_ok and clk_out from power-down to the running clock.

pd is asynchronous. clk_ok falls within 2 ns of pd's rise, ahead of any clk_out edge that pd causes (13 ns ahead or more in the benches). The analog blocks take pd through a 15 ns filter inside the macro, so a pd pulse shorter than about 10 ns may leave them running, while the sequencer still restarts its count; a pulse of 20 ns or more restarts the macro as from a full power-down.

The supply current falls over a few microseconds after pd, while the ring rail, the bias lines and the negative rail empty. At fast (ff, 1.9 V, 85 C, resistors and capacitors low), code 31, after a run, from the pd_current bench of the CI run of b7d0050 (the whole circuit on transistors with the trim DAC and the QFG ring extracted, the sequencer's routed cells behind their header):

.. list-table::
   :header-rows: 1

   * - Time after pd
     - Supply current
   * - 0 to 0.3 us
     - 5.14 uA
   * - 0.3 to 1 us
     - 403 nA
   * - 1 to 2 us
     - 78 nA
   * - 2 to 5 us
     - 27 nA
   * - 5 to 10 us
     - 16.3 nA (10.5 nA at tt and 9.6 nA at slow, each at 1.9 V and 85 C)

A tag that sleeps for more than about 5 us therefore averages close to the last figure, which is the one the pd_current row judges (at most 100 nA). The sequencer's header removes its cells' leakage, so they add nothing measurable to it.

Frequency against supply, temperature and code
----------------------------------------------

.. image:: frequency_supply_temperature.png

.. image:: frequency_code.png

Both plots are written by `make curves` (ringclock/curves.py) from whole-circuit transients on the transistor schematic with the trim DAC and the QFG ring extracted, here from its run on the working tree that became commit 89e9add, whose circuit is that of 29bddac, with ngspice's default solver in place of KLU (doc/curves.csv holds the points). At each corner the trim search runs at 27 C and 1.6 V, and the frequency is then read at the trimmed code at every supply and temperature, 0.3 to 3.3 us after clk_ok. After trim the frequency rises with temperature at tt and slow and falls above 27 C at fast, and a higher supply raises it by 1 to 2% over the 0.6 V range. Without trim the frequency at code 14 spans 1.58 MHz (slow) to 2.41 MHz (fast) over the trim bench's thirty samples, and each code adds about 1.8 to 1.9% of the frequency at code 16.

The model's frequency against temperature, fitted at each corner, is in the model's guide (doc/model.rst), with the transistor points on it.

Trim procedure
--------------

The macro is trimmed once, at 27 C and 1.6 V, and the code is stored by the tag. The frequency is close to proportional to 38 + code (the DAC's base of 34 units plus about four units of the ring's own offset), so one measurement predicts the code and one or two more confirm it.

1. Set the code to 14, release pd, wait for clk_ok, and measure the clk_out frequency f14 over 3 us, starting 0.3 us after clk_ok.
2. Take the code c nearest 2.00 MHz on the line f = f14 (38 + code) / 52, limited to 0 to 31, and measure at c unless c is 14.
3. Take the step of the line through the two measured codes farthest apart (f14 / 52 while only code 14 is measured). Where the frequency at c misses 2.00 MHz by more than half a step, move c to the code that this line puts at 2.00 MHz, at least one code towards 2.00 MHz, and measure there. Stop once a code misses by at most half a step, once the next code has already been measured, or at the end of the range.
4. Keep the measured code whose frequency is nearest 2.00 MHz.

The search usually takes two measurements and at most six, and the trim bench uses exactly this search. The other benches run the same search from the code on which the nominal macro lands at their process corner, which saves them a measurement. The trim step is about 2.9% of the frequency at code 0 and 1.5% at code 31, so the best code lands within 1.5% of 2.00 MHz wherever the untrimmed frequency lies inside the DAC range.

Sequencer
---------

The sequencer (rtl/ringclock_seq.sv) is eight flip-flops of sky130_fd_sc_hd: a 5-bit count, hold (set in reset), clk_ok, and clk_en, which is clocked on the falling edge. It sits on vseq behind the header switch and is reset by the clock gate's ramp for a few hundred nanoseconds after pd falls. `make flow` takes it through the stock OpenROAD flow for sky130_fd_sc_hd (flow/run.sh), with the clock at 400 ns, repair at the ss_n40C_1v28 and ff_n40C_1v95 Liberty corners and a 5% derate.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - Cells
     - 43 logic cells (8 flip-flops, 4 clkbuf_2 of the clock tree, 5 buf_4 port buffers), 365 um^2, in a 60 x 60 um block
   * - Setup slack, slow / fast
     - 98.73 / 98.09 ns (set by the 100 ns bound on the reset release; clocked paths keep about 193 ns)
   * - Hold slack, slow / fast
     - 2.31 / 0.20 ns
   * - Routing and antenna violations
     - 0 and 0

The reset release is not synchronised to the ring clock. It comes 0.3 to 1.7 us after pd falls, before the ring's first edge, so the flow bounds its recovery at 100 ns and does not time its removal. The Icarus reset test drives every input unknown, asserts rst_n from unknown while the clock wanders between known and unknown values, and finds no unknown output after reset.

The supply-current benches run the routed netlist on the cells' transistors, with one wiring capacitor a net from the flow's SPEF. The sequencer adds about 0.3 uA to the running current at 1.6 V and 27 C, and nothing measurable in power-down, since its header removes its supply.

Verilog-A model
---------------

model/ringclock.va (built by `make model` with OpenVAF) stands in for the ring, its bias and the level shifter in logic and system simulations. It integrates the ring's phase at a frequency computed from the supply, the temperature and the trim code with the design's equations, and drives clk_raw. The sequencer, the clock gate and clk_ok stay outside it. The model bench fits its parameters at each corner from block simulations and compares it with the whole circuit at code 16, where it agrees within 0.15% at tt, 0.63% at slow and 1.05% at fast (model_agreement, at most 2%), with the model fitted and the circuit simulated at ngspice's default 10 ns maximum step. That step reads the ring's frequency low, so these figures are not the model's error against a resolved circuit run. The model's guide (doc/model.rst) gives its ports, equations, parameters and fit.

The sequencer bench (bench/seq.sp) runs the model, the transistor clock gate and the sequencer's RTL through d_cosim, with a stimulus that releases pd, asserts it mid-count, releases it, asserts it again in a clk_out high phase and releases it once more. It checks after every release that hold falls in the 4th ring cycle, clk_ok in the 16th, clk_en in the low phase that follows, that the first gated pulse is whole and every pulse repeats clk_raw, and at every pd that clk_ok falls first and clk_out returns low with no new pulse. The same cases were run once on the whole macro on transistors at tt, slow and fast (`make seq-macro`), with no failure (design notes).

Period jitter
-------------

The period jitter is estimated from ngspice .noise, because ngspice has no periodic noise analysis and its devices make no noise in a transient: 0.203% rms at tt, 0.183% at slow and 0.215% at fast (the stretch row allows 0.3%). The noise of the ring's bias current (the V-to-I converter with its res_high_po resistor, the trim DAC and the bias stacks), averaged over one period, gives 0.18 to 0.20%, and the starved stages' own charge noise over each edge adds 0.03 to 0.09%. The poly resistors make about 1.5% of the bias current's noise power. The figures are from the jitter bench of the CI run of b7d0050. The estimate leaves out the QFG gates' own kT/C noise, which a hand estimate puts near 0.09% at tt, and would give about 0.22% with it.

Area
----

.. list-table::
   :header-rows: 1

   * - Block
     - Area
     - Source
   * - Trim DAC
     - 14,670 um^2
     - drawn, signoff's area_um2
   * - QFG ring
     - 11,139 um^2
     - drawn, signoff's area_um2
   * - Sequencer
     - 3,600 um^2 (365 um^2 of cells)
     - routed block of the flow

The V-to-I converter, the rail regulator, the QFG bias with its pump and deep n-well sinks, the level shifter and the clock gate are not drawn, so the macro's total area is not reported yet.

Ratings
-------

The stress bench runs the whole macro through a wake-up, a run, 6 us of pd, a second wake-up and pd for good, at every corner at -20 and 85 C, and reports the largest voltage between any two terminals of any device and the largest forward bias of any junction (design notes, device stress). At tt and slow no device sees more than 1.95 V, the 1.8 V devices' rating; at fast (1.9 V) the kit's isolation cells see up to 2.26 V for a few nanoseconds as pd is asserted, and 2.03 V when the sequencer's outputs switch, and the ring's floating gates against their preset switches 2.15 V at -20 C, so that rating does not hold at 1.9 V and pd edges. Junctions are forward-biased by up to 0.9 V for tens to hundreds of nanoseconds while the charge pump starts (its flying nodes against the clamps' n-wells), and by 0.35 to 0.65 V for a few microseconds at the QFG pseudo-resistors' wells while the gate lines settle; the 0.3 V limit of the project's stress row is not met. Both stay in the sign-off's open list.

Layout
------

.. image:: trim_dac_layout.png

.. image:: qfg_ring_layout.png

The layouts are drawn by layout/trim_dac.tcl and layout/qfg_ring.tcl (doc/layout.rst) and shown by `make layout-snapshots`.
