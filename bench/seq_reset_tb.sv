// Reset test of ringclock_seq

`timescale 1ns / 1ps

module seq_reset_tb;

  localparam real HALF = 250.0;
  localparam int RUN_CYCLES = 24;

  logic clk;
  logic rst_n;
  wire hold;
  wire clk_en;
  wire clk_ok;

  int samples = 0;
  int unknown = 0;

  ringclock_seq dut (
    .clk    (clk),
    .rst_n  (rst_n),
    .hold   (hold),
    .clk_en (clk_en),
    .clk_ok (clk_ok)
  );

  // Log every output once and count the unknown ones
  task automatic sample(input string phase);
    $display("seq_reset: sample %0t %s hold=%b clk_en=%b clk_ok=%b", $time, phase, hold, clk_en, clk_ok);
    samples += 3;
    unknown += (hold !== 1'b0 && hold !== 1'b1);
    unknown += (clk_en !== 1'b0 && clk_en !== 1'b1);
    unknown += (clk_ok !== 1'b0 && clk_ok !== 1'b1);
  endtask

  initial begin
    $timeformat(-9, 0, "", 0);

    // Power up with every input unknown
    clk = 1'bx;
    rst_n = 1'bx;
    #100;

    // Assert the reset from unknown while the clock wanders
    rst_n = 1'b0;
    #20 sample("reset");
    clk = 1'b1;
    #40 sample("reset");
    clk = 1'bx;
    #40 sample("reset");
    clk = 1'b0;
    #40 sample("reset");
    clk = 1'bx;
    #40 sample("reset");
    clk = 1'b1;
    #40 sample("reset");
    clk = 1'b0;
    #40 sample("reset");
    clk = 1'bx;
    #40 sample("reset");
    clk = 1'b0;
    #40 sample("reset");

    // Release the reset in a low phase, then run a known 2 MHz clock
    rst_n = 1'b1;
    #40 sample("release");
    repeat (RUN_CYCLES) begin
      #(HALF - 40) clk = 1'b1;
      #10 sample("high");
      #(HALF - 10) clk = 1'b0;
      #10 sample("low");
      #30;
    end

    $display("seq_reset: done samples=%0d unknown=%0d", samples, unknown);
    $finish;
  end

endmodule
