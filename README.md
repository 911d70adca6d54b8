# niptag_ringclock

niptag_ringclock is a 2.00 MHz clock macro for a passive UHF RFID sensor tag on SKY130, built at transistor level. It runs from the tag's rectified, limited supply (1.3 to 1.9 V), powers down fully between reader commands, and wakes into a counted, glitch-free clock. It is trimmed once at 27 C and 1.6 V and is designed to hold 2.00 MHz within 8% over supply and -20 to 85 C.

Its frequency is set by a five-stage current-starved ring whose starving gates are quasi-floating: each gate is coupled through a MIM capacitor from the node that drives its stage and rests at its bias line through a back-to-back pair of pfet_01v8 pseudo-resistors, so the starving device is boosted during its own edge and idles at low bias between edges. The pairs' gate lines sit below ground, on replicas sunk into a negative rail that a small charge pump, clocked by the ring itself, makes. The ring current comes from a V-to-I converter on the tag's 0.6 V reference and a res_high_po resistor, scaled by a 5-bit trim DAC. The ring rail is regulated to the same reference times a divider of the same unit resistor, so the reference and the supply cancel from the frequency.

```
 vref ──┬──► vtoi ──gate_line──┬──► trim_dac ──idac──► qfg_ring ──osc──┬──► level_shifter ──clk_raw──┬──► clock_gate ──► clk_out
        │   (OTA, lvt follower,│   (pfet reference,    (bias stacks,     │   (cross-coupled,           │   (latch-and-switch gate,
        │    R_set = 3 R_u,    │    base of 34 units,   five QFG stages, │    output NOR)              │    drivers,
        │    gate-line         │    binary units        pfet_01v8 pairs, │                             │    isolation,     ──► clk_ok
        │    follower, start-  │    1 to 16)            replicas,        │                             │    header, reset)
        │    up kick, supply   │                        presets)         │                             │        ▲  │
        │    feed-forward)     │                          ▲ vring  ▲ vgn, vgp                          └──► ringclock_seq
        │                      └──────────────────────────┼──► qfg_bias ◄┘                                 hold, clk_en, clk_ok
        │                                                 │   (ring-clocked pump to vneg,
        └──► rail_reg ────────────────────────────────────┘    deep n-well sinks, I_r feed
             (OTA, lvt pass device, Miller compensation,        through a cascode)
              5 R_u divider, 2 pF)
 pd and trim4..trim0 are vdd-level pins; pd opens a power-down switch in every branch
```

## Results

The table is spec/table.md of `signoff run signoff/ringclock.toml` (signoff 1.6c) from the CI run of 2026-12-23 on commit b7d0050, `bash .ci/run` on a clean clone with an empty HOME, which took 1527 s on 8 cores and 150.9 core-minutes and ended SIGNOFF OPEN: everything that failed stands in signoff/pending. Every bench ran all of its own transients, its trim search included. The table is the same, figure for figure, as that of the CI run of 29bddac, whose benches started every trim search at code 14. Every whole-circuit bench and the qfg_tau bench ran the trim DAC and the QFG ring from their extracted layout, with the other blocks on their schematic, so signoff's status reads "on the schematic". The model row compares the Verilog-A model with the same transistor circuit. The sequencer rows come from its RTL (seq, around the model and the transistor clock gate), Icarus (seq_reset) and the stock sky130hd flow with its Liberty timing (flow). The jitter row is an estimate from .noise. signoff/trim_dac.toml and signoff/qfg_ring.toml ended SIGNOFF PASS (zero DRC errors, LVS match, their rows met, and the planted layout fault caught), and the three planted faults of signoff/ringclock.toml were each caught by the row they name.

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Output frequency error from 2.00 MHz with the code trimmed at 27 C and 1.6 V, over 1.3 to 1.9 V and -20 to 85 C, extracted core | at most 8 | 6.2185 | % | slow temp=-20 vdd=1.3 | 0.022729 | 6.2185 | met on the schematic |
| Error from 2.00 MHz of the best trim code at 27 C and 1.6 V, every corner and mismatch sample, extracted core | at most 1.5 | 1.1185 | % | fast temp=27 vdd=1.6 sample 2 | 0.028551 | 1.1185 | met on the schematic |
| Running supply current with the trimmed code, whole circuit on transistors, 1.6 V, 27 C | at most 6 | 4.9802 | uA | tt | 4.9802 | 4.9802 | met on the schematic |
| Supply current with pd asserted, taken from a transient, 1.9 V, 85 C, on transistors | at most 100 | 16.314 | nA | fast temp=85 vdd=1.9 | 9.6465 | 16.314 | met on the schematic |
| Time from pd release to clk_ok, on transistors | at most 20 | 13.256 | us | slow temp=-20 | 9.2567 | 13.256 | met on the schematic |
| Error from 2.00 MHz of the first gated clk_out period, trimmed code, on transistors | at most 8 | 6.3317 | % | slow temp=-20 | 1.3814 | 6.3317 | met on the schematic |
| clk_out pulses narrower than 200 ns or of partial swing, from pd release to the end of the run | at most 0 | 0 |  | tt temp=-20 | 0 | 0 | met on the schematic |
| clk_out duty cycle into one sky130_fd_sc_hd__buf_1 plus 50 fF, extracted core | at least 40, at most 60 | 51.811 | % | slow | 49.013 | 51.811 | met on the schematic |
| Shortest time constant of the ten QFG starving gates, every corner and mismatch sample | at least 0.5 | 0.94754 | us | fast sample 8 | 0.94754 | 1.1924 | met on the schematic |
| Longest time constant of the ten QFG starving gates, every corner and mismatch sample | at most 5 | 1.6808 | us | slow sample 6 | 1.2403 | 1.6808 | met on the schematic |
| Whole circuit with its sequencer wakes and gives clk_out within the 8% band, trimmed code, typical corner | at least 1.84, at most 2.16 | 2.0186 | MHz | tt | 2.0186 | 2.0186 | met on the schematic |
| Ring cycles counted before clk_ok rises, whole circuit with its sequencer | at least 16, at most 16 | 16 |  | tt | 16 | 16 | met on the schematic |
| Phase margin of the V-to-I converter loop | at least 45 | 48.546 | deg | fast | 48.546 | 73.596 | met on the schematic |
| Phase margin of the ring rail regulator loop, at its lightest and heaviest ring load, with hold low and high | at least 45 | 50.224 | deg | tt | 50.224 | 72.694 | met on the schematic |
| V-to-I current within 1% of its final value after pd release, from an all-zero state | at most 5 | 7.7012 | us | slow | 4.2346 | 7.7012 | missed on the schematic |
| Current left in the start-up branch once the V-to-I converter is biased | at most 5 | 0.002551 | nA | fast | 7.274e-07 | 0.002551 | met on the schematic |
| Verilog-A model frequency against the transistor circuit, same corner | at most 2 | 1.0515 | % | fast | 0.15483 | 1.0515 | met on the schematic |
| Self-checking sequencer bench around the Verilog-A model | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| Icarus reset test: outputs that are unknown after reset | at most 0 | 0 |  | tt | 0 | 0 | met |
| Routing violations of the sequencer in the sky130_fd_sc_hd flow | at most 0 | 0 |  | tt | 0 | 0 | met |
| Antenna violations of the routed sequencer | at most 0 | 0 |  | tt | 0 | 0 | met |
| Worst setup slack of the routed sequencer at the slow and fast Liberty corners | at least 0 | 98.095 | ns | tt | 98.095 | 98.095 | met |
| Worst hold slack of the routed sequencer at the slow and fast Liberty corners | at least 0 | 0.2011 | ns | tt | 0.2011 | 0.2011 | met |
| On-chip variation derate applied in the flow's timing | at least 5 | 5 | % | tt | 5 | 5 | met |
| Period jitter, rms, an estimate from .noise | at most 0.3 | 0.21453 | % | fast | 0.18344 | 0.21453 | met on the schematic (stretch) |
| Mismatch sigma over mean of the untrimmed frequency at code 14, 27 C and 1.6 V | at most 0.02 | 0.0086102 |  | slow temp=27 vdd=1.6, sigma/mean of 10 samples | 0.0080376 | 0.0086102 | met on the schematic |
| Time by which clk_ok falls ahead of the first clk_out edge after pd is asserted, in a high and a low clk_out phase | at least 0 | 13.159 | ns | fast temp=-20 | 13.159 | 18208 | met on the schematic |
| Time from the end of a 40 ns pd pulse in a clk_out high phase to clk_ok, on transistors | at most 20 | 10.812 | us | fast temp=-20 | 8.672 | 10.812 | met on the schematic |
| Worst clk_out period error from 2.00 MHz while vdd steps by 0.3 V in 1 us across 1.3 to 1.9 V and back, trimmed code | at most 8 | 12.432 | % | slow | 6.4972 | 12.432 | missed on the schematic |
| Largest voltage between any two terminals of any device (and a deep n-well's ring), from power-down through two wake-ups and two pds | at most 1.95 | 2.2582 | V | fast temp=-20 | 1.572 | 2.2582 | missed on the schematic |
| Largest forward bias of any junction (source or drain to body, n-well or deep n-well to substrate, p-well to deep n-well), through the same run | at most 0.3 | 0.89421 | V | slow temp=-20 | 0.68082 | 0.89421 | missed on the schematic |
| clk_out runts while vdd steps | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |
| Falls of clk_ok while vdd steps | at most 0 | 0 |  | tt | 0 | 0 | met on the schematic |

Four rows miss, each after three or more recorded attempts. The V-to-I converter settles within 1% in 7.70 us at code 31 and slow against 5 us. clk_out periods reach 12.4% off at slow while vdd steps, against 8%, where the converter's reference drop and the rail each cost about half. At fast the kit's isolation cells see 2.26 V for a few nanoseconds as pd is asserted, against 1.95 V, and junctions are forward-biased by up to 0.89 V while the charge pump starts (its flying nodes) and 0.35 to 0.65 V while the QFG gate lines settle, against 0.3 V. The design notes give each account.

The same run shows the points that the table does not. The untrimmed frequency at code 14 spans 1.5753 MHz (slow) to 2.4107 MHz (fast) over the thirty samples, and the trim search lands on codes 5 and 6 at fast, 15 to 17 at tt and 25 to 28 at slow. The running current of 4.98 uA includes the routed sequencer on transistors (it was 4.68 uA with the sequencer as RTL), and pd_current is unchanged by it (16.3 nA at fast). The model reads 2.0124, 1.5769 and 2.4848 MHz at code 16 against the circuit's 2.0155, 1.5870 and 2.5112 MHz at tt, slow and fast, both at the benches' 10 ns maximum step, which reads the ring's frequency low. The routed sequencer keeps 98.73 ns of setup slack and 2.31 ns of hold slack at ss_n40C_1v28, and 98.09 and 0.20 ns at ff_n40C_1v95, with a 5% derate. The jitter estimate is 0.203% (tt), 0.183% (slow) and 0.215% (fast). The drawn trim DAC covers 14,670 um^2 with 2,304 fF of wiring, and the drawn QFG ring 11,139 um^2 with 1,091 fF (signoff's area_um2 and wiring_fF). The long settling runs (doc/settling.rst) and the crossings (doc/crossings.rst) are make targets outside CI, both run on the R20 converter: the frequency at clk_ok misses the settling run's 1% at sf (1.36%), and the converter's start-up misses 5 us at six of the seven crossings, both in signoff/pending.

## Ports

| Pin | Direction | Level | Function |
|---|---|---|---|
| vdd | supply | 1.3 to 1.9 V | rectified, limited tag supply |
| vss | ground | 0 V | |
| vref | input | 0.6 V | bandgap reference, gate load only |
| pd | input | vdd logic | power-down, active high, asynchronous |
| trim4..trim0 | input | vdd logic | static trim code, trim4 the MSB; a higher code gives a higher frequency |
| clk_out | output | vdd logic | gated clock, low during pd and until clk_ok |
| clk_ok | output | vdd logic | high from the 16th ring cycle after pd release until pd |

The datasheet (doc/datasheet.rst) gives operation, the electrical table, wake-up and power-down, the frequency curves, the trim procedure, the sequencer, the model, the jitter estimate, area, ratings and layout; the model has its own guide (doc/model.rst).

## Getting started

The project needs the tools of this machine's image: ngspice 45 with its d_cosim code model and `ngspice vlnggen`, Verilator, OpenVAF, Icarus Verilog, Yosys (with read_slang built in), OpenROAD with OpenROAD-flow-scripts under $FLOW_HOME, Magic, Netgen and KLayout, the SKY130 PDK under $PDK_ROOT (sky130A with sky130_fd_pr and sky130_fd_sc_hd), Python 3, and the sign-off command `signoff`. `signoff` is the project's sign-off and a tool that the project needs: only its last line SIGNOFF PASS means signed off. SIGNOFF OPEN means that everything that failed is on the pending list, signoff/pending. The Python packages (numpy, matplotlib, pytest) are installed by the make targets from requirements.txt.

Two commands do all the set-up and the work on a fresh machine:

```
make         # wake-up simulation at typical: prints frequency, wake-up time and current, writes build/wakeup_tt.png
make test    # the measurement tests, then signoff run on each configuration in signoff/
```

`make` installs the Python packages, builds the sequencer's cosimulation library from rtl/ringclock_seq.sv, draws and extracts the trim DAC and the QFG ring, runs a trim search at tt, 1.6 V and 27 C and then one whole-circuit transient from pd release at the trimmed code, and prints what it measured. `make test` first builds everything that the tests and the sign-off read (`make build`: the cosimulation libraries, the extracted core, the Verilog-A model with OpenVAF, the sequencer's flow and its transistor-level netlist) and is what CI runs (.ci/run). To run one bench at one corner while working, use `signoff sim signoff/ringclock.toml BENCH --corner tt`.

Runs too long for CI are make targets whose results are committed in doc/: `make settle` (a long wake-up at each corner and crossing, doc/settling.rst), `make crossings` (each block bench at the crossings of the supply, temperature and process ranges, doc/crossings.rst), `make curves` (frequency against supply, temperature and code at each corner, doc/curves.csv and two plots), `make model-plots` (the model's frequency against temperature with transistor points) and `make seq-macro` (the sequencer bench's cases on the whole macro on transistors, whose results are in the design notes). `make plots` remakes every plot of the datasheet.

![Wake-up at typical](doc/wakeup_tt.png)

The plot is written by `make plots` (ringclock/main.py, the same run as the main job of `make`) at tt, 1.6 V and 27 C, here on commit 29bddac, with the trim DAC and the QFG ring extracted and the other blocks on their schematic. It shows pd, clk_ok and clk_out from power-down to the running clock (code 16, 2.0186 MHz, clk_ok 10.67 us after pd release, 4.685 uA running). The main job runs the sequencer as RTL, so its current leaves out the sequencer's own cells, which the current bench includes (4.98 uA).

## Contents

| Path | What it holds |
|---|---|
| circuit/ | one SPICE subcircuit a block (vtoi, trim_dac, rail_reg, qfg_ring, qfg_bias, level_shifter, clock_gate) and circuit/ringclock.spice, which wires them |
| layout/ | Magic Tcl scripts that draw the trim DAC and the QFG ring from the kit's device generators, and the snapshot script of the layout plots |
| rtl/ringclock_seq.sv | the wake-up sequencer |
| model/ringclock.va | the Verilog-A model of the ring, its bias and the level shifter, for OpenVAF |
| flow/ | the sequencer's stock sky130hd flow: its script, configuration, constraints and timing script |
| bench/ | plain ngspice decks of the block benches and the sequencer bench, the whole-circuit testbench body, the model fit's decks, the jitter decks, the sequencer's d_cosim wrapper, the sequencer bench's stimulus, the Icarus reset testbench, and the configuration of the crossing runs |
| ringclock/ | Python measurements (frequency, period, duty cycle, wake-up time, first gated period, runts, device stress, the sequencer bench's checks), the trim search, the command benches that signoff runs (whole circuit, model fit, jitter, reset test, flow), the conversion of the routed sequencer to SPICE, and the runs outside CI |
| tests/ | pytest tests of the measurements, the stress measurement, the trim search, the sequencer bench's checks, the model fit, the jitter arithmetic, the gate-level conversion and the readings of the flow and reset test; tests/cases/ holds the inputs that the project writes for them (synthetic waveforms written by tests/cases/make_cases.py, small reports and netlists); tests/faults/ holds the planted faults |
| signoff/ | the sign-off configurations (ringclock of kind models, trim_dac and qfg_ring of kind analog), the locked limits, and the pending list |
| doc/ | datasheet, the model's guide, design notes (headroom, stress, the sequencer and design failures), layout notes, design review table, generated tables of the settling, crossing and frequency runs, and plots |

## Benches

Every row of the specification has a bench. The whole-circuit benches (trim, freq, function, wakeup, current, duty, pd_current, supply_step, stress) are command benches in ringclock/benches.py. Each runs every transient that it judges. It first runs its own trim search at 27 C and 1.6 V at the corner being judged, with the corner's mismatch sample where a row asks for samples, and then its own runs of the macro with its sequencer from an operating point in power-down, at the trimmed code. No bench reads a result of another bench or of an earlier run. The trim bench's search measures code 14, which its untrimmed_spread row reads, predicts the landing code from it, and measures the landing and, where it misses by more than half a step, the next code towards 2.00 MHz, so it takes two or three transients. Every other bench's search starts at the code on which every nominal search of the CI run of 29bddac landed (16 at tt, 27 at slow, 5 at fast), and so takes one transient where that code is still within half a step of 2.00 MHz, and more where it is not. A run that measures the steady clock ends a fixed window after clk_ok rises (3 us for the trim search, 6 us for the other benches), so its length follows the corner's own wake-up. Every transient prints its CPU seconds and the time it reached, in the bench's log and in its own, and `make test` ends with a table of the transients and CPU minutes of each bench, read from those logs (ringclock/transients.py), and the sequencer's setup and hold slack at each Liberty corner from the flow bench's log. Benches drive vref through 100 kOhm, pd and the trim pins through sky130_fd_sc_hd__buf_1 cells, and load clk_out with a buf_1 and 50 fF. The wakeup bench pulses pd for 40 ns in a clk_out high phase, judges the restart that follows, and asserts pd again in a low phase, and the supply_step bench steps vdd by 0.3 V in 1 us across the whole range and back while the clock runs. pd_current asserts pd after clk_ok on a macro that has run and averages the supply current from 5 to 10 us after pd, and logs the current against time from pd on. The stress bench runs the macro through a wake-up, a run, 6 us of pd, a second wake-up and pd for good, saves every node that a device of the macro touches (flattened from the netlist that signoff gives, in ringclock/stress.py), and prints the largest voltage between any two terminals of any device and the largest forward bias of any junction, with the device, terminals and time that set each, over the run and over each phase; its rows are the project's stress_max_v (at most 1.95 V) and junction_forward_v (at most 0.3 V) at every corner at -20 and 85 C. The block benches (vtoi_loop, vtoi_start, rail_loop, qfg_tau) are plain decks in bench/. The trim DAC and the QFG ring are simulated from their extracted layout in every bench of signoff/ringclock.toml, the DAC with its parallel unit fingers merged into one instance each (layout/merge_fingers.py), which keeps every extracted capacitor.

The trim search reads clk_raw, which clk_out repeats cycle for cycle once clk_ok is high, and runs at ngspice's default charge tolerance. Every run that judges clk_out runs at chgtol=1e-16, because the clock gate's latch otherwise flips in the solver (see the design notes).

The current and pd_current benches run the routed sequencer on the kit cells' transistors, from build/gates/ringclock_seq.spice (`make seq-netlist`, written from the flow's netlist and SPEF), on the switched rail vseq behind the header, with one wiring capacitor a net. Every other whole-circuit bench runs the sequencer's RTL through d_cosim, and its outputs reach the analog through kit cells on vseq; the trim search of the current bench reads only clk_raw and keeps d_cosim too. The stress bench therefore judges every device of the macro but the sequencer's own cells. pd_current runs code 31 alone: every DAC unit is off in pd whatever the code, and code 0 left 0.8 to 0.9 nA less than code 31 at each corner in the CI run of 223e6c5.

The model bench (ringclock/model_fit.py) runs the V-to-I converter, the trim DAC and the ring rail at codes 0 and 15 and at a second supply and temperature, and the ring with its bias, rail and level shifter at three bias currents and a second temperature, fits the Verilog-A model's parameters at the corner, runs the model through OSDI, and prints model_error_pct: the difference between the model's and the whole circuit's clk_raw frequency at code 16 (bit 4 alone, which the fit never turns on), from its own whole-circuit run. The sequencer bench (bench/seq.sp, checked by ringclock/seq_check.py) runs the model, the transistor clock gate and the sequencer's RTL with a pd stimulus in one d_cosim library, through a pd release, pd mid-count, a release, pd in a clk_out high phase and a last release, and prints its failures. seq_reset compiles an Icarus testbench (bench/seq_reset_tb.sv) that starts every input unknown and counts unknown outputs after reset. flow runs flow/run.sh, which takes rtl/ringclock_seq.sv through the stock sky130hd flow with repair at the ss_n40C_1v28 and ff_n40C_1v95 corners, and times the routed design in one OpenROAD session per corner with a 5% derate; it prints the router's DRC count, the antenna violations, the worst setup and hold slack (each corner's in the log) and the derate read back from the applied constraints. jitter estimates the period jitter from .noise (ringclock/jitter.py): the bias current's noise over one period, and each edge's charge noise from copies of a ring stage held at the levels that its own transient of the running ring gives.
