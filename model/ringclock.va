// ringclock macro, behavioural model

`include "constants.vams"
`include "disciplines.vams"

// The defaults of the fitted parameters are generated values, copied from the card that
// ringclock/model_fit.py printed in `signoff sim signoff/ringclock.toml model --corner tt --samples 0`
// (tt, 1.6 V, 27 C, trim DAC and QFG ring extracted) on the working tree over commit 5b4b4cc.
// Every run of the bench fits its own card and passes it to the model.

module ringclock_model(vdd, vss, pd, hold, trim4, trim3, trim2, trim1, trim0, clk_raw);
  inout vdd, vss;
  input pd, hold, trim4, trim3, trim2, trim1, trim0;
  output clk_raw;
  electrical vdd, vss, pd, hold, trim4, trim3, trim2, trim1, trim0, clk_raw;

  // Oscillator state (cosine and sine of the ring phase), bias wake-up, presets and QFG gates
  electrical cosine, sine, wake, preset, gate, pd_slow;

  // V-to-I converter and trim DAC
  parameter real vref = 0.6 from (0:inf);
  parameter real rset = 1251973.05 from (0:inf);
  parameter real tnom = 30.0;
  parameter real tc1 = 0.514e-3;
  parameter real tc2 = 1.22e-6;
  parameter real n_ref = 36 from (0:inf);
  parameter real n_base = 34.0946593 from (0:inf);
  parameter real dac_line = 0.0100524622;

  // Ring rail
  parameter real vring_fit = 0.999156 from (0:inf);
  parameter real rail_line = 0.000543333333;

  // Ring: period = q_ring / I + t_switch
  parameter real q_ring = 3.13277423e-13 from (0:inf);
  parameter real t_switch = 2.53454065e-08;
  parameter real tc_ring = -0.000817340707;

  // Presets and QFG gate settling: after hold falls the frequency dips by
  // dip (exp(-t / tau_qfg) - exp(-t / tau_rise)) and recovers
  parameter real hold_ratio = 0.679937631 from (0:inf);
  parameter real dip = 2.26949914;
  parameter real tau_rise = 5e-08 from (0:inf);
  parameter real tau_qfg = 1.29108959e-06 from (0:inf);

  // Wake-up
  parameter real t_bias = 2.23520355e-06 from (0:inf);

  // Point of the fit
  parameter real vdd_fit = 1.6 from (0:inf);
  parameter real temp_fit = 27;

  // Output and numerics
  parameter real rout = 1e3 from (0:inf);
  parameter real sharpness = 20 from (0:inf);
  parameter real logic_width = 0.05 from (0:inf);
  parameter real points = 64 from [8:inf);
  parameter real t_clear = 20e-9 from (0:inf);
  parameter real t_pd = 15e-9 from (0:inf);

  real supply, half, power_down, stopped, held, code, temp, dt_nom, r_factor, i_unit, i_dac;
  real vring, q_temp, period_set, f_set, f_run, running, omega, radius, limit;
  real x, y, level, scale, lag;

  analog begin
    scale = 1e-12;
    supply = V(vdd, vss);
    half = supply / 2;

    // Read the logic pins
    power_down = 0.5 * (1 + tanh((V(pd, vss) - half) / logic_width));
    held = 0.5 * (1 + tanh((V(hold, vss) - half) / logic_width));
    code = 16 * 0.5 * (1 + tanh((V(trim4, vss) - half) / logic_width))
         + 8 * 0.5 * (1 + tanh((V(trim3, vss) - half) / logic_width))
         + 4 * 0.5 * (1 + tanh((V(trim2, vss) - half) / logic_width))
         + 2 * 0.5 * (1 + tanh((V(trim1, vss) - half) / logic_width))
         + 0.5 * (1 + tanh((V(trim0, vss) - half) / logic_width));

    // Stop the ring through the analog blocks' pd filter
    // clk_ok falls straight from pd in the macro, ahead of the ring's last edge.
    I(pd_slow) <+ scale * ddt(V(pd_slow)) - scale * (power_down - V(pd_slow)) / t_pd;
    stopped = 0.5 * (1 + tanh((V(pd_slow) - 0.5) / 0.05));

    // DAC current from the reference over R_set
    temp = $temperature - `P_CELSIUS0;
    dt_nom = temp - tnom;
    r_factor = 1 + tc1 * dt_nom + tc2 * dt_nom * dt_nom;
    i_unit = vref / (n_ref * rset * r_factor);
    i_dac = (n_base + code) * i_unit * (1 + dac_line * (supply - vdd_fit));

    // Ring period on the regulated rail
    vring = vring_fit + rail_line * (supply - vdd_fit);
    q_temp = q_ring * (1 + tc_ring * (temp - temp_fit)) * vring / vring_fit;
    period_set = q_temp / i_dac + t_switch;
    f_set = 1 / period_set;

    // Wake-up: a ramp that reaches 1 t_bias after pd falls, then stops
    limit = 0.5 * (1 - tanh((V(wake) - 1.2) / 0.02));
    I(wake) <+ scale * ddt(V(wake)) - scale * ((1 - stopped) * limit / t_bias - stopped * V(wake) / t_clear);
    running = 0.5 * (1 + tanh((V(wake) - 1) / 0.01)) * (1 - stopped);

    // Presets open as hold falls, and the gates follow them with tau_qfg
    I(preset) <+ scale * ddt(V(preset)) - scale * (max(held, stopped) - V(preset)) / tau_rise;
    I(gate) <+ scale * ddt(V(gate)) - scale * (V(preset) - V(gate)) / tau_qfg;
    lag = (tau_qfg - tau_rise) / tau_qfg * (V(gate) - V(preset));
    f_run = f_set * (held * hold_ratio + (1 - held) * (1 - dip * lag));

    // Phase on the unit circle, held at the low point while the ring is stopped
    x = V(cosine);
    y = V(sine);
    omega = 2 * `M_PI * f_run * running;
    radius = 1 - x * x - y * y;
    I(cosine) <+ scale * ddt(x) - scale * (-omega * y + 2 * `M_PI * f_set * radius * x - stopped * (x + 1) / t_clear);
    I(sine) <+ scale * ddt(y) - scale * (omega * x + 2 * `M_PI * f_set * radius * y - stopped * y / t_clear);
    $bound_step(period_set / points);

    // Output through rout
    level = 0.5 * (1 + tanh(sharpness * x)) * (1 - stopped);
    I(clk_raw, vss) <+ (V(clk_raw, vss) - level * supply) / rout;
  end
endmodule
