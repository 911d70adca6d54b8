// sequencer wrapper for d_cosim

// The shared library that vlnggen builds lists ports in its own order, so
// the sequencer is wrapped with one input vector and one output vector.
// The bridge shows an output only once it changes, so hold leaves as its
// complement (low in reset) and a kit inverter restores it. A pulse on the
// power-up input at the start of a run gives the model the reset edge that
// it never sees while rst_n sits low from time zero. Until that pulse has
// ended, every output shows its reset value (low), so the model's first
// evaluation sends no edge into the output cells, which sit unpowered on
// vseq in pd (such an edge coupled hold_seq 0.24 V below ground).

module seq_cosim (
  input  logic [2:0] inputs,   // {power_up, rst_n, clk}
  output logic [2:0] outputs   // {clk_ok, clk_en, hold_n}
);

  logic hold, clk_en, clk_ok;
  logic started;

  initial started = 1'b0;
  always_ff @(negedge inputs[2]) started <= 1'b1;

  assign outputs[0] = started && !hold;
  assign outputs[1] = started && clk_en;
  assign outputs[2] = started && clk_ok;

  ringclock_seq sequencer (
    .clk    (inputs[0]),
    .rst_n  (inputs[1] || inputs[2]),
    .hold   (hold),
    .clk_en (clk_en),
    .clk_ok (clk_ok)
  );

endmodule
