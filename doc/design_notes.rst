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

QFG ring and level shifter (idac 0.571 uA)
   ======================  ==================================================  ==========================================
   Branch                  Stack (V)                                           Margin
   ======================  ==================================================  ==========================================
   nfet bias line          DAC output, nfet_01v8 diode V_GS 0.656 (Vt 0.62)    the DAC keeps 0.64 V
   pfet bias copy          lvt diode V_SG 0.684 (Vt 0.61), mirror V_DS 0.316   0.25 V
                           (V_DSAT 0.065), footer 0.0005
   nfet-gate replica       line 0.656, lvt pfet diode V_SG 0.452 (Vt 0.57),    0.12 V
                           gate 0.204, sink V_DSAT 0.080
   pfet-gate replica       lvt source V_SD 0.218 (V_DSAT 0.088), gate 0.782,   0.13 V
                           nfet_01v8_lvt diode V_GS 0.466 (Vt 0.66) to vbp
                           0.316
   Ring stage              lvt starve V_SG 0.684 (V_DSAT 0.082), lvt and nfet  0.86 V left for the switches
                           switches, nfet starve V_GS 0.656 (V_DSAT 0.064),
                           footer
   Level-shifter latch     pfet_01v8 V_SG 1.3 (Vt 1.14) against nfet input    the input wins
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

Slow V-to-I start-up at high codes (open)
   The start-up kick pulls the gate line to about 0.1 V and ends only once the reference drain has charged the 1.57 pF feed-forward capacitor to about 0.5 V. The reference then dumps about 18 uA into its drain, which rises to 2.08 V, and the gate-line follower lifts the gate line to 1.22 V, past its final 0.62 V. The follower then cuts off and the capacitor is recharged by a few hundred nanoamperes, so idac at code 31 settles within 1% in 6.72 us at typical and 5.95 us at slow against 5 us. Code 0 settles in 4.05 us. The row stays in signoff/pending.

   A second attempt clamped the reference drain to vdd in power-down, added a release detector (a replica of the reference fingers on the gate line) and pulled the OTA bias up during the kick. It reached 4.72 us at typical and 3.10 us at fast, but 8.29 us at slow, and its latching detector gave the converter a second DC state in which the loop bench's operating point landed. It was not taken. A fix needs a start-up circuit with one DC solution and a faster set-point slew at slow.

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

pfet_01v8 pseudo-resistors can't be biased
   A tau near 1.2 us needs about 2 nA of forward current in each pseudo-resistor. At slow and -20 C a pfet_01v8 pair needs V_SG of 0.82 V (W/L 5/1) or 0.73 V (20/0.5) for 2 nA, while the nfet bias line sits at 0.66 V and the pfet bias line at 0.20 to 0.32 V, so the replica gate would have to go below ground. The nfet-side gates therefore use back-to-back pfet_01v8_lvt pairs with source-tied wells, and the pfet-side gates use nfet_01v8_lvt pairs whose replica gate rides about 0.45 V above the pfet bias line. This departs from the pfet_01v8 pseudo-resistor of the specification and is listed in signoff/pending.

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
   The first reset ramp (L = 6 pfet into 50 fF) released the sequencer's reset 40 ns after pd fell at typical. A pfet of L = 20 into 200 fF holds it 0.27 us at fast, 0.50 us at typical and 1.55 us at slow.

Sequencer model missed its reset
   The d_cosim model of the sequencer never saw a reset while rst_n sat low from time zero, because its flip-flops only react to an edge, and hold stayed low through the whole run. The cosimulation wrapper now takes a 3 ns power-up pulse that gives the model its reset edge, and hold leaves the model as its complement, because a bridge shows an output only after it changes.

Clock gate latch flipped by the solver
   The first whole-circuit runs showed runts and missing pulses on clk_out: a 7 ns pulse 240 ns after clk_ok at typical and -20 C, and at fast, 1.9 V and 27 C pulses that came before clk_en rose or went missing. The dlclkp_1 alone passed a clean clock at the same corner. ngspice's default charge tolerance of 10 fC lets the timestep control ignore the femtofarad internal nodes of the standard cells, and with chgtol=1e-16 every clk_raw edge reached clk_out, so every whole-circuit transient ran at that tolerance, at about twice the default's cost.

   The cause was then traced on the gate's internal nodes. clk_en reached the GATE pin 2.2 ns after clk_raw rose at typical, well outside the latch's hold window, so the enable's timing was not the cause. The latch flipped with no input moving, in both directions, in a single step of about 0.7 ns that followed longer steps, at times when clk_raw was steady. Such a step follows a Newton iteration that failed at the longer step, and ngspice starts the shorter step from that failed iterate, in which the latch can sit in its other stable state. The flip moves about 3 fC, below the default tolerance, so the step is accepted. A larger iteration limit (itl4=100), a shunt of 1 TOhm on every node, and the cell's extracted layout with its junction and wire capacitance each still left runts at fast, 1.9 V and 27 C. chgtol of 3e-15 left one and 5e-15 none, so the margin is thin, and 1e-16 is kept wherever clk_out is judged.

   The sequencer now sets clk_en on the falling edge of clk_raw, while the latch is transparent, so the latch never holds a value that differs from its input. Each trim transient reads only clk_raw, which the flip can't reach, and runs at the default tolerance in about half the time.

clk_ok fell after clk_out when pd was asserted
   clk_ok fell only once pd had discharged the reset ramp and the isolation cell had switched, while pd reached clk_out through the level shifter's output gate in fewer stages. A pd edge in a clk_out high phase cut clk_out about 4 ns before clk_ok fell. clk_ok is now driven by an and2b_1 from pd and the isolated sequencer output, so it falls straight from pd, 0.6 to 0.7 ns ahead of clk_out at typical, and the isolation then holds it low until the sequencer counts again.
