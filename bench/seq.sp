* sequencer bench around the ringclock model

* Supply and bench tick
Vdd vdd 0 {vdd}
Vtick tick 0 PULSE(0 {vdd} 50n 1n 1n 49n 100n)

* Sequencer and pd stimulus
Xlogic vdd 0 vseq tick clk_raw clk_out clk_ok rst_n pd clk_ok_seq clk_en_seq hold_seq seq_logic
.include "$ROOT/build/seq_bench/seq_logic.spice"

* Ring, bias and level shifter as the model, at code 16
Nring vdd 0 pd hold vdd 0 0 0 0 clk_raw ringclock_card
.model ringclock_card ringclock_model

* Clock gate, as in the macro
Xgate vdd 0 pd clk_raw hold_seq clk_en_seq clk_ok_seq vseq rst_n hold clk_out clk_ok clock_gate

* Wire loads and output loads
Cw_clk_raw clk_raw 0 8f
Cw_hold hold 0 10f
Cw_hold_seq hold_seq 0 5f
Xclk_load clk_out 0 0 vdd vdd clk_load sky130_fd_sc_hd__buf_1
Cclk_out clk_out 0 50f
Xok_load clk_ok 0 0 vdd vdd ok_load sky130_fd_sc_hd__buf_1

.save v(pd) v(clk_raw) v(hold) v(xgate.clk_en) v(clk_ok) v(clk_out) v(rst_n)
.option method=gear chgtol=1e-16

.control
tran 2n 45u
set wr_singlescale
set wr_vecnames
option numdgt=9
let clk_en = v(xgate.clk_en)
wrdata seq.dat v(pd) v(clk_raw) v(hold) clk_en v(clk_ok) v(clk_out) v(rst_n)
.endc

.end
