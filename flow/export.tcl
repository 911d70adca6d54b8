# Routed netlist of ringclock_seq

read_db $::env(FLOW_ODB)

# Keep fill, tap and decap cells and their supply pins
write_verilog -include_pwr_gnd $::env(FLOW_NETLIST)
