# derates by delay kind, the least of them 3% (early net delays)
create_clock -name clk_raw -period 400.0000 [get_ports {clk}]
set_timing_derate -early -cell_delay 0.9500
set_timing_derate -early -net_delay 0.9700
set_timing_derate -late -cell_delay 1.0800
set_timing_derate -late -net_delay 1.0500
set_timing_derate -late -cell_check 1.0000
set_timing_derate -early -cell_delay 1.0000 [get_cells {hold$_DFFE_PN1P_}]
