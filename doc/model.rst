ringclock Verilog-A model
=========================

ringclock_model (model/ringclock.va) stands in for the macro's analog core in logic and system simulations. It integrates the ring's phase at a frequency that it computes from the supply, the temperature and the trim code with the equations of the design, and drives clk_raw from that phase. The sequencer, the clock gate and clk_ok stay outside the model, as in the macro, so a wake-up to clk_ok is the model's bias wake-up plus 16 of its cycles counted by the sequencer.

The model has no events (no cross, timer, transition, idtmod, absdelay or @ blocks), because these compile in OpenVAF and give wrong results in ngspice's OSDI. The phase is carried as a point on the unit circle (two internal nodes that rotate at 2 pi f and are pulled back to radius one), so it stays bounded over any run length, and $bound_step holds each period to at least 64 time steps.

You build it with `make model`, which runs OpenVAF and writes build/model/ringclock.osdi.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Behaviour
   * - vdd, vss
     - supply
     - set the output swing and, through the DAC and rail line regulation, the frequency
   * - pd
     - input
     - high holds clk_raw low and clears the bias wake-up, through a 15 ns filter (t_pd) as in the macro's analog blocks
   * - hold
     - input
     - high while the QFG presets are closed (the sequencer releases it at the 4th cycle)
   * - trim4..trim0
     - input
     - trim code, trim4 the MSB
   * - clk_raw
     - output
     - full-swing clock from vss to vdd through rout

Every input is read through a tanh about vdd/2 with a width of 50 mV and draws no current. You load the model in ngspice as follows.

::

   .control
   pre_osdi build/model/ringclock.osdi
   .endc
   Nmodel vdd vss pd hold trim4 trim3 trim2 trim1 trim0 clk_raw ringclock_card
   .model ringclock_card ringclock_model rset=1.252e6 n_base=34.09 ...

Equations
---------

The V-to-I converter sets the reference current from the 0.6 V reference over R_set, and the trim DAC scales it by the number of units that are on. R_set follows the kit's temperature coefficients of res_high_po.

::

   R_set(T) = rset (1 + tc1 (T - tnom) + tc2 (T - tnom)^2)
   I_unit   = vref / (n_ref R_set(T))
   I_dac    = (n_base + code) I_unit (1 + dac_line (vdd - vdd_fit))

The ring runs from its regulated rail. Each period moves a charge that scales with the rail voltage (the trip points are fractions of the rail) and is delivered by the boosted starving current, plus a fixed time of the switch devices and their thresholds.

::

   vring    = vring_fit + rail_line (vdd - vdd_fit)
   period   = q_ring (1 + tc_ring (T - temp_fit)) (vring / vring_fit) / I_dac + t_switch

While hold is high the frequency is hold_ratio times the settled one. After hold falls, the QFG gates leave their preset level and the frequency dips and recovers as dip (exp(-t / tau_qfg) - exp(-t / tau_rise)), with two internal nodes that follow hold with tau_rise and tau_qfg. After pd falls, the ring starts t_bias later.

.. list-table::
   :header-rows: 1

   * - Parameter
     - Unit
     - Source
   * - vref, n_ref
     - V, fingers
     - design (0.6 V, 36 reference fingers)
   * - tnom, tc1, tc2
     - C, 1/K, 1/K^2
     - kit values of res_high_po (30 C, 0.514e-3, 1.22e-6)
   * - rset, n_base
     - Ohm, units
     - DAC current at codes 0 and 15
   * - dac_line
     - 1/V
     - DAC current at code 15 at a second supply
   * - vring_fit, rail_line
     - V, V/V
     - rail operating points at both supplies
   * - q_ring, t_switch
     - C, s
     - ring frequency at three bias currents
   * - tc_ring
     - 1/K
     - ring frequency at a second temperature
   * - hold_ratio, dip, tau_rise, tau_qfg
     - 1, 1, s, s
     - ring cycles before and after hold falls
   * - t_bias
     - s
     - DAC wake-up plus the ring's first edge
   * - vdd_fit, temp_fit
     - V, C
     - point of the fit
   * - t_pd
     - s
     - design (R_u / 8 into 0.3 pF, 15 ns)
   * - rout, sharpness, logic_width, points, t_clear
     - Ohm, 1, V, 1, s
     - output and numerics (1 kOhm, 20, 50 mV, 64, 20 ns)

The defaults in model/ringclock.va are the card fitted at tt (1.6 V, 27 C). For another corner you take the card that the bench prints there.

Fit
---

The model bench (`python3 -m ringclock.model_fit`, the bench model of signoff/ringclock.toml) fits a card at the corner being judged and judges the model against the transistor circuit. Every simulation runs through the models and the extracted core that signoff gives.

1. The V-to-I converter and trim DAC (bench/model_bias.sp), loaded by a copy of the ring's bias diode stack, give the DAC current at codes 0 and 15 from operating points, code 15 at a second supply (1.9 V, or 1.3 V at fast) and at a second temperature (85 C, or -20 C at fast), the rail at both supplies, and the DAC's wake-up at code 16.
2. The ring with its gate-line bias block, rail and level shifter (bench/model_ring.sp) is fed from a bench current source with 1 GOhm across it and from a copy of the DAC's reference device. hold is set low at the 4th clk_raw edge. The current is held 14 us at the model's current for code 16 and then stepped to that of codes 0 and 31. A second run at the second temperature gives tc_ring.
3. The model runs with the card at code 16 (bench/model_run.sp), with the sequencer's cosimulation releasing hold and raising clk_ok.
4. The whole circuit runs once at code 16 from power-down, as the trim search runs it.

The judged figure, model_error_pct, is the difference between the model's and the whole circuit's clk_raw frequency at code 16, read from 0.3 to 3.3 us after clk_ok, in percent of the whole circuit's. The DAC is fitted from codes 0 and 15, which never turn bit 4 on, while code 16 turns on bit 4 alone. Bit 4's weight of 16 units is therefore a design value in the model that only the judged figure tests, and a slip of any bit's weight moves the judged figure by 16/50 of the slip in the DAC current (a bit-4 finger drawn 10% short moves it by about 3%). The planted fault of the sign-off gives bit 4 nine finger pairs instead of eight in the schematic and the layout alike, and the bench then reads 3.71% at tt (2.0115 MHz for the model against 2.0889 MHz for the circuit), against the limit of 2%.

The bench also prints the wake-up from pd release to clk_ok of the model and of the transistors. It is informative and judged by no row.

Results
-------

From `signoff sim signoff/ringclock.toml model --corner CORNER --samples 0` on the working tree over commit 5b4b4cc, with the trim DAC and the QFG ring extracted. Every transient of the bench, the whole-circuit run included, runs at ngspice's default maximum step of 10 ns, which reads the ring's frequency low, so model_error_pct is the agreement at that step and not against a resolved circuit run. The CPU time is that of every simulation of the bench, the whole-circuit run included.

.. list-table::
   :header-rows: 1

   * - Corner
     - Model (MHz)
     - Transistors (MHz)
     - model_error_pct
     - Wake-up, model (us)
     - Wake-up, transistors (us)
     - CPU (s)
   * - tt, 1.6 V, 27 C
     - 2.01242
     - 2.01521
     - 0.138
     - 12.37
     - 10.66
     - 57.1
   * - slow, 1.3 V, -20 C
     - 1.57689
     - 1.58705
     - 0.641
     - 15.49
     - 15.71
     - 57.7
   * - fast, 1.9 V, 85 C
     - 2.48481
     - 2.51149
     - 1.062
     - 8.68
     - 7.36
     - 64.8

The model reads low at every corner. At fast about 0.25% of it comes from the ring fit (the residual at the code-16 current) and the rest from the settling after hold falls, which the ring bench shows slower than the whole circuit does. The model's wake-up is up to 1.7 us late, because its four cycles with hold high run at hold_ratio (0.68 at tt), the mean of the ring bench's first cycles while its gate lines build.

Temperature
-----------

.. image:: model_temperature.png

The figure is written by `make model-plots` (ringclock/model_plots.py), here from its run on the working tree over commit 5b4b4cc, which took 5.8 minutes on one thread. At each corner the card is fitted as the bench fits it, at the corner's own supply and temperature, and the lines give the model's settled frequency at code 16 against temperature at 1.3, 1.6 and 1.9 V. The points are whole-circuit transients on the transistor schematic with the extracted core, at code 16 and the corner's supply, read 0.3 to 3.3 us after clk_ok. The points are read while the QFG gates still settle, so they lie up to about 0.5% below the settled lines at the fit temperature.

Away from the fit temperature the model's settled frequency differs from the transistor points by +1.36% (tt, -20 C), -0.22% (tt, 85 C), -1.10% (slow, 27 C), +0.07% (slow, 85 C), +0.10% (fast, -20 C) and -0.51% (fast, 27 C). tc_ring is a straight line through two temperatures, and the ring's own drift is curved, so the largest differences lie at the temperature that the fit does not read.
