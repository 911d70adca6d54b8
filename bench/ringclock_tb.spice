* ringclock testbench body

* Supplies and reference
* The macro has a supply of its own, so i(vdd) leaves out the bench's drivers and loads.
* Both supplies follow the same profile, which steps by 0.3 V in 1 us from t_step on.
Vdd vdd 0 PWL(0 {vdd} {t_step} {vdd} {t_step + 1u} {vdd_1} {t_step + 4u} {vdd_1} {t_step + 5u} {vdd_2}
+ {t_step + 8u} {vdd_2} {t_step + 9u} {vdd_3} {t_step + 12u} {vdd_3} {t_step + 13u} {vdd_4})
Vbench vbench 0 PWL(0 {vdd} {t_step} {vdd} {t_step + 1u} {vdd_1} {t_step + 4u} {vdd_1} {t_step + 5u} {vdd_2}
+ {t_step + 8u} {vdd_2} {t_step + 9u} {vdd_3} {t_step + 12u} {vdd_3} {t_step + 13u} {vdd_4})
Vref_source vref_source 0 {vref}
Rref_source vref_source vref 100k

* Power-down sequence
* pd is released at t_release. With pd_events set, it is pulsed for t_pulse in a clk_out high
* phase 1 us after clk_ok rises, and asserted for good at the start of a low phase 1 us
* after clk_ok rises again.
Vpd_start pd_start 0 PWL(0 {vdd} {t_release} {vdd} {t_release + 10n} {vdd * pd_after})
Vpd_events pd_events 0 {vdd * pd_events}
Apd_sense [pd_start pd_events clk_out clk_ok] [d_start d_events d_clk d_ok] pd_sense
Aok_late d_ok d_ok_late ok_delay
Aarm_high [d_events d_ok_late] d_arm_high pd_and
Aseed_high [d_arm_high d_high] d_high_next pd_or
Aflop_high d_high_next d_clk null null d_high d_high_n pd_flop
Ahigh_mid d_high d_high_mid phase_delay
Ahigh_end d_high_mid d_high_end pulse_delay
Ahigh_end_n d_high_end d_high_end_n pd_inv
Apulse [d_high_mid d_high_end_n] d_pulse pd_and
Aclk_n d_clk d_clk_n pd_inv
Aarm_low [d_high_end d_ok_late] d_arm_low pd_and
Aseed_low [d_arm_low d_low] d_low_next pd_or
Aflop_low d_low_next d_clk_n null null d_low d_low_n pd_flop
Apd_any [d_start d_pulse d_low] d_pd pd_or
Apd_drive [d_pd] [pd_source] pd_drive
.model pd_sense adc_bridge in_low={vdd/2} in_high={vdd/2}
.model pd_drive dac_bridge out_low=0 out_high={vdd} t_rise=1n t_fall=1n
.model ok_delay d_buffer rise_delay=1u fall_delay=1n
.model phase_delay d_buffer rise_delay=100n fall_delay=1n
.model pulse_delay d_buffer rise_delay={t_pulse} fall_delay=1n
.model pd_and d_and
.model pd_or d_or
.model pd_inv d_inverter
.model pd_flop d_dff

* Control pins through kit buffers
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
