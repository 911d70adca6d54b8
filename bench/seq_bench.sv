// sequencer bench logic for d_cosim

// ngspice 45 crashes with two d_cosim instances in one circuit, so the
// sequencer's wrapper and the bench's pd stimulus share one library. The
// stimulus watches the sequencer's own hold.

module seq_bench (
  input  logic [5:0] inputs,   // {power_up, rst_n, clk_raw, tick, clk_out, clk_ok}
  output logic [3:0] outputs   // {clk_ok, clk_en, hold_n, run}
);

  logic power_up, rst_n, clk_raw, tick, clk_out, clk_ok;

  assign {power_up, rst_n, clk_raw, tick, clk_out, clk_ok} = inputs;

  seq_cosim sequencer (
    .inputs  ({power_up, rst_n, clk_raw}),
    .outputs (outputs[3:1])
  );

  // Use the sequencer's hold, which reads low until the power-up pulse ends
  seq_stimulus stimulus (
    .inputs  ({!outputs[1], clk_ok, clk_out, clk_raw, tick}),
    .outputs (outputs[0:0])
  );

endmodule
