Design notes
============

These notes keep the headroom of every stacked branch at the worst corner for headroom (ss, -20 C, 1.3 V, resistors high) and each design failure met on the way, with its cause and fix. Voltages come from schematic operating points of the block on its own. A threshold is the kit model's value at that bias, which can differ from the long-channel figures (pfet_01v8 1.14 V, pfet_01v8_lvt 0.75 V at this corner).

Headroom
--------

V-to-I converter and trim DAC (code 0)
   ======================  ==================================================  ==========================================
   Branch                  Stack (V)                                           Threshold at this corner
   ======================  ==================================================  ==========================================
   Reference column        pfet V_SD 0.435, follower V_DS 0.266 (V_GS 0.512),  pfet_01v8 V_SG 1.05 at unit density,
                           R_set 0.599                                         nfet_01v8_lvt about 0.42
   Follower gate           1.112 against an OTA ceiling near 1.20              margin 0.09 V
   DAC output              unit V_SD 0.265, cascode V_SD 0.384 (V_SG 0.787),   pfet_01v8 1.05, pfet_01v8_lvt 0.49
                           idac node 0.651
   Set-point OTA           tail 0.157, pair V_DS 0.43, mirror V_SG 0.656,      nfet_01v8_lvt 0.42, pfet_01v8_lvt 0.49
                           output pfet V_SD 0.185
   Bias copy               copy V_DS 0.138, lvt diode V_SG 0.56                pfet_01v8_lvt 0.49
   Gate-line follower      V_GS 0.617, sink V_DS 0.248                         nfet_01v8 0.61
   ======================  ==================================================  ==========================================

Rail regulator (2.4 uA ring load)
   ======================  ==================================================  ==========================================
   Branch                  Stack (V)                                           Threshold at this corner
   ======================  ==================================================  ==========================================
   Pass path               pd switch 0.005, pass V_SD 0.30 (V_SG 0.77,         pfet_01v8 0.94, pfet_01v8_lvt 0.63
                           V_DSAT 0.14), vring 1.00
   OTA mirror side         mirror diode 0.65, input 0.48, tail 0.18 (5 R_u),   pfet_01v8_lvt 0.59, nfet_01v8_lvt 0.55
                           pd switch 0.0001
   OTA output side         mirror 0.77, input 0.35 (V_DSAT 0.03), tail 0.18    as above
   OTA input               vref 0.60 = V_GS 0.42 (41 nA, weak inversion)       nfet_01v8_lvt 0.55
                           plus tail 0.18
   Divider                 5 R_u, 1.00                                         none
   ======================  ==================================================  ==========================================

QFG ring and level shifter (idac 0.571 uA, first cut)
   The bias-line and stage rows were taken on the first cut's ring, whose starve devices and bias diodes were smaller. The replica and sink rows of the present QFG bias are in the QFG bias table below.

   ======================  ==================================================  ==========================================
   Branch                  Stack (V)                                           Margin
   ======================  ==================================================  ==========================================
   nfet bias line          DAC output, nfet_01v8 diode V_GS 0.656 (Vt 0.62)    the DAC keeps 0.64 V
   pfet bias copy          lvt diode V_SG 0.684 (Vt 0.61), mirror V_DS 0.316   0.25 V
                           (V_DSAT 0.065), footer 0.0005
   Ring stage              lvt starve V_SG 0.684 (V_DSAT 0.082), lvt and nfet  0.86 V left for the switches
                           switches, nfet starve V_GS 0.656 (V_DSAT 0.064),
                           footer
   Level-shifter latch     pfet_01v8 V_SG 1.3 (Vt 1.14) against nfet input     the input wins
                           V_GS 1.0
   ======================  ==================================================  ==========================================

Clock gate
   ======================  ==================================================  ==========================================
   Branch                  Stack (V)                                           Margin
   ======================  ==================================================  ==========================================
   Sequencer header        pfet_01v8 V_SG 1.3 with V_SD of a few tens of mV    V_SG above Vt 1.14 at every edge peak
   Reset ramp              long pfet_01v8 (L = 20) from vdd into 200 fF        releases 1.55 us after pd at slow,
                                                                               0.27 us at fast
   ======================  ==================================================  ==========================================

QFG bias
   The table was taken at ss, -20 C, 1.3 V, settled, code 14, with the sinks at 2 I_r and 4 um wide. The sinks have since grown to 5 I_r and 10 um, which keeps their V_GS. vneg sits about 0.05 V lower than in the table while the ring runs (qfg_tau prints -0.84 to -0.87 V), and the vgp sink keeps about 0.19 V at slow.

      ======================  ==================================================  ==========================================
      Branch                  Stack (V)                                           Margin
      ======================  ==================================================  ==========================================
      I_r feed                pd switch 0.001, feed unit V_SD 0.436 (V_SG 1.04),  feed unit in saturation, cascode V_SG 0.86
                              cascode V_SD 1.23, sink diode V_GS 0.518 to vneg
                              -0.883
      vgn sink                V_DS 0.535 (V_GS 0.518, weak inversion)             V_DSAT near 0.1, 0.43 V left
      vgp sink                V_DS 0.286 (vgp -0.597)                             0.19 V left
      vgn replica             V_SG 0.946 from idac 0.598                          gate line 0.53 V above vneg
      vgp replica             V_SG 0.943 from vbp 0.346                           gate line 0.29 V above vneg
      Pump                    phases 0 to 1.04, flying nodes -0.96 to +0.12,      droop 0.08 V below the unloaded level
                              vneg -0.883 (lowest -0.899)
      ======================  ==================================================  ==========================================

Device stress through wake-up and power-down
--------------------------------------------

The stress bench runs the whole macro, its trim search first, from an operating point in power-down through a wake-up, about a microsecond of running after clk_ok, pd for 6 us, a second wake-up, and pd for good, and saves every node that a device of the macro touches (the sequencer runs as RTL through d_cosim, so its own cells are not judged). It prints the largest voltage between any two terminals of any device, a deep n-well's ring included, and the largest forward bias of any junction, each with the device, terminals and time, over the whole run and over each phase. The table below is from `signoff sim signoff/ringclock.toml stress --samples 0` on the design as committed with this note (samples 0, every corner at -20 and 85 C, the same decks as CI's). Each cell gives the largest figure and the device that sets it; a wake-up cell covers both wake-ups, a power-down cell the time before the first release and both power-downs. The limits are 1.95 V and 0.3 V.

   ===========  ======================  ======================  ======================  ================  ======================  ======================
   Corner       Wake-up (V)             Running (V)             Power-down (V)          Wake-up fwd (V)   Running fwd (V)         Power-down fwd (V)    
   ===========  ======================  ======================  ======================  ================  ======================  ======================
   tt, -20 C    1.927 xring.x56         1.777 xgate.xiso_en.x0  1.947 xring.x19         0.869 xqbias.xkb  0.130 xqbias.xoa        0.437 xring.x137      
   tt, 85 C     1.722 xgate.xiso_ok.x2  1.722 xgate.xiso_en.x2  1.907 xgate.xiso_en.x3  0.780 xqbias.xkb  0.122 xgate.xiso_en.x0  0.308 xgate.xiso_ok.x3
   slow, -20 C  1.662 xring.x111        1.526 xgate.xiso_en.x0  1.688 xring.x56         0.894 xqbias.xka  0.122 xqbias.xkb        0.533 xvtoi.xp1c      
   slow, 85 C   1.497 xgate.xiso_ok.x0  1.497 xgate.xiso_en.x0  1.571 xgate.xiso_en.x3  0.744 xqbias.xka  0.100 xqbias.xkb        0.302 xring.x32       
   fast, -20 C  2.154 xring.x111        2.026 xgate.xiso_en.x2  2.258 xgate.xiso_en.x3  0.861 xqbias.xkb  0.165 xqbias.xoa        0.379 xring.x105      
   fast, 85 C   2.019 xgate.xiso_ok.x2  2.019 xgate.xiso_en.x2  2.219 xgate.xiso_en.x3  0.681 xqbias.xkb  0.132 xqbias.xoa        0.323 xgate.xiso_ok.x3
   ===========  ======================  ======================  ======================  ================  ======================  ======================

   In the extracted ring, x19, x56 and x111 are preset switches (gate on hold, drain on a pfet-side floating gate) and x105 and x137 ring-stage nfets; xp1c is the OTA's pair1 clamp, whose n-well sits on vddon, which sinks behind the header in pd.

The first cut's converter (R20) and QFG feed (R21) no longer appear. What is left is of five kinds:

- the pump's flying nodes at its first edges, which forward-bias the clamps' p+ drains by 0.68 to 0.89 V, and the output switches' drains to the p-well while vneg is still near ground (R22, open; see below);
- the pseudo-resistors' p+ diffusions against their wells on the shared source, by 0.35 to 0.65 V while the gate lines settle after the pump starts (see below), which the running-phase junction column does not show only because the gate lines settle before clk_ok;
- at pd entry, the node between the two nfets of the kit's isolation cells (lpflow_inputiso0p_1), which the sleep input turns off before the sequencer's output falls, so the falling input takes the node 0.2 to 0.36 V below ground, with 2.22 to 2.26 V across the upper nfet at fast; the same cell gave 1.92 V at tt in the first cut. While the clock runs, the same cells' outputs overshoot by 0.12 V at fast when the sequencer's outputs switch (2.02 V);
- at pd entry and at the second release, the ring's pfet-side floating gates, which the rail's fall drags 0.15 to 0.25 V below ground against the preset switches' gates on hold (2.15 V at fast and -20 C), and the ring's nodes, whose nfet junctions reach 0.38 to 0.44 V forward;
- in power-down at slow and -20 C, the OTA's pair1 clamp XP1C, whose n-well on vddon sinks below its drain behind the header (0.53 V forward).

Both figures therefore stay in signoff/pending (design failures below). In every phase but these, every device stays within 1.95 V and every junction within 0.3 V at every corner and temperature.

Sequencer, model and jitter
---------------------------

The sequencer bench's cases were run once on the whole macro on transistors with `make seq-macro` (ringclock/seq_macro.py) on the working tree of commit 89e9add: the trim search at 27 C and 1.6 V, then the bench's own stimulus and sequencer library driving the macro, whose sequencer instance is wired out to that library, at the corner's supply and temperature. The checks are those of the sequencer bench (ringclock/seq_check.py), and none failed.

.. list-table::
   :header-rows: 1

   * - Corner
     - Code
     - Releases (us)
     - pd asserted (us)
     - hold, clk_ok, clk_en
     - clk_out pulses
     - CPU (s)
   * - tt, 1.6 V, 27 C
     - 16
     - 0.95, 9.05, 23.05
     - 7.05 (mid-count), 21.05 (high phase)
     - 4th cycle, 16th, 16th's low phase
     - 0, 4, 45
     - 281
   * - slow, 1.3 V, -20 C
     - 27
     - 0.95, 11.45, 26.85
     - 9.46 (mid-count), 24.86 (high phase)
     - 4th cycle, 16th, 16th's low phase
     - 0, 4, 32
     - 326
   * - fast, 1.9 V, 85 C
     - 5
     - 0.95, 8.25, 21.55
     - 6.25 (mid-count), 19.55 (high phase)
     - 4th cycle, 16th, 16th's low phase
     - 0, 4, 47
     - 323

With the routed sequencer on transistors the running current at tt rises by about 0.3 uA, near the 0.4 uA that the review estimated (R13), and the power-down current does not change within a few picoamperes, because the header cuts the sequencer's supply. The transistor sequencer makes each whole-circuit transient about four to five times slower (its 43 cells double the macro's transistor count, and each time step costs three to five times more), so only the runs that judge the supply current take it, and pd_current runs code 31 alone.

The sequencer's reset release is not synchronised to the ring clock. The reset ramp releases rst_n 0.3 to 1.7 us after pd falls, before the ring's first edge, so the flow bounds its recovery at 100 ns and does not time its removal. A ring edge on the release could put the count off by one; none of the benches' runs showed it, and function_corners counts exactly 16 cycles at every corner.

The model bench judges the model at code 16, where only bit 4 is on, after fitting the DAC at codes 0 and 15. Bit 4's weight is therefore a design value in the model that only the judged figure tests. The planted fault that gives bit 4 nine finger pairs instead of eight, in schematic and layout alike, reads 3.71% at tt against 2% (`signoff sim signoff/ringclock.toml model --corner tt` on a patched copy).

The jitter estimate holds two copies of ring stage 1 at the levels that its own transient of the running ring gives at each edge (input, both starving gates, with the presets closed onto those levels) and takes the noise current of the charging path (the switch and its starving fingers) into the output, held at the trip point, from .noise. Each edge's timing variance is that charge noise integrated over the edge time C dV / I, with C and I read from the transient, plus kT/C over the slew, and a period has ten independent edges. The bias current's noise over one period is added in power. An earlier estimate divided the noise voltage of a ring broken open, which rested in its switches' dead zone at 54 nA, by an assumed slew, and gave 12 to 448 ps an edge; the present one gives 34 to 176 ps. The QFG gates' own kT/C noise is not in the bench; a hand estimate from the held operating point (gm over I of 22 and 11.5 /V, gate nodes near 250 and 210 fF) puts it near 0.09% at tt.

Design failures
---------------

DAC unit current four times too large
   A single wide pfet_01v8 carries about four times less current per micrometre than a 0.5 um finger, because of the kit's narrow-width binning, so each unit added about 57 nA instead of 13 nA. The reference and the base are now built from 0.5 x 11 um fingers.

DAC units in triode
   A narrow lvt output cascode needed 0.93 V of V_SG and left the units 0.05 V. A 2 x 2 um cascode now leaves them about 0.3 V.

V-to-I supply dependence from the OTA
   The OTA offset moved 12 mV over the supply range because its two input devices saw unequal drain voltages. A diode-connected cascode on the output side equalises them (the offset term is now 0.12%). That cascode can sit dead with the follower gate low, so the start-up branch now lifts the follower gate too.

V-to-I supply dependence from the reference drop
   The follower's body effect moved the reference pfet's drop from 0.30 to 0.19 V, near its knee. A wider follower reduced the effect to 0.33% each way over 1.3 to 1.9 V.

Gate-line loop unstable
   With the source follower alone the gate-line loop had a margin of -7 degrees. A feed-forward MIM capacitor from the reference drain to the gate line makes the reference pfet act as a diode at high frequency.

Slow V-to-I start-up (four attempts)
   The first cut settled idac at code 31 within 1% in 6.72 us at typical, 5.95 us at slow and 4.62 us at fast (code 0: 4.05, 4.22 and 3.23 us). A second attempt, with the reference drain clamped to vdd in power-down, a latching release detector and a raised OTA bias during the kick, reached 4.72 us at typical and 3.10 us at fast but 8.29 us at slow, and its detector gave a second DC state. Waveforms of the first cut show four mechanisms. The reference drain sits at 0 V in power-down, so XCM starts charged to -vdd and the kick drags the drain and with it vset below ground. The bias copy then sees a large V_GS, the bias line jumps to about 1 V and the gate-line sink pulls the line to 0.1 V. The reference then carries 20 times its current, its drain is bootstrapped above vdd through XCM and the follower lifts the gate line to 1.2 V, where only the sink can bring it back. XSF also lifts fgate past its final value, so vset overshoots to 0.82 V and the 48 nA OTA slews it back at 0.1 V/us. The third attempt replaces the drain-triggered kick by the timer window with the diode landing described above, holds the drain at vdd in power-down, doubles the gate-line sink (280 nA, with a follower twice as wide so its V_GS and the reference headroom stay put) and enlarges XCM to 2.2 pF. With the schematic trim_dac and XCM of 34 x 34 um it settled within 4.60 us everywhere. The extracted trim_dac moved typical, code 31, to 5.11 us, and XCM of 33 x 33 um brought every corner back under 5 us, by 4 ns at typical and code 31. In the whole circuit, though, the ring raced during the window (see below), so the third attempt was not taken and the converter is back at the first cut, which settles idac at code 31 in 8.27 us at typical with the drawn DAC. vtoi_startup stays in signoff/pending after three recorded attempts. The fourth attempt is the start-up that R20 asked for (V-to-I converter outside the rails, below): ref_drain held at vdd in pd, a kick limited to a few microamperes that ends when the gate line reaches its working level, and XCM held at the follower's V_GS while it pulls. It settles idac at code 31 within 1% in 6.26 us at tt, 7.70 us at slow and 5.11 us at fast (vtoi_start, code 0: 5.98, 5.20 and 4.23 us), against 8.66, 7.98 and 6.12 us for the first cut, so vtoi_startup is still missed and stays in signoff/pending.

Slow OTA bias at pd release
   The bias line of the OTA tail and the gate-line sink is charged only by the 25 nA bias copy, so it comes up about 1.3 us after pd release at typical. Until then the set-point OTA has no tail and the gate line has no sink.

Set-point OTA wind-up at slow
   When the reference drain dips, the follower goes into triode and the OTA drives the follower gate past its final value, then slews back at its 48 nA tail into about 0.45 pF. At ss and 1.3 V the start-up branch lifts the follower gate only to about 0.66 V, so the OTA slews the rest at about 50 mV/us. This keeps the slow corner above 5 us in every variant tried so far.

False current drift under trapezoidal integration
   After a gate step the terminal current of an L = 11 um pfet drifted with a time constant of about 3 us while its channel current stayed constant. The drift is an artefact of trapezoidal integration and disappears with Gear, so the V-to-I start-up bench sets method=gear. A whole-circuit transient at code 13 gave 1.9801 MHz with trapezoidal integration and 1.9830 MHz with Gear, so the frequency benches keep the default.

Rail offset while hold was high
   The first wake-up boost was a long nfet from hold to the OTA tail, which raised the tail about ten times. At fast and light load the rail sat 15 to 25 mV high while hold was high, because the mirror output left saturation with the pass gate only 0.2 V below vdd. The boost now shorts four of the five tail resistor units (about four times the current), and the pass device is L = 1 so that its gate sits lower.

Rail kick when hold fell
   Dropping the tail current in one step let the mirror lag the input pair, so the pass gate jumped 30 mV and the rail dipped 13 mV. A 1 pF MIM capacitor on the shorted tail tap makes the tail current fall over about 0.3 us.

Slow rail wake-up at slow
   The resistor tail sets its current from vref - V_GS, which was only 0.13 V at ss and -20 C, so the Miller capacitor slewed at 0.5 V/us and the rail took 3.4 to 4.5 us to settle. A wider input pair raised the tail node to 0.18 V, and the tail was split into five units of which hold shorts four. The worst case is now 2.6 us.

Thin rail margin with a small nulling resistor
   With a nulling resistor of 100 kOhm the margin at fast and 0.3 uA was 54 degrees. One R_u (400 kOhm) moves the zero near the output pole and gives 60 to 90 degrees at every corner and load.

pfet_01v8 pseudo-resistors couldn't be biased from ground
   A tau near 1.2 us needs about 2 nA of forward current in each pseudo-resistor. At slow and -20 C a pfet_01v8 pair needs V_SG of 0.82 V (W/L 5/1) or 0.73 V (20/0.5) for 2 nA, while the nfet bias line sits at 0.66 V and the pfet bias line at 0.20 to 0.32 V, so the replica gate must go below ground. The first cut used lvt and nfet pairs instead. The gate lines are now pulled below ground by deep n-well sinks into vneg, which a charge pump on the ring makes, so the pairs are pfet_01v8 as the specification asks.

Untrimmed spread too wide
   With MIM-only node capacitance (6 x 6 um plates) the untrimmed frequency spread from slow to fast was 1.86, beyond the DAC range. Most of the node load is now thin-oxide gate capacitance (one nfet_01v8 and one lvt pfet of 2 x 2 um) plus a 3.3 x 3.3 um plate, because the oxide moves against the resistor at the corners. The spread of the ring on its own fell to 1.44.

clk_raw duty cycle at 54%
   The ring nodes rose more slowly than they fell (88 ns against 49 ns) and the tap inverter's threshold sat above mid-rail. A weak long lvt pfet against a wide nfet in the tap inverter brought the duty cycle to 48.6 to 50.6%.

Level shifter drew 0.46 uA
   The latch pfets at L = 0.15 fought the inputs on every edge. At L = 0.6 the level shifter draws 0.10 uA at typical with the duty cycle unchanged.

Power-down leakage of the pd inverters
   At fast the level shifter leaked 4.6 nA and the ring 3.4 nA, mostly through the minimum pfets of their pd inverters. L = 1 on those pfets and L = 0.5 on the footers brought them to 1.15 and 0.12 nA.

pfet-side replica gate stuck at the rail
   With an nfet_01v8 replica (source at the pfet bias line, with body effect) the replica gate pinned at 0.975 V, just under vring. An nfet_01v8_lvt replica of 1/0.5 um fixed it.

Sequencer reset released too early
   The first reset ramp (L = 6 pfet into 50 fF) released the sequencer's reset 40 ns after pd fell at typical. A pfet of L = 20 into 200 fF holds it 0.27 us at fast, 0.50 us at typical and 1.55 us at slow, on the block alone. In the whole circuit at ss, -20 C, 1.3 V with the resistors high, rst_n rises 1.74 us after pd falls.

Sequencer model missed its reset
   The d_cosim model of the sequencer never saw a reset while rst_n sat low from time zero, because its flip-flops only react to an edge, and hold stayed low through the whole run. The cosimulation wrapper now takes a 3 ns power-up pulse that gives the model its reset edge, and hold leaves the model as its complement, because a bridge shows an output only after it changes.

Clock gate latch flipped by the solver
   The first whole-circuit runs showed runts and missing pulses on clk_out: a 7 ns pulse 240 ns after clk_ok at typical and -20 C, and at fast, 1.9 V and 27 C pulses that came before clk_en rose or went missing. The dlclkp_1 alone passed a clean clock at the same corner. ngspice's default charge tolerance of 10 fC lets the timestep control ignore the femtofarad internal nodes of the standard cells, and with chgtol=1e-16 every clk_raw edge reached clk_out, so every whole-circuit transient ran at that tolerance, at about twice the default's cost.

   The cause was then traced on the gate's internal nodes. clk_en reached the GATE pin 2.2 ns after clk_raw rose at typical, well outside the latch's hold window, so the enable's timing was not the cause. The latch flipped with no input moving, in both directions, in a single step of about 0.7 ns that followed longer steps, at times when clk_raw was steady. Such a step follows a Newton iteration that failed at the longer step, and ngspice starts the shorter step from that failed iterate, in which the latch can sit in its other stable state. The flip moves about 3 fC, below the default tolerance, so the step is accepted. A larger iteration limit (itl4=100), a shunt of 1 TOhm on every node, and the cell's extracted layout with its junction and wire capacitance each still left runts at fast, 1.9 V and 27 C. chgtol of 3e-15 left one and 5e-15 none, so the margin is thin, and 1e-16 is kept wherever clk_out is judged.

   The sequencer now sets clk_en on the falling edge of clk_raw, while the latch is transparent, so the latch never holds a value that differs from its input. Each trim transient reads only clk_raw, which the flip can't reach, and runs at the default tolerance in about half the time.

clk_ok fell after clk_out when pd was asserted
   clk_ok fell only once pd had discharged the reset ramp and the isolation cell had switched, while pd reached clk_out through the level shifter's output gate in fewer stages. A pd edge in a clk_out high phase cut clk_out about 4 ns before clk_ok fell. clk_ok is now driven by an and2b_1 from pd and the isolated sequencer output, so it falls straight from pd, 0.6 to 0.7 ns ahead of clk_out at typical, and the isolation then holds it low until the sequencer counts again.

Long bias diodes spread the corners
   Bias diodes of one 10 x 10 um device (L = 10) against L = 2 starve devices moved the mirror ratio with the corner, and the untrimmed spread from ss to ff at 27 C grew from 1.44 to 1.62. Each diode and copy is now a stack of L = 2 segments, which brought the spread back to 1.37.

Node duty cycle off 50%
   With the larger starve devices the ring nodes sat high 52.4% of the period and clk_raw fell to 43.6% at slow. The pfet starve devices are now 9.6 um wide instead of 11.2, and the tap inverter pfet is L = 0.7, which gives 46 to 50% over the corners and crossings.

Pump phases overlapped
   With phase_b taken from phase_a through an inverter, both phases stood high for a few nanoseconds at every edge, and the output switches passed charge from the high flying node back into vneg, which stayed near -0.1 V. Long output switches (L = 4) did not help, because their gate capacitance between the two flying nodes cut the swing to 0.62 V. The phases are now a NOR pair that never overlaps high, with weak long clamps and L = 1 output switches.

Well diode model injected current
   The kit's p-well to deep n-well diode has a series resistance of 0.9 nOhm, and at the drawn area of about 150 um^2 it put microamperes of numerical current into vneg in a transient (Gear and trapezoidal alike), which held vneg at ground. The diode stays in the schematic at a token area and its 58 fF of junction capacitance is carried as an estimated load. Its leakage at 0.9 V reverse is far below the sink currents.

Gate lines slewed for tens of microseconds
   With the sinks at I_r / 4 each gate line (about 0.15 pF) moved at about 20 mV/us and had not settled by the bench's step. A feed boost while hold was high was tried. It poured its current into vneg before the ring started, so vneg went to +0.7 V and the gate lines followed, and it was removed. The sinks then carried 2 I_r, and the gate lines settled within about 3 us of the pump. They now carry 4 I_r with twice the width (see the temperature drift below).

Trim code step spoiled the fit
   A step from code 14 to 22 through the real DAC dipped idac by 11 mV and overshot by 20 mV before it settled in about 2 us, and the three-point fit gave negative or 24 us time constants. The bench steps a resistor-referenced current instead.

Tail boost removed too fast (third start-up attempt, not taken)
   Dropping the set-point OTA's tail from 2 uA to 48 nA at the end of the window leaves its L = 8 mirror carrying the old current for about 0.1 us, which charges fgate up by 0.15 V and sends vset 20% high. A resistor-capacitor decay on the boost, a slower end of the window and a shorter mirror were tried and were worse, so the margin at code 31 still carries this bump.

Zero-current state of the converter (third start-up attempt, not taken)
   The set-point OTA's cascodes take their gate from fgate, so with fgate at 0 V the OTA, the bias copy and the gate-line sink are all off. With its kick removed, the first cut stayed there through a 20 us supply ramp with pd low (idac 1.6 pA at typical). XSZ now holds fgate at about vref - 0.35 V. With the window removed, the same ramp brings idac only to 46 nA of its 455 nA after 40 us at typical and leaves it near zero at slow and -20 C, so the wake-up still relies on the window, which runs whenever pd falls.

Power-down current through the header (third start-up attempt, not taken)
   The bias and OTA pfets have their n-wells on vddon, so in power-down vddon floats to about vdd - 0.7 V through their drain junctions. With XSZ and the timer resistor fed from vddon, 5 uA flowed into the fgate and timer clamps at fast. Both now hang from the pd inverter output.

Gate line behind vdd in supply steps
   The follower's body effect made the gate line lag vdd by 14 to 22 mV during a 0.3 V/us step, which moved the periods by -12% to +19% with an ideal rail. A follower in its own p-well tied to its source removed most of the lag but lowered the phase margin by 5 degrees and stretched the start-up to 6 to 8 us, so it was not taken. A 15 x 15 um capacitor (XCF) from vset to vdd draws the charge that the loop would otherwise take through the reference pfet, and brings the same case to about 5%. XCF needs the vset clamp XCLS in power-down, or the supply ramp lifts vset to 1.2 V and slows the start-up. Both came in with the third start-up attempt and stayed in the first-cut converter when that attempt was returned. With them the first supply step at tt, on the ring with the pfet_01v8 pairs, moved the ring period by -5.2% to +6.0% instead of -8.8% to +13.3%, and idac moved by 4 mV instead of 10 mV. vtoi_stability keeps 48.7 degrees at fast, and vtoi_startup moved from 8.27 to 8.64 us at typical, code 31.

Rail regulator supply rejection
   With a Miller capacitor the rail moved by -12% and +9% in the steps. A capacitor from the pass gate to vdd lowered the phase margin without helping, a larger rail capacitor does not change the rejection below crossover, and cascode compensation needs far more current in the cascode than the 50 nA OTA has. The larger tail and smaller Miller capacitor halve the excursion. A 2 R_u tail halves it again at slow but leaves 40 degrees at fast and heavy load.

Ring rail sagged in supply steps
   With the Miller capacitor alone, a 0.3 V step of vdd in 1 us moved the ring rail from about 0.99 V to 0.918 V at slow (ss, -20 C, code 29) and the ring period to 632 ns (+26%). The pass device's V_SG moved by only 8 mV, but at 3 uA in weak inversion that is a quarter of its current. The OTA can move the pass gate with vdd only by driving C_C dV/dt (60 to 75 nA) into the Miller capacitor, and at slow its 75 nA per side needs about 45 mV at the tap for that, which the rail had to provide by sagging. The fix makes the divider supply that offset. XCFB (0.2 pF) from the tap to vdd injects C_FB dV/dt into the tap's 1.2 R_u, and XCFT (0.33 pF, 1.5 C_FB) across the upper 2 R_u keeps the divider at 3/5 well past crossover, which adds phase lead. The lead paid for a 2 R_u tail (0.22 uA at typical) and a 0.24 pF Miller capacitor. In a standalone regulator with a 3 uA load the rail now stays within -1.7% and +1.3% through the steps at every corner (it was -8.5% and +6.4% at slow), and the phase margin rose at every corner.

Capacitor from the pass gate to vdd
   A capacitor from the pass gate to vdd made the steps worse (0.2 to 1 pF gave -8.9% to -12.6% at slow, against -8.5% without it). During a steady ramp the gate already follows vdd, so the capacitor carries no current and can't relieve the OTA. It only loads the gate node, which lowers the second pole and leaves the loop ringing after each ramp.

Capacitor on the OTA mirror
   A capacitor from the OTA mirror node to vss turns the mirror's own supply tracking into a pull on the pass gate of C dV/dt. From 0.1 to 0.24 pF it cut the slow corner's excursion from -8.5% to -4.9%, but the lower mirror pole cost 6 to 16 degrees, so the fast corner fell to 34 to 43 degrees at light load, and the pull-down is limited to the mirror's 75 nA.

Divider feed-forward without the upper capacitor
   XCFB alone (0.2 pF) brought the slow step to -3.4% and +1.3%, but the tap's pole lowered the phase margin to 31 degrees at fast and light load. A larger XCFB with XCFT did worse (0.45 pF gave -5.1% and +4.9%), because the tap then holds its offset for R (C_FB + C_FT), about 0.5 us, after the ramp ends and the rail overshoots.

Supply steps with the divider feed-forward
   The whole circuit from power-down with vdd stepping by 0.3 V in 1 us every 4 us (codes 29, 17 and 7) gave the following.

   =======  ==================  ==================  ====================  ====================
   Corner   Rail before (V)     Rail after (V)      Ring period before    Ring period after
   =======  ==================  ==================  ====================  ====================
   slow     0.910 to 1.070      0.975 to 1.016      480 to 632 ns         495 to 563 ns
   tt       not rerun           0.977 to 1.019      about -5% to +6%      471 to 527 ns
   fast     0.938 to 1.061      0.961 to 1.031      482 to 527 ns         487 to 523 ns
   =======  ==================  ==================  ====================  ====================

   The rail's range includes about 20 mV of ripple from the ring's own switching at fast, which is there without any step. At slow the ring still moves to 563 ns after an up-step and 495 ns after a down-step, so the 8% row is missed there (12.6% from 500 ns), but the rail is no longer the cause. The V-to-I gate line (idac) drops by 5 to 6 mV after each up-step and rises by the same after each down-step, and the slow corner's steady period is already 531 ns at 1.3 V against 512 ns at 1.6 and 1.9 V.

   The supply-step bench with the trimmed code (28 at slow, with or without the change) gives 12.7% at slow (21.1% before), 5.6% at tt and 3.7% at fast, with no runt and no drop of clk_ok. The rail loop's phase margin rose at every corner, because XCFT adds more lead than the faster OTA costs.

   =======  ===================  ===================
   Corner   Light load (deg)     Heavy load (deg)
   =======  ===================  ===================
   slow     76.2 (was 63.7)      77.4 (was 79.1)
   tt       69.6 (was 56.0)      67.2 (was 63.8)
   fast     64.2 (was 50.0)      65.1 (was 56.8)
   =======  ===================  ===================

   The 2 R_u tail adds about 0.08 uA at tt (run current 4.53 uA against 4.46 uA). hold still leaves one R_u in the tail, so the wake-up current of the OTA is unchanged, and the wake time stays at 8.2 to 12.5 us over the corners and temperatures. The new capacitors add about 0.6 pF of MIM area (XCFT, XCFB and the larger XCC).

Ring raced during the start-up window
   The diode landing holds the reference at its own current plus the kick current, 3 to 9 times its final value, until the window closes. The block bench does not see this, but the whole circuit does: at typical, 85 C and code 24 the first 17 clk_raw periods were 81 to 450 ns instead of about 570 ns, so the sequencer counted its 16 cycles by 5.46 us (11.99 us with the first-cut converter in the same run), and the first gated period was 15.3% off at 85 C and 7.6% at -20 C against the 8% limit. A weaker kick keeps the landing near the final current but stretches the start-up to 6 to 8 us. The landing needs to stop near the final current while the pull-down stays strong, for example by switching the kick off with a small replica of the reference fingers compared against a copy of the set current. Until then the converter meets its block rows but not the wake-up rows of the macro. The 108 ns clk_out pulse counted as a runt in the same bench appears with the first-cut converter too. The whole-circuit runs at fast then showed the same race, clk_ok 2.7 us after release at 27 C and 1.9 V and a frequency 34% off at clk_ok, so the converter was returned to the first cut. A fix must end the kick on a replica of the reference reaching the set current.

Frequency drift over temperature after the pfet_01v8 pairs
   With the pfet_01v8 pseudo-resistors and the sizes that brought the mismatch down, the ring fed with a fixed 640 nA on an ideal 1.0 V rail (bench/ring_bias.sp, tt) moved from 27 C by +8.4% at -20 C and -12.3% at 85 C, against -1.3% at 85 C for the first cut's ring. With the resistor's own -3% at 85 C, the whole macro lands about 15% low at 85 C and about 9% high at -20 C, so freq_error and first_period miss, and the supply-step row misses at fast. The first cut's sizes with the new pairs gave -8.0% at 85 C, and the same ring with its presets held closed (no boost) gave -9.3% against -3.1% for the first cut, so both the boost and the plain starved stage lost their balance.

   A search on the ring alone, with an estimated wiring load, the real qfg_bias and a resistor-referenced feed, traced the plain stage's drift to its switch devices. The nfet_01v8 1/0.15 and pfet_01v8_lvt 2/0.35 switches need only about 0.93 V of V_GS together at tt, so both conduct over part of the input swing, and the overlap widens as the thresholds fall when hot. A pfet_01v8 switch (L = 0.15, W = 3) with an nfet switch of L = 0.5 leaves a dead zone instead, so the plain stage speeds up when hot, and larger rail capacitors (XCRN 9 x 9 um, XCRP 7.5 x 7.5 um) cut the boost gain to about 1.6, which falls less with temperature. With starve devices of 8.4/2 (nfet) and 14.4/2 (lvt pfet), XCN 2.45 x 2.45 um and the gate-line sinks at 4 I_r, that search gave a drift from 27 C of -0.7% and -0.6% at tt, -3.3% and +0.6% at ss, and +0.3% and -3.7% at ff (at -20 and 85 C), with tau of 1.0 to 1.6 us and a duty near 50%. It widens the untrimmed spread from ss to ff to about 1.62, which puts ff near code 2 with mismatch, and slows the gates' recovery after the presets open. These sizes are now the design, drawn and extracted, with XCN at 2 x 2 um and the gate devices at 1.8/2 um (see the landing codes below). With the core extracted (`signoff sim` of the freq and wakeup benches at every corner), freq_error is at most 6.8% (slow, -20 C, 1.3 V; tt 3.6%, fast 2.3%), the first gated period is within 6.8%, and no runt appears at any wake-up point.

Gate time constant fit misread a partly coupled step (qfg_tau)
   With the larger rail capacitors, one slow sample gave tau_max_us = 100 although every gate recovered. Part of the line step reaches a gate at once through the gate capacitance of its pseudo-resistor pair, so at slow sample 10 two pfet-side gates had only 2.9 mV left to recover of a 10 mV step, and the bench's rule (a recovery under 30% of the step means 5 us or more) gave them 100 us. Their three window means fell as an exponential of 1.33 us. The bench now fits any gate whose mean shrinks from window to window, gives 100 us only to a gate that does not recover within the windows, and gives 0 to one that has settled within 5% of the step by the first window. All ten slow samples then lie at 1.11 to 1.82 us. The planted pair on the wrong gate line is still caught, now for the reason it should be: at fast the pair barely conducts and 8 of 10 samples give 100 us (qfg_tau_max), and at slow it conducts hard and every sample gives 0 (qfg_tau_min).

Whole-circuit transients too slow for the CI budget
   CI took 2664 s and 329 core-minutes, against 30 minutes and the 180 core-minutes that a 2-core machine needs to finish in 120 minutes. Two causes were found. Every whole-circuit bench ran its own trim search at 27 C and 1.6 V, three or four transients of 16 us each, at every supply and temperature point, although the search depends only on the corner, so 34 searches ran where 3 give the same result. And Magic writes the trim DAC's 101 unit fingers and its dummies as 211 devices, which made every transient about 50% slower than with the DAC's schematic (72.6 s against 48.3 s of CPU for one 16 us transient). For a time the benches kept each transient's waveform under a hash of its deck and copied it where another bench ran the same deck. That cache is gone (see below), because a row must stand on its own bench's runs. The trim DAC is simulated from its extraction with the parallel fingers merged into one instance each with m and mult set to their count (layout/merge_fingers.py, run by make extract). Every capacitor stays, shorted dummies go, and the kit's mismatch scales with mult. One 16 us transient then takes 44.5 s, and the frequency at code 30 agrees within 0.03% with the unmerged extraction (2.36507 against 2.36452 MHz at tt).

Landing codes against the DAC range after the temperature fix
   With the new stage sizes and XCN at 2 x 2 um, the ten trim samples at slow had an untrimmed mean of 1.568 MHz at code 14 with a sigma of 1.70%, and the frequency rose by about 1.88% of f(14) a code. A die at -3 sigma (1.488 MHz) would have needed code 32.3, so it could not be trimmed within 1.5%, while fast at +3 sigma still had 4 codes to spare. Magic's generator draws no MIM plate under 2 x 2 um, so the gate-capacitance devices XGN and XGP were narrowed from 2 to 1.8 um, which raised the ring by 3.1% at slow, 3.8% at tt and 4.6% at fast. On the whole circuit the trim search now lands on code 15 at tt, 26 at slow and 5 at fast. With the samples' sigma at -3 sigma at slow and +3 sigma at fast, the line f = a (N0 + code) puts the codes needed at about 30 and 2, inside the range at both ends. untrimmed_spread gives 1.37 to 1.56% and trim_reach at most 1.15% over the thirty samples (signoff sim of trim at every corner, extracted core).

Supply steps at slow (open, three attempts)
   Every clk_out period stays within 5.5% at tt and 5.2% at fast while vdd steps, but the slow corner (ss, -20 C, from 1.3 V) still reaches 12.2% (12.7% before the 5 I_r sinks), in the CI run of 7a7035b. The first attempt was XCF in the converter (21.1% at slow before the rail was mended), and the second the divider feed-forward in the regulator, which holds the rail within 2.5%. Two runs at code 28 split what is left. With the converter replaced by an ideal gate line (vdd minus a fixed 1.0475 V) the periods span 499 to 534 ns, with an ideal rail they span 492 to 542 ns, and with both ideal they stay within 514 to 534 ns, so the converter and the rail each cost about half of the excursion. Both act through the QFG gates, which follow idac with their own 2 us time constant, so the period peaks about 1 us after each ramp. The steady period at 1.3 V and -20 C is already 520 ns, because the follower's body effect moves the reference pfet's V_SD from 0.43 V at 1.3 V to 0.31 V at 1.9 V and gives the converter a line regulation of about 3%.

   The third attempt removed the body effect with the follower XMS in its own p-well tied to its source. With the present XCF the periods then swung from 452 to 611 ns, and with XCF at 8 x 8 um they stayed within 503 to 536 ns at code 28, but the gate-line loop fell to 43.7 degrees at fast and code 31, and at tt it started into a relaxation cycle (idac bursts of 14 uA every 4 us). A 34 x 34 um XCM restored 51.6 degrees at fast and a clean start-up (11.6 us at tt instead of 8.6 us). In the supply-step bench, though, the lower follower drop raised the reference pfet's V_SD at every corner, so the trim search landed seven codes lower at slow (code 21), the cold period at 1.3 V rose to 562 ns, and the row gave 16.0% at slow, 14.5% at tt and 12.5% at fast. It was not taken. A fix now needs a converter whose reference drop does not move with vdd at the same temperature drift, for example a cascoded reference with its own level shift, which is a redesign of the converter and of the landing codes. supply_step_period stays in signoff/pending with its best figure.

Frequency still settling at clk_ok
   At ff, 85 C, 1.9 V with the resistors and capacitors high, the frequency at clk_ok lay 1.38% above its value 50 us later, against 1%. It was not a slow drift. The frequency settled within about 6 us of clk_ok, and from clk_ok on only the ten QFG gates moved (1 to 2 mV each), while vneg, the gate lines, idac, vring and the V-to-I gate line stayed within 0.6 mV. hold falls about 5 us before clk_ok, while idac is still 15 mV high and vbp 27 mV low from the V-to-I start-up, and the released gates follow those lines only through their pseudo-resistors, whose time constant is longest at this condition (1.8 to 2.3 us). The gate-line sinks now carry 5 I_r (XSN and XSP 10 um wide), which brings qfg_tau to 0.87 to 1.55 us and the drift to 0.76% at this condition and 0.27% at tt. The extra unit is drawn from idac, so the trim search lands one code higher at slow and at this condition.

Slow restart after a short pd pulse
   A 40 ns pd pulse at ss, -20 C and 1.3 V emptied fgate, vset and the bias lines, but pulled ref_drain only to 0.24 V, and XCM dragged the gate line down to 0.05 V with it. Once pd fell the reference lifted its drain within 0.1 us, before the kick had risen, so the converter stayed in its zero-current state (fgate 0.06 V and idac 0.44 V 30 us later) and the ring made a single edge, 15.6 us after pd fell, in the 35 us that were simulated. The kick now also waits for biased, a node that pd clears and a copy of the bias mirror (XKS) lifts, so it fires after a pulse of any width and ends only once both the reference and the bias mirror carry current. The reset ramp's clear device was widened as well, because with the old one a 16 ns pulse let clk_ok rise again for about 1 ns before the isolation held it low. After pulses of 20 ns to 1 us clk_ok now rises 10.7 to 10.8 us after pd falls at slow and 9.8 to 10.4 us at typical, and the wake-up from a full power-down moved by 30 ns at most. The wakeup bench now pulses pd for 40 ns, and the project row pd_pulse_restart judges the restart.

Benches without shared runs
   In the CI run of 8a56f28, 128 of the 340 whole-circuit transients were copies from the run cache, most of them trim searches (design review, R25). Each bench now runs all of its own transients, and three levers were measured on the trim search at tt (sample 0, 27 C, 1.6 V, CPU seconds of one ngspice process on this machine).

   ====================================  ==================  ==================  =====
   Lever                                 Before              After               Kept
   ====================================  ==================  ==================  =====
   End each run 3.3 us after clk_ok      31.6 s (16 us)      24.0 s (13.7 us)    yes
   Predict the landing from code 14      3 transients        2 transients        yes
   One ngspice process for a search      10.4 s (two runs)   9.8 s               no
   ====================================  ==================  ==================  =====

   Together the two kept levers took `signoff sim` of the trim bench at tt from 109 s to 62 s.

   Ending at a window after clk_ok lets each run follow its corner's own wake-up. At code 14 the fixed 16 us run left a window of 5.3 us at tt, 6.9 us at fast and 3.3 us at slow, and the trim window is now 3 us at every corner (from 0.3 us after clk_ok, as before). At tt code 14 gave 1.95184 MHz against 1.95094 MHz (+0.05%) and the search landed on code 15 as before. At slow the run ends at 15.7 us, so it costs about the same as before. The freq, function, current and duty runs end 6.3 us after clk_ok in the same way, which still leaves twelve periods: freq at slow, -20 C, 1.3 V gave 6.1842% against 6.1806% with the 20 us run, at code 27 (94.6 s of CPU, ending at 19.5 us). The stop is ngspice's own (stop when, then resume), and the waveform up to the stop is the same point for point as that of the full run.

   The old search measured codes 14 and 30 before it measured the landing code, so it took at least three transients, and its neighbour rule added a fourth only where the landing missed by more than half a step, which none of the three corners' nominal searches did. The new search predicts the landing from code 14 on f = a (38 + code), where 38 is the line through codes 14 and 30 at tt, and keeps the neighbour rule with the step of the measured line. It lands on code 15 at tt, 27 at slow and 5 at fast in two transients each, the codes that the old search found.

   A search in one ngspice process (alterparam and reset) saves the netlist parse (0.76 s) but not the operating point, which the new code needs anyway, so two 4 us runs took 9.8 s against 5.2 s each in separate processes. That is about 2% of a trim transient, and the search decides each code from the last measurement, so it would need a driver that talks to ngspice while it runs. It was not taken.

   Each bench now saves only the nodes that it measures (function no longer saves the supply current, duty neither). The effect on CPU time is within the run-to-run spread, and the waveform files are smaller. Every transient prints its CPU seconds and the time it reached, in the bench's log and in the run's own log.

   In the clean-clone CI run of 90480e7 the 64 searches took one transient twice (tt samples whose landing was code 14), two transients 56 times and three 6 times, 132 trim transients at a mean of 27.4 s of CPU (60.3 core-minutes). The third transient ran at three fast and three slow samples, where the prediction on 38 + code missed the landing by one code: mismatch moves each sample's offset from the tt line by about two units. The 18 frequency points took 80.3 s each, and CI took 1156 s on 8 cores and 134.6 core-minutes in all. Every figure of the results table stayed within 0.1% or one trim code of the cached run of 7a7035b, but for untrimmed_spread, whose worst sigma over mean moved from 1.190% (tt) to 1.208% (fast): code 14 is now read over the 3 us window that follows clk_ok at every corner, where the fixed 16 us run read it over 5.3 us at tt, 6.9 us at fast and 3.3 us at slow, which moved the nominal tt frequency by 0.05% (1.95094 against 1.95184 MHz). The samples of the old run were not kept, so their own shifts were not compared.

V-to-I converter outside the rails at pd release (design review, R20)
   In power-down ref_drain sat at 0 V and the gate line at vdd, so XCM started charged to -vdd. The kick, a strong switch to ground, took the gate line to about 0.1 V within tens of nanoseconds and dragged ref_drain and vset below ground with it, and the reference, fully on, then charged ref_drain and bootstrapped it through XCM to 2.0 to 2.5 V while the follower lifted the line. The stress bench found two more excursions on the same release: pair2 of the set-point OTA rose to 3.3 to 4.9 V at fast, as vset rose and the long input device's channel charge came from its drain while both of pair2's devices were off, and a kick that ended on the reference's drain level at typical stayed on for good once the reference was made a diode, because the drain then sat below the kick logic's threshold. The converter now holds ref_drain at vdd in pd with a strong pfet, so XCM starts empty; the kick pulls through R_u / 2, so the line falls at about 1 V/us; four DAC fingers on the line (XRK) against 1/32 of the kick's own reference current (XKR, XKD, XKT), which flows only while the kick is high, end the kick once the reference carries its share of the pull, which tracks the corners; while the kick pulls, XSH ties ref_drain to the gate line through XSHD, a copy of the follower, fed by about 1 uA, so XCM holds the follower's V_GS when the kick ends; and two reverse-biased lvt pfets hold pair1 and pair2 below fgate plus a threshold. On the way, a sink for the detector copied from the bias mirror overshot with the mirror at typical and let the kick run to 0.1 V; a filter on the gate-line sink's gate loaded the 24 nA bias line and slowed the OTA by microseconds; and an empty XCM left the follower off for 10 us at 1.9 V while the reference charged it with its small excess current. None of these was kept. vtoi_stability keeps 48.5 degrees at fast.

QFG feed below ground (design review, R21)
   XRF's gate-drain capacitance coupled the gate line's fall at release onto feed, which carries 13 nA and could not recover, and in pd feed_top floated behind XRS and coupled up to 2.34 V. XRS is removed: the converter holds the gate line at vdd in pd, which turns XRF off. A capacitor of about ten times XRF's gate-drain capacitance on feed held it up, but the 13 nA feed then took about 8 us to charge it, so the sinks, the gate lines and the frequency at clk_ok were late (the trim search read 2% high at slow). XFC, an nfet from vdd with its gate on vref, now holds feed above about 0.1 V; in use feed sits at the cascode's V_SG of 0.8 to 0.9 V and XFC is off by 0.3 V or more.

Pump's flying nodes above ground (design review, R22, three attempts, open)
   Before the pump runs, the sinks pour about 80 nA into vneg, which rises to +0.3 to +0.6 V, and on the pump's first edges each flying node rises with its phase while the other flying node, the gate of its clamp, is still at ground, so the node is held only by the clamp's p+ drain to its n-well at vss (0.68 to 0.90 V forward in the stress runs) and by the output switch's drain to the p-well. The first attempt cut the feed while hold was high, by switching XRF's gate to vdd through vdd-domain switches: vneg then stayed near ground until the pump ran, but the flying nodes still reached 0.6 to 0.9 V on the first edges, and the 13 nA feed took 8 us to charge the feed node once hold fell, so the gate lines settled after clk_ok (2.6 MHz at hold against 1.93 MHz settled at tt and 85 C). The second put the feed cascode's gate on hold, which left 2.8 V between its gate and its drain once vneg was pumped while hold was high. The third held both phases low while hold was high, so the flying nodes do not follow the rail's ramp, and made the clamps stronger (lvt, 1 x 0.5 um): the first edges after hold still gave 0.64 to 0.85 V. None was kept. A clamp that holds a flying node at vss on the first edge and is off when the node swings to -0.96 V needs a gate below the node (an nfet) or a gate below vss by a threshold (a pfet), and no node of the macro is below ground before the pump has run; a diode clamp is itself a forward-biased junction. junction_forward_v stays in signoff/pending with its best figure.

Pseudo-resistor wells forward-biased while the gate lines settle
   The stress bench found the pseudo-resistor pairs' p+ diffusions 0.35 to 0.65 V forward-biased against their own wells, which sit on the pair's shared source, for a few microseconds after the pump starts: the gate lines fall at about 0.25 V/us and drag the floating wells down through the gate capacitance, and the junction feeds the wells. With the wells on the bias lines (idac and vbp) instead, no pair junction exceeded 0.13 V at fast, but the bias lines' own rise at wake-up then dragged the gate lines up through the pairs' gate-to-well capacitance, the gate lines settled about 3 us later, and the trim search read 1.6 to 2.2% high at slow, because the frequency had not settled by clk_ok. The drawn ring keeps its wells on the shared source; this adds to junction_forward_v's open account.

Nodes outside the rails at pd and hold edges
   With R20 and R21 mended, the stress bench showed many smaller excursions of 50 to 270 mV, each at an edge of pd or hold. The kit buffer's 1 ns pd edge coupled each block's pd inverter output and clamped nodes outside the rails (the ring's pdb to -0.2 V through 14 fF of wiring to pd, bias_p 0.13 V above vdd through XCLP's channel charge), so the bias, trim, rail, ring, QFG and level-shifter blocks now take pd through R_u / 8 into about 0.3 pF (a 15 ns edge), and clk_ok and the clock gate take pd itself. The rail's input pair, turning on at release with its drains floating, lifted pass_gate and the OTA mirror up to 0.1 V above vdd: the tail switch now turns on through R_u into 50 fF and a 35 fF capacitor holds the mirror (rail_loop keeps 50.2 degrees). The kit's clock gate (dlclkp_1) left its nand stack node and its latch's feedback stack node floating while gated off, and each clk_raw edge took them 0.28 V below ground and 0.44 V above vdd; the gate is now drawn from inverters and transmission gates with hvt pfets (its 32 nA of pd leakage with regular pfets is gone). The pfets on vddon have their wells on vdd, so no well floats below its drain in pd. The level shifter's latch nodes and the clock gate's latch nodes carry about 10 to 20 fF each, the clk_ok driver takes pd and the isolated clk_ok through 2 ns filters, and the sequencer's hold output carries 5 fF of wiring. The cosimulated sequencer's first evaluation at the start of a run sent an edge into its unpowered output cells, which took hold_seq 0.24 V below ground; its wrapper now shows the reset values until the power-up pulse has ended. When the ring's footer opened at pd, its channel charge took the floating vlow, and through the copy stack vbp and the preset gates, 0.38 V below ground; a pd switch (XFTC) now holds vlow. Filters on the sequencer's other outputs were tried and removed: the slower input let the isolation cell's lower nfet turn off later and took its stack node further below ground at pd entry.

Power-down current after a run (design review, R23)
   Taken after a run, the current at fast after pd was 330 nA in the first 0.3 us and 23 nA after 13 us (the review's run), and after the first fixes still 66 nA from 5 to 10 us: the new clock gate's regular-threshold pfets leaked 32 nA in pd and the level shifter's output pfet 20 nA, once the latch was set with na low. The clock gate now uses hvt pfets, and the latch is set the other way (nb low, na high), which keeps the output stage's series pfet off. XMR pulls vring down in pd over about 0.5 us; a faster pull (0.2 us) dragged the ring's floating gates and osc below ground, and a longer device (L = 20) made the operating point at slow fail to converge. At fast, code 31, the supply current after pd is now 7.35 uA in the first 0.3 us (the rail and the bias lines emptying), 407 nA from 0.3 to 1 us, 78 nA from 1 to 2 us, 27 nA from 2 to 5 us and 16.3 nA from 5 to 10 us (15.4 nA at code 0); at tt it is 9.6 nA and at slow 10.3 nA from 5 to 10 us (the pd_current bench, samples 0). pd_current averages from 5 to 10 us after pd: by 5 us the rail, the bias lines and the pump have emptied, and what is left is leakage that falls slowly with vneg, so a tag that sleeps for more than a few microseconds draws this figure.

Rail loop with hold high (design review, R24)
   With hold shorting the lower tail unit, the tail doubled and the loop crossed over at 4.1 MHz with the heaviest load, 44.3 degrees at tt. hold now puts R_u / 2 across that unit, a tail of 1.5 times its running current: hold high gives 52.5 (tt), 52.5 (fast) and 59.4 (slow) degrees at 3 uA before the mirror capacitor and 50.2, 50.3 and 56.2 with it, and the wake-up still meets its row (wake_time at most 13.3 us).


Model stopped the ring at pd at once
   The first model held clk_raw low within a nanosecond of pd, and the sequencer bench failed its case of pd in a clk_out high phase: clk_out fell before clk_ok. In the macro the analog blocks take pd through a 15 ns filter (R_u / 8 into 0.3 pF), and clk_ok falls from pd itself within 2 ns, so the ring's last edge comes after clk_ok. The model now takes pd through the same 15 ns lag (t_pd) before it stops the ring, and the case passes.

Bench stimulus raced the end of a clk_out pulse
   The sequencer bench's stimulus first asserted pd on the first 10 MHz tick at which it saw clk_out high once the clock had run four cycles. In one run that tick came at the end of a high phase, and pd rose together with clk_raw's fall, so the case did not test a pulse cut by pd. The stimulus now waits for a clk_out rise and asserts pd on the next tick, 0 to 100 ns into a 250 ns high phase.

Two cosimulated libraries in one circuit
   With the sequencer's Verilated library and a second d_cosim instance for the bench's pd stimulus (Verilator or Icarus), ngspice 45 stopped with a segmentation fault at its first time step; either instance alone ran. The sequencer bench therefore builds one library (bench/seq_bench.sv) that holds the sequencer's own wrapper, unchanged, and the stimulus, and the sequencer still runs as its Verilated RTL.

Ring held in its dead zone after release
   The model bench's ring runs showed that the five stages can rest in a symmetric state after pd release, with every stage node near 0.45 V and both switches of each stage barely on, until leakage tips one stage over. In the whole circuit at tt the ring sat there for about 1.4 us before its first edge. A ring bench that released hold at a fixed time, before the ring had started, left the pfet starving gates off for good, because the preset opened with the gates at their rest level. The model bench now releases hold at the 4th clk_raw edge, as the sequencer does, and fails if the ring has not started. In every whole-circuit run of the benches the ring started, and the stall is part of the wake-up that the wakeup bench judges and of the model's t_bias.

Frequency still settling at clk_ok at sf on the R20 converter (open)
   `make settle` on commit 29bddac gave at sf (1.6 V, 27 C, resistors and capacitors typical, code 16) a frequency at clk_ok 1.36% below its value 50 us later (1.9870 against 2.0144 MHz), against the 1% that the run checks, and a wake-up of 11.36 us against 9.57 us on the first-cut converter. Every other condition of the run lies within 1.00%. The cause is not traced yet. The converter's start-up takes 5.92 us at sf (make crossings), so hold may fall while idac is still moving, as in the earlier case at ff with the passives high. sf is not one of the sign-off corners, and the frequency 50 us after clk_ok lies within 0.72% of 2.00 MHz there. The case stands in signoff/pending.

CI over its CPU budget with the sequencer on transistors
   With the routed sequencer on transistors in current and pd_current, the model bench, the flow and the two new faults, the clean-clone CI run of 89e9add took 187.6 core-minutes against the 180 that CI may take. The transistor sequencer makes each of its runs four to five times slower, and the current bench alone took 7.6 minutes. Three changes brought it back. Every whole-circuit transient is solved with KLU, which took a fifth less CPU time at tt and moved the frequency by less than 0.02%. pd_current runs code 31 alone, since code 0 always left less current. Every bench but the trim bench starts its own trim search at the nominal landing code of its process (16, 27 and 5), so the search confirms the code in one transient (40 fewer trim transients in a CI run). The figures of the CI runs of 29bddac and b7d0050 are identical. Note that the same work measures differently as the host's load changes: the run of 29bddac took 146.8 core-minutes and the run of 5f628a8, the same benches 20 minutes later, 187.5, with the same trim transient taking 22.4 and 34.1 s of CPU. The run of b7d0050 took 150.9 core-minutes, with that transient at 28.3 s.
