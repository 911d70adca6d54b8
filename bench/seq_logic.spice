* sequencer and pd stimulus through d_cosim

* The sequencer's outputs leave through kit cells on the switched rail vseq, as in the
* macro, and pd comes from the stimulus through a kit inverter. The stimulus releases pd,
* asserts it mid-count and again in a clk_out high phase, and releases it after each
* (bench/seq_stimulus.sv). A 3 ns pulse at the start gives the sequencer its power-up reset.
.subckt seq_logic vdd vss vseq tick clk_raw clk_out clk_ok rst_n pd clk_ok_seq clk_en_seq hold_seq
Vpower_up power_up vss PWL(0 0 1n {vdd} 2n {vdd} 3n 0)
Abench_in [power_up rst_n clk_raw tick clk_out clk_ok] [d_power_up d_rst_n d_clk_raw d_tick d_clk_out d_clk_ok] bench_in
Abench [d_power_up d_rst_n d_clk_raw d_tick d_clk_out d_clk_ok] [d_ok d_en d_hold_n d_run] bench_logic
Abench_out [d_ok d_en d_hold_n d_run] [ok_raw en_raw hold_n_raw run] bench_out

* Drive the macro's pins
Xok_cell ok_raw vss vss vseq vseq clk_ok_seq sky130_fd_sc_hd__buf_1
Xen_cell en_raw vss vss vseq vseq clk_en_seq sky130_fd_sc_hd__buf_1
Xhold_cell hold_n_raw vss vss vseq vseq hold_seq sky130_fd_sc_hd__inv_1
Xpd_driver run vss vss vdd vdd pd sky130_fd_sc_hd__inv_1

.model bench_in adc_bridge in_low={vdd/2} in_high={vdd/2}
.model bench_out dac_bridge out_low=0 out_high={vdd} t_rise=0.2n t_fall=0.2n
.model bench_logic d_cosim simulation="$ROOT/build/seq_bench/seq_bench.so"
.ends seq_logic
