// gate-level test netlist: two flops, an inverter, an assign, taps and fill
module ringclock_seq (clk, rst_n, hold, clk_en, clk_ok);
  input clk;
  input rst_n;
  output hold;
  output clk_en;
  output clk_ok;
  wire \count[0] ;
  wire _01_;
  wire ok_q;
  sky130_fd_sc_hd__dfrtp_1 \count[0]$_DFF_PN0_  (.CLK(clk), .D(_01_), .RESET_B(rst_n), .Q(\count[0] ));
  sky130_fd_sc_hd__inv_1 _02_ (.A(\count[0] ), .Y(_01_));
  sky130_fd_sc_hd__dfstp_1 hold_q (.CLK(clk), .D(\count[0] ), .SET_B(rst_n), .Q(hold));
  sky130_fd_sc_hd__dfrtn_1 en_q (.CLK_N(clk), .D(clk_ok), .RESET_B(rst_n), .Q(clk_en));
  sky130_fd_sc_hd__dfrtp_1 ok_flop (.CLK(clk), .D(1'b1), .RESET_B(rst_n), .Q(ok_q));
  assign clk_ok = ok_q;
  sky130_fd_sc_hd__tapvpwrvgnd_1 TAP_TAPCELL_ROW_0_0 ();
  sky130_fd_sc_hd__decap_3 FILLER_0_5 ();
  sky130_fd_sc_hd__fill_1 FILLER_0_9 ();
endmodule
