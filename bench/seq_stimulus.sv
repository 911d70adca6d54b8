// pd stimulus of the sequencer bench

// Every step waits on what the circuit does, never on a fixed time, so the
// cases land where they are meant to whatever the wake-up takes. The inputs
// are sampled on a 10 MHz bench tick, which puts pd 0 to 100 ns after the
// event that it follows. The output is run, the complement of pd, because
// the bridge shows a low output until the first change, which must mean pd.

module seq_stimulus (
  input  logic [4:0] inputs,   // {hold, clk_ok, clk_out, clk_raw, tick}
  output logic [0:0] outputs   // {run}
);

  localparam int unsigned START_TICKS = 10;      // pd held 1 us from time zero
  localparam int unsigned OFF_TICKS = 20;        // each pd pulse lasts 2 us
  localparam int unsigned MID_COUNT_EDGES = 3;   // clk_raw rises after hold falls, so about the 7th cycle
  localparam int unsigned RUN_EDGES = 4;         // clk_raw rises after clk_ok before pd in a high phase

  typedef enum logic [2:0] {
    START, WAIT_HOLD, MID_COUNT, OFF_FIRST, WAIT_OK, HIGH_PHASE, OFF_SECOND, RUNNING
  } step_t;

  logic tick, clk_raw, clk_out, clk_ok, hold;
  logic clk_raw_last, clk_out_last, hold_last;
  logic pd;
  step_t step;
  logic [7:0] ticks;
  logic [7:0] edges;

  assign {hold, clk_ok, clk_out, clk_raw, tick} = inputs;
  assign outputs[0] = !pd;

  initial begin
    step = START;
    pd = 1'b1;
    ticks = '0;
    edges = '0;
    clk_raw_last = 1'b0;
    clk_out_last = 1'b0;
    hold_last = 1'b1;
  end

  always_ff @(posedge tick) begin
    clk_raw_last <= clk_raw;
    clk_out_last <= clk_out;
    hold_last <= hold;
    ticks <= ticks + 1'b1;

    // Count clk_raw rises
    if (clk_raw && !clk_raw_last) begin
      edges <= edges + 1'b1;
    end

    case (step)
      // Release pd after the start
      START: begin
        if (ticks == 8'(START_TICKS - 1)) begin
          pd <= 1'b0;
          step <= WAIT_HOLD;
        end
      end

      // Assert pd mid-count, a few cycles after hold falls
      WAIT_HOLD: begin
        if (!hold && hold_last) begin
          edges <= '0;
          step <= MID_COUNT;
        end
      end
      MID_COUNT: begin
        if (edges == 8'(MID_COUNT_EDGES)) begin
          pd <= 1'b1;
          ticks <= '0;
          step <= OFF_FIRST;
        end
      end
      OFF_FIRST: begin
        if (ticks == 8'(OFF_TICKS - 1)) begin
          pd <= 1'b0;
          step <= WAIT_OK;
        end
      end

      // Assert pd early in a clk_out high phase once the clock runs
      WAIT_OK: begin
        if (!clk_ok) begin
          edges <= '0;
        end else if (edges >= 8'(RUN_EDGES)) begin
          step <= HIGH_PHASE;
        end
      end
      HIGH_PHASE: begin
        if (clk_out && !clk_out_last) begin
          pd <= 1'b1;
          ticks <= '0;
          step <= OFF_SECOND;
        end
      end
      OFF_SECOND: begin
        if (ticks == 8'(OFF_TICKS - 1)) begin
          pd <= 1'b0;
          step <= RUNNING;
        end
      end

      // Run to the end
      default: begin
      end
    endcase
  end

endmodule
