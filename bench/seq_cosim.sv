// sequencer wrapper for d_cosim

// The shared library that vlnggen builds lists ports in its own order, so
// the sequencer is wrapped with one input vector and one output vector.
// The bridge shows an output only once it changes, so hold leaves as its
// complement (low in reset) and a kit inverter restores it. A pulse on the
// power-up input at the start of a run gives the model the reset edge that
// it never sees while rst_n sits low from time zero.

module seq_cosim (
  input  logic [2:0] inputs,   // {power_up, rst_n, clk}
  output logic [2:0] outputs   // {clk_ok, clk_en, hold_n}
);

  logic hold;

  assign outputs[0] = !hold;

  ringclock_seq sequencer (
    .clk    (inputs[0]),
    .rst_n  (inputs[1] || inputs[2]),
    .hold   (hold),
    .clk_en (outputs[1]),
    .clk_ok (outputs[2])
  );

endmodule
