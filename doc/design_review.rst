Design review
=============

The plan of the macro was reviewed before any design work by reviewers who had no part in it and were given only the requirements and the plan. They worked concrete cases by hand from the kit's model files and Liberty and reported only faults that they could show. The long-channel thresholds behind R1 and R2 were confirmed with an operating point at tt, 27 C. Every finding was fixed in the plan before the first circuit was drawn.

The table keeps each finding with the test or run of this project that covers it. A run named as a bench is `signoff sim signoff/ringclock.toml BENCH`, and every bench also runs in CI under `signoff run`.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - At slow, -20 C and 1.3 V a diode-connected pfet_01v8 reference (about 1.3 V), the follower (0.1 V) and R_set (0.6 V) need 2.0 V, so the reference current collapses and the ring stops.
     - serious
     - The reference pfet is not a diode. An amplifier in vtoi drives the gate line so the reference keeps 0.2 to 0.3 V, and the follower is a wide nfet_01v8_lvt in weak inversion. Each block keeps a headroom table at slow, -20 C, 1.3 V in the design notes.
     - vtoi_start at slow, freq at 1.3 V, function at slow
   * - R2
     - A pfet_01v8 starve device needs 1.2 to 1.3 V of gate drive for 0.15 V of overdrive, so its bias copy on the 1.0 V rail would need a gate below ground.
     - serious
     - Every ring pfet (starve, inverter, bias copy) is pfet_01v8_lvt with a pfet_01v8 power-down switch in series. The rail stays at 1.0 V.
     - function and freq at slow, qfg_tau at slow
   * - R3
     - With the pfet bias line near 0 V the pseudo-resistor replica needs its gate near -0.15 V, so it rests at 0 V and tau grows to about 50 us.
     - serious
     - With lvt starve devices the pfet bias line sits near 0.5 V, and the replica gate stays above 0.1 V at slow, -20 C.
     - qfg_tau (tau_max_us) at slow
   * - R4
     - The rail regulator with only its output capacitor has 2 to 5 degrees of phase margin, since the pass-gate pole and the rail pole meet a loop gain of 1000 to 2400.
     - serious
     - A Miller capacitor of about 0.3 pF with a nulling resistor from the pass gate to the rail. The OTA tail is raised during wake-up so that it slews the Miller capacitor in time.
     - rail_loop at the lightest and heaviest ring load, every corner
   * - R5
     - The trim DAC gate line sits at vdd after power-down and is pulled only by the reference current, so it takes 6 to 9 us to slew and clk_ok comes at 18 to 28 us, or the first gated period sees 93% of the DAC current.
     - serious
     - A start-up branch pulls the gate line with at least 5 uA until the reference conducts, and the gate-line amplifier then holds it. The DAC base is one device and the OTA tails use their own small mirror.
     - vtoi_start (t_start_us, i_startup_na), wakeup (t_wake_us, first_period_error_pct). vtoi_startup is still missed at code 31 and stands in signoff/pending.
   * - R6
     - The first 5-bit range of 1.82 ignored the MIM edge term and the threshold pair, so the slow corner needed 74.6 units against 69, and a DNL of 0.4 unit at code 0 missed by 1.84%.
     - serious
     - The DAC base is N0 = 34 units (range 1.91, step 2.9%). The node capacitance uses large MIM plates and thin-oxide gate capacitance, and DAC units match to 2.5% in pfet_01v8.
     - trim, which prints the untrimmed frequency at code 14 and the landing code at each corner
   * - R7
     - A 0.1 V boost on 0.15 V of overdrive gives a boost gain of 1.8 to 2.8 that falls with temperature, moving f by +7.8% at -20 C and -7.1% at 85 C, the same way as the resistor. The plan had this sign wrong, and the ring switching current rises to 1.2 to 1.8 uA.
     - serious
     - A boost gain of 1.5 to 2 is the target. Its drift is balanced against the threshold term and carried by the model, and the current budget holds 1.8 uA of switching.
     - freq at -20 and 85 C, current
   * - R8
     - A single pfet pseudo-resistor rectifies the gate swing, so its mean settles 33 to 82 mV off the bias line, the two edges of a stage differ 2 to 4 times and the node duty cycle moves to 53 to 56%.
     - minor
     - Back-to-back pseudo-resistors with source-tied wells. A pfet_01v8 pair can't be biased at slow and -20 C, so the first cut uses lvt pairs (see the design notes and signoff/pending).
     - qfg_tau (gate_offset_mv), duty
   * - R9
     - The CPU plan counted 48 searches of 15 us, while about 60 searches of several transients of 20 us or more are needed, at an untimed cost for 400 to 600 devices.
     - minor
     - Searches interpolate on f = a (N0 + code) in 4 or 5 transients, runs are 20 to 25 us, and one whole-circuit transient is timed before the benches rely on it.
     - `make` prints the time of its whole-circuit transient, and .ci/run prints the CI duration
   * - R10
     - The clock_gate cells leak 16 to 26 nA at 85 C against a budget line of 20 nA.
     - minor
     - The budget line is raised to 25 nA, for a total of 75 nA against 100 nA.
     - pd_current
   * - R11
     - pfet_01v8_lvt devices have a threshold near 0.25 V at ff, 85 C and leak into the power-down current when their gates are only pulled to their sources.
     - minor
     - A pfet_01v8 or nfet_01v8 power-down switch is in series with every lvt branch.
     - pd_current at fast

Review of the QFG bias and of the first cut
-------------------------------------------

The first cut showed that pfet_01v8 pseudo-resistors can't be biased from ground. A second reading of the plan found the same and a gap in the supply rows (R12, R13). The QFG bias was then changed to a negative rail from a ring-clocked pump with deep n-well sinks, and the changed plan was read again by a reviewer who had no part in it (R14, R15). Whole-circuit runs of the first cut outside its benches found R16 to R19. No limit was eased.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R12
     - At ss and -20 C the pfet bias line sits at 0.2 to 0.32 V and the nfet line at 0.66 V, while a pfet_01v8 pseudo-resistor needs a V_SG of 0.73 to 0.82 V for the 1 to 2 nA that tau needs. Gates at or above ground leave the pairs off, so the QFG gates float and tau is far above 5 us.
     - serious
     - qfg_bias makes vneg near -0.8 V with a charge pump clocked by the ring, and deep n-well sinks pull a fixed current through diode-connected pfet_01v8 replicas whose gates are the gate lines vgn and vgp. The presets stay closed until the 4th ring cycle.
     - qfg_tau at tt, slow and fast on ten mismatch samples, which prints vneg, vgn and vgp; make crossings
   * - R13
     - The sequencer runs through d_cosim in every whole-circuit bench, so its own current and its header leakage never reach vdd. A macro at 5.8 uA plus the sequencer's 0.4 uA passes run_current at 6.2 uA.
     - serious
     - current and pd_current run the routed sequencer's gate-level netlist (make flow, then make seq-netlist) on kit cell transistors with one wiring capacitor a net from the flow's SPEF, on vseq behind the real header switch. The other whole-circuit benches keep d_cosim.
     - current (run_current) at tt and pd_current at every corner, whose logs name the netlist that they simulate
   * - R14
     - The I_r feed from the vdd domain into the vneg domain puts 2.3 to 2.65 V across its pfet at ff and 1.9 V, running and in power-down, against the 1.95 V that the kit models.
     - serious
     - A pfet_01v8 cascode with its gate at vss between the feed and the sink diode, I_r cut on the vdd side in power-down, and no vdd-level gate drive in the vneg domain.
     - the stress table in the design notes, from operating points and transients at fast
   * - R15
     - The pair's resistance is 2 U_T / I_F, not n U_T / I, and a 1 x 1 um unit gives sigma(ln tau) of 0.18 to 0.24, so about a quarter of the gates at the long corner exceed 5 us.
     - serious
     - tau is centred at 1.6 us from R = 2 U_T / I_F, and the pairs and replicas use 2 x 2 um units.
     - qfg_tau_min and qfg_tau_max on ten mismatch samples at every corner
   * - R16
     - At tt and code 13 a vdd step of 0.3 V in 1 us moved vring by -12% and +19%, and clk_out periods reached 11% off while clk_ok was high.
     - serious
     - A capacitor from vdd to the V-to-I set point (XCF, clamped in power-down) cuts the gate line's lag to about a quarter. In the rail regulator a capacitor from the divider tap to vdd drives the OTA's offset from the ramp itself, and one across the upper divider adds phase lead, which paid for a 2 R_u tail. The rail then stays within 2.5% through the steps at every corner, and the periods within 5.5% at tt and 5.2% at fast. At slow the V-to-I current still moves by a few percent in each step, and the periods reach 12.2%. A third attempt, a gate-line follower with its body tied to its source, moved the landing codes and the cold period and was not taken, so the row stays open at slow after three recorded attempts.
     - supply_step at tt, slow and fast (rows supply_step_period, supply_step_runt and supply_step_ok); supply_step_period stands in signoff/pending for the slow corner
   * - R17
     - At fs, 27 C the pfet-side gate means drifted with a time constant of about 12 us, so the period moved from 441 ns at clk_ok to about 500 ns 50 us later, and the trim search picked a code that settled 10.7% off.
     - serious
     - tau is held inside its window at the crossings too, and every frequency is measured once settled.
     - make settle (the long runs in the design notes), qfg_tau at sf and fs in make crossings
   * - R18
     - A pd edge in a clk_out high phase cut clk_out about 4 ns before clk_ok fell, so a 40 ns pd pulse left a 114 ns clk_out pulse under clk_ok.
     - minor
     - clk_ok is driven by an and2b_1 from pd and the isolated sequencer output, so it falls straight from pd.
     - wakeup, which pulses pd for 40 ns in a clk_out high phase and asserts it in a low phase (rows pd_ok_first and pd_pulse_restart)
   * - R19
     - The untrimmed frequency had a mismatch sigma of about 5% at slow, so a die at -3 sigma reached only about 1.86 MHz at code 31.
     - serious
     - The ring's bias diodes and copies are stacks of L = 2 segments of about 200 um^2 each and the starve devices have about 3% current sigma each. The node load is set so that the trim search lands on code 15 at tt, 26 at slow and 5 at fast, and the line f = a (N0 + code) puts a slow die at -3 sigma near code 30 and a fast die at +3 sigma near code 2.
     - trim on ten samples at every corner (trim_reach), and the project row untrimmed_spread (sigma over mean at most 0.02)

The cases of the second reading map onto these rows. Its first case, pfet pseudo-resistors that can't be turned on at the slow corner, is R12, and its second, the supply rows without the sequencer, is R13.

Review of the drawn core
------------------------

The drawn core was read as netlists and run outside CI, whole circuit with internal probes, at fast, at ff and -20 C, at tt and at slow (R20 to R24), and the run cache was reviewed with the benches (R25). The stress bench, which came with R20 to R22, judges every device of the macro through two wake-ups and two power-downs, and it found faults of its own beyond these findings: they are in the design notes (Device stress through wake-up and power-down).

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R20
     - At every pd release the V-to-I converter drove nodes outside the rails: XCM started charged to -vdd, the kick took the gate line to 0.12 V and dragged ref_drain and vset to -0.36 V (fast) and -0.46 V (ff, -20 C), and the reference then bootstrapped ref_drain to 2.34 V (fast), 2.53 V (ff, -20 C) and 2.02 V (tt) through XCM.
     - serious
     - ref_drain is held at vdd in pd with the gate line, so XCM starts discharged. The kick pulls the gate line through R_u / 2 (a few microamperes) and ends when four DAC fingers on the line, against a copy of the kick's own reference current, show that the line has reached its working level; while it pulls, XSH and XSHD hold XCM at the follower's V_GS, so the follower takes over at once. Clamps keep the OTA's cascode sources below fgate plus a threshold. The stress bench showed no V-to-I node outside the rails at any corner or temperature.
     - the project rows stress_max_v and junction_forward_v (stress bench, every corner at -20 and 85 C); vtoi_start and vtoi_loop; vtoi_startup stays in signoff/pending with its fourth attempt
   * - R21
     - The gate line's fall at pd release coupled the QFG feed to -0.57 V (fast), and XRC's n-well with it 0.57 V below the substrate; in pd feed_top floated behind XRS up to 2.34 V.
     - serious
     - XRS is removed and XRF's source is on vdd (the gate line at vdd turns it off in pd). XFC, a follower from vref, holds feed above about 0.1 V and is off by 0.3 V or more in use. A capacitor on feed, as first proposed, took microseconds to charge from the 13 nA feed and held the gate lines back; it was not kept.
     - stress_max_v and junction_forward_v; no feed or XRC figure appears among the largest in any stress run
   * - R22
     - In the first microsecond after release the pump's flying nodes rose to +0.77 V (fast) and +0.91 V (ff, -20 C), forward-biasing the clamps' p+ drains, and vneg rose to +0.45 V.
     - minor
     - Not fixed. Three attempts are recorded in the design notes; a clamp that holds a flying node at vss on the pump's first edges and is off when the node swings to -0.96 V needs a gate below that node, which no node gives before the pump has run.
     - junction_forward_v, which stays in signoff/pending with its best figure
   * - R23
     - pd_current was taken from an operating point in power-down; after a run at fast the supply current after pd was 330 nA in the first 0.3 us and 23 nA at 13 to 18 us, against 8.7 nA, because vring discharged through the divider and the level shifter's latch stayed in its run state.
     - minor
     - XMR pulls vring down in pd, the level shifter's latch is set in pd (nb low, na high, which also keeps its output stage from leaking), and pd_current asserts pd after clk_ok and averages from 5 us to 10 us after pd, with the current against time after pd in the bench's log and the datasheet.
     - pd_current at every corner, code 31 (code 0 gave 0.8 to 0.9 nA less at each corner in the CI run of 223e6c5)
   * - R24
     - With hold high and the heaviest ring load the rail loop had 44.3 degrees at tt, 45.2 at fast and 50.0 at slow.
     - minor
     - hold now puts R_u / 2 across the lower tail unit (1.5 times the tail current) instead of shorting it, and a 35 fF capacitor holds the OTA mirror node. rail_loop judges both hold states at 0.3 and 3 uA.
     - rail_loop (row rail_stability), four cases at every corner
   * - R25
     - Every whole-circuit bench copied the waveforms of transients that another bench had run, 128 of 340 transients in the CI run of 8a56f28, so a row could stand on another bench's run or on a stale result of a changed circuit.
     - serious
     - The run cache is removed, and no bench reads a result of another bench or of an earlier run. Each runs its own trim search and its own runs, made cheaper instead: every run that measures the steady clock ends a fixed window after clk_ok rises, and the trim search predicts its landing code from code 14 alone, which takes two transients where the old search took three.
     - each whole-circuit bench's own log (command.log of its signoff run), which lists its trim transients and runs with their CPU seconds, and the table of transients and CPU minutes of each bench that `make test` prints in the CI log
   * - R26
     - The model bench fits and judges at ngspice's default 10 ns maximum step, which reads the ring's frequency low; model_error_pct is not the error against a resolved run.
     - minor
     - Not fixed; the documents state the step.
     - none
