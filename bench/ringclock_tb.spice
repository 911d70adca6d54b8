* ringclock testbench body

* Supplies and reference
* The macro has a supply of its own, so i(vdd) leaves out the bench's drivers and loads.
Vdd vdd 0 {vdd}
Vbench vbench 0 {vdd}
Vref_source vref_source 0 {vref}
Rref_source vref_source vref 100k

* Control pins through kit buffers
Vpd_source pd_source 0 PWL(0 {vdd} {t_release} {vdd} {t_release + 10n} {vdd * pd_after} {t_assert} {vdd * pd_after} {t_assert + 10n} {vdd})
Xpd_driver pd_source 0 0 vbench vbench pd sky130_fd_sc_hd__buf_1
Vtrim4_source trim4_source 0 {vdd * trim_bit4}
Vtrim3_source trim3_source 0 {vdd * trim_bit3}
Vtrim2_source trim2_source 0 {vdd * trim_bit2}
Vtrim1_source trim1_source 0 {vdd * trim_bit1}
Vtrim0_source trim0_source 0 {vdd * trim_bit0}
Xtrim4_driver trim4_source 0 0 vbench vbench trim4 sky130_fd_sc_hd__buf_1
Xtrim3_driver trim3_source 0 0 vbench vbench trim3 sky130_fd_sc_hd__buf_1
Xtrim2_driver trim2_source 0 0 vbench vbench trim2 sky130_fd_sc_hd__buf_1
Xtrim1_driver trim1_source 0 0 vbench vbench trim1 sky130_fd_sc_hd__buf_1
Xtrim0_driver trim0_source 0 0 vbench vbench trim0 sky130_fd_sc_hd__buf_1

* Macro
Xdut vdd 0 vref pd trim4 trim3 trim2 trim1 trim0 clk_out clk_ok ringclock

* Output loads
Xclk_load clk_out 0 0 vbench vbench clk_load sky130_fd_sc_hd__buf_1
Cclk_out clk_out 0 50f
Xok_load clk_ok 0 0 vbench vbench ok_load sky130_fd_sc_hd__buf_1
