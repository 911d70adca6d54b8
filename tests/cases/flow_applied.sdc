###############################################################################
# Created by write_sdc
# excerpt of a timing session, for the flow bench tests
###############################################################################
current_design ringclock_seq
###############################################################################
# Timing Constraints
###############################################################################
create_clock -name clk_raw -period 400.0000 [get_ports {clk}]
set_clock_uncertainty -setup 2.0000 clk_raw
set_clock_uncertainty -hold 0.1000 clk_raw
set_propagated_clock [get_clocks {clk_raw}]
set_input_delay 0.0000 -clock [get_clocks {clk_raw}] -add_delay [get_ports {rst_n}]
set_output_delay 0.0000 -clock [get_clocks {clk_raw}] -min -add_delay [get_ports {clk_en}]
set_output_delay 20.0000 -clock [get_clocks {clk_raw}] -max -add_delay [get_ports {clk_en}]
set_output_delay 0.0000 -clock [get_clocks {clk_raw}] -min -add_delay [get_ports {clk_ok}]
set_output_delay 20.0000 -clock [get_clocks {clk_raw}] -max -add_delay [get_ports {clk_ok}]
set_output_delay 0.0000 -clock [get_clocks {clk_raw}] -min -add_delay [get_ports {hold}]
set_output_delay 20.0000 -clock [get_clocks {clk_raw}] -max -add_delay [get_ports {hold}]
set_max_delay\
    -from [get_ports {rst_n}] 100.0000
set_false_path -hold\
    -from [get_ports {rst_n}]
###############################################################################
# Environment
###############################################################################
set_load -pin_load 0.0200 [get_ports {clk_en}]
set_load -pin_load 0.0200 [get_ports {clk_ok}]
set_load -pin_load 0.0200 [get_ports {hold}]
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_1 -pin {Y} -input_transition_rise 0.0000 -input_transition_fall 0.0000 [get_ports {clk}]
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_1 -pin {Y} -input_transition_rise 0.0000 -input_transition_fall 0.0000 [get_ports {rst_n}]
set_timing_derate -early 0.9500
set_timing_derate -late 1.0500
###############################################################################
# Design Rules
###############################################################################
set_max_transition 1.5000 [current_design]
