// ringclock wake-up sequencer

module ringclock_seq #(
  parameter int unsigned HOLD_CYCLES = 4,
  parameter int unsigned OK_CYCLES   = 16
) (
  input  logic clk,
  input  logic rst_n,
  output logic hold,
  output logic clk_en,
  output logic clk_ok
);

  localparam int unsigned WIDTH = $clog2(OK_CYCLES + 1);

  logic [WIDTH-1:0] count;

  // Count ring cycles and stop at the last one
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      count <= '0;
    end else if (count != WIDTH'(OK_CYCLES)) begin
      count <= count + 1'b1;
    end
  end

  // Release the QFG presets, then report the clock good
  always_ff @(posedge clk or negedge rst_n) begin
    if (!rst_n) begin
      hold   <= 1'b1;
      clk_ok <= 1'b0;
    end else begin
      if (count == WIDTH'(HOLD_CYCLES - 1)) begin
        hold <= 1'b0;
      end
      if (count == WIDTH'(OK_CYCLES - 1)) begin
        clk_ok <= 1'b1;
      end
    end
  end

  // Open the clock gate in the low phase
  // The gate's latch then takes the new enable while it is transparent and never
  // holds a value that differs from its input, and the first gated pulse is still
  // the whole high phase after clk_ok.
  always_ff @(negedge clk or negedge rst_n) begin
    if (!rst_n) begin
      clk_en <= 1'b0;
    end else begin
      clk_en <= clk_ok;
    end
  end

endmodule
