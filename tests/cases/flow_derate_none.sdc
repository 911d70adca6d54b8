create_clock -name clk_raw -period 400.0000 [get_ports {clk}]
set_max_transition 1.5000 [current_design]
