# niptag_ringclock

niptag_ringclock is a 2.00 MHz clock macro for a passive UHF RFID sensor tag on SKY130, built at transistor level. It runs from the tag's rectified, limited supply (1.3 to 1.9 V), powers down fully between reader commands, and wakes into a counted, glitch-free clock. It is trimmed once at 27 C and 1.6 V and is designed to hold 2.00 MHz within 8% over supply and -20 to 85 C.

Its frequency is set by a five-stage current-starved ring whose starving gates are quasi-floating: each gate is coupled through a MIM capacitor from the node that drives its stage and rests at its bias line through a pseudo-resistor, so the starving device is boosted during its own edge and idles at low bias between edges. The ring current comes from a V-to-I converter on the tag's 0.6 V reference and a res_high_po resistor, scaled by a 5-bit trim DAC. The ring rail is regulated to the same reference times a divider of the same unit resistor, so the reference and the supply cancel from the frequency.

```
 vref ──┬──► vtoi ──gate_line──► trim_dac ──idac──► qfg_ring ──osc──► level_shifter ──clk_raw──┬──► clock_gate ──► clk_out
        │   (OTA, lvt follower,   (pfet reference,    (bias lines,       (cross-coupled,           │   (dlclkp_1 gate,
        │    R_set = 3 R_u,        base of 34 units,   five QFG stages,   output NOR)              │    drivers,
        │    gate-line follower,   binary units        presets)                                    │    isolation,     ──► clk_ok
        │    start-up)             1 to 16)              ▲ vring                                   │    header, reset)
        └──► rail_reg ───────────────────────────────────┘                                        │        ▲  │
             (OTA, lvt pass device, Miller compensation, 5 R_u divider, 2 pF)                      └──► ringclock_seq
                                                                                                  hold, clk_en, clk_ok
 pd and trim4..trim0 are vdd-level pins; pd opens a power-down switch in every branch
```

## Results

The table is spec/table.md of the `signoff run signoff/ringclock.toml` named below it, on the schematic of every block (no block is drawn yet). Rows marked pending are in signoff/pending with their reasons.

RESULTS_TABLE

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

The datasheet (doc/datasheet.rst) describes operation, power-down and the trim procedure.

## Getting started

The project needs the tools of this machine's image: ngspice 45 with its d_cosim code model and `ngspice vlnggen`, Verilator, the SKY130 PDK under $PDK_ROOT (sky130A with sky130_fd_pr and sky130_fd_sc_hd), Python 3 with numpy, matplotlib and pytest, and the sign-off command `signoff`. `signoff` is the project's sign-off: only its last line SIGNOFF PASS means signed off. SIGNOFF OPEN means that everything that failed is on the pending list, signoff/pending.

Two commands do all the work on a fresh machine:

```
make         # wake-up simulation at typical: prints frequency, wake-up time and current, writes build/wakeup_tt.png
make test    # the measurement tests, then signoff run on each configuration in signoff/
```

`make` builds the sequencer's cosimulation library from rtl/ringclock_seq.sv, runs a trim search at tt, 1.6 V and 27 C and then one 25 us whole-circuit transient from pd release at the trimmed code, and prints what it measured. `make test` is what CI runs (.ci/run, which also installs the Python packages). To run one bench at one corner while working, use `signoff sim signoff/ringclock.toml BENCH --corner tt`.

![Wake-up at typical](doc/wakeup_tt.png)

The plot is written by `make` (ringclock/main.py) from the schematic of every block, at tt, 1.6 V and 27 C. It shows pd, clk_ok and clk_out from power-down to the running clock.

## Contents

| Path | What it holds |
|---|---|
| circuit/ | one SPICE subcircuit a block (vtoi, trim_dac, rail_reg, qfg_ring, level_shifter, clock_gate) and circuit/ringclock.spice, which wires them |
| rtl/ringclock_seq.sv | the wake-up sequencer |
| bench/ | plain ngspice decks of the block benches, the whole-circuit testbench body and the sequencer's d_cosim wrapper |
| ringclock/ | Python measurements (frequency, period, duty cycle, wake-up time, first gated period, runts), the trim search, and the command benches that signoff runs |
| tests/ | pytest tests of the measurements and the trim search; tests/cases/ holds synthetic waveforms written by tests/cases/make_cases.py |
| signoff/ | the sign-off configuration, the locked limits it includes, and the pending list |
| doc/ | datasheet, design notes (headroom and design failures), design review table |

## Benches

Every row of the specification has a bench. The whole-circuit benches (trim, freq, function, wakeup, current, duty, pd_current) are command benches in ringclock/benches.py. Each first runs its own trim search at 27 C and 1.6 V at the corner being judged, with the corner's mismatch sample where a row asks for samples, and then simulates the macro with its sequencer from an operating point in power-down. Benches drive vref through 100 kOhm, pd and the trim pins through sky130_fd_sc_hd__buf_1 cells, and load clk_out with a buf_1 and 50 fF. The block benches (vtoi_loop, vtoi_start, rail_loop, qfg_tau) are plain decks in bench/.

The sequencer runs in every whole-circuit bench as its Verilated RTL through d_cosim, and its outputs reach the analog through kit cells on its switched rail. Its own flip-flops are not on transistors yet, so the current figures leave out their share.
