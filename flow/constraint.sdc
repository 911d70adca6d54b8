# ringclock_seq constraints

# Clock the ring's clk_raw 25% faster than its 2.00 MHz
# clk_en is launched on the falling edge, so its path from clk_ok has half a period.
create_clock -name clk_raw -period 400 [get_ports clk]
set_clock_uncertainty -setup 2.0 [get_clocks clk_raw]
set_clock_uncertainty -hold 0.1 [get_clocks clk_raw]

# Drive both inputs from an inv_1, the strength of the reset inverter
set_driving_cell -lib_cell sky130_fd_sc_hd__inv_1 -pin Y [get_ports {clk rst_n}]

# Load the outputs with the isolation cells and their wires
set_load 0.02 [get_ports {hold clk_en clk_ok}]
set_max_transition 1.5 [current_design]

# Bound the reset release, and leave removal unchecked
# rst_n comes from the macro's own reset inverter, which releases it 0.3 to 1.7 us
# after pd falls and before the ring's first edge, so removal is not timed here.
set_input_delay 0 -clock clk_raw [get_ports rst_n]
set_max_delay 100 -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]

# Leave the isolation cells and the clock gate's latch 20 ns ahead of the rising edge
# clk_en is launched on the falling edge and must reach the latch while it is
# transparent, so all three outputs are budgeted against the next rising edge.
set_output_delay -max 20 -clock clk_raw [get_ports {hold clk_en clk_ok}]
set_output_delay -min 0 -clock clk_raw [get_ports {hold clk_en clk_ok}]

# Derate every cell and net by 5% for on-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05
