* ringclock_model with the sequencer, driven as the macro's testbench drives the macro

* Supply
Vdd vdd 0 {vdd}

* pd and the trim pins through kit buffers
Vpd_source pd_source 0 PWL(0 {vdd} {t_release} {vdd} {t_release + 1n} 0)
Xpd_driver pd_source 0 0 vdd vdd pd sky130_fd_sc_hd__buf_1
Vtrim4_source trim4_source 0 {vdd * trim_bit4}
Vtrim3_source trim3_source 0 {vdd * trim_bit3}
Vtrim2_source trim2_source 0 {vdd * trim_bit2}
Vtrim1_source trim1_source 0 {vdd * trim_bit1}
Vtrim0_source trim0_source 0 {vdd * trim_bit0}
Xtrim4_driver trim4_source 0 0 vdd vdd trim4 sky130_fd_sc_hd__buf_1
Xtrim3_driver trim3_source 0 0 vdd vdd trim3 sky130_fd_sc_hd__buf_1
Xtrim2_driver trim2_source 0 0 vdd vdd trim2 sky130_fd_sc_hd__buf_1
Xtrim1_driver trim1_source 0 0 vdd vdd trim1 sky130_fd_sc_hd__buf_1
Xtrim0_driver trim0_source 0 0 vdd vdd trim0 sky130_fd_sc_hd__buf_1

* Model, with the card that the fit wrote
.include "card.spice"
Nmodel vdd 0 pd hold trim4 trim3 trim2 trim1 trim0 clk_raw ringclock_card

* clk_raw into the clock gate's input inverter and its wire
Cw_clk_raw clk_raw 0 8f
XLP clk_rawb clk_raw vdd vdd sky130_fd_pr__pfet_01v8_hvt L=0.15 W=0.84 nf=1 ad=0.24 as=0.24 pd=2.26 ps=2.26
XLN clk_rawb clk_raw 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.42 nf=1 ad=0.12 as=0.12 pd=1.42 ps=1.42

* Sequencer as in the ring bench, reset released 0.5 us after pd
Vreset_source reset_source 0 PWL(0 0 {t_release + 0.5u} 0 {t_release + 0.5u + 1n} {vdd})
Xreset_driver reset_source 0 0 vdd vdd rst_n sky130_fd_sc_hd__buf_1
Xseq vdd 0 clk_raw rst_n hold clk_en clk_ok ringclock_seq
Cw_hold hold 0 10f
Cw_clk_ok clk_ok 0 5f
