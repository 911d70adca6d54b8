* sequencer through d_cosim

* The Verilated sequencer stands in for its gate-level netlist. Its outputs
* leave through kit cells on the switched rail vseq, as the real cells would.
.subckt ringclock_seq vseq vss clk rst_n hold clk_en clk_ok

* Give the model its reset edge
* The d_cosim model sees no reset while rst_n sits low from time zero, so a
* 3 ns pulse at the start of the run stands in for power-up.
Vpower_up power_up vss PWL(0 0 1n {vdd} 2n {vdd} 3n 0)

* Bridge the sequencer
Aseq_in [power_up rst_n clk] [d_power_up d_rst_n d_clk] seq_in
Aseq [d_power_up d_rst_n d_clk] [d_clk_ok d_clk_en d_hold_n] seq_core
Aseq_out [d_clk_ok d_clk_en d_hold_n] [ok_raw en_raw hold_n_raw] seq_out

* Drive through kit cells on vseq
Xok_buf ok_raw vss vss vseq vseq clk_ok sky130_fd_sc_hd__buf_1
Xen_buf en_raw vss vss vseq vseq clk_en sky130_fd_sc_hd__buf_1
Xhold_inv hold_n_raw vss vss vseq vseq hold sky130_fd_sc_hd__inv_1

.model seq_in adc_bridge in_low={vdd/2} in_high={vdd/2}
.model seq_out dac_bridge out_low=0 out_high={vdd} t_rise=0.2n t_fall=0.2n
.model seq_core d_cosim simulation="$ROOT/build/cosim/seq_cosim.so"
.ends ringclock_seq
