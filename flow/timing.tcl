# Timing of the routed ringclock_seq at one Liberty corner

set reports $::env(FLOW_REPORTS)

# Load the routed design with this corner's Liberty only
read_db $::env(FLOW_ODB)
read_liberty $::env(FLOW_LIB)
read_sdc $::env(FLOW_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(FLOW_SPEF)
set_cmd_units -time ns -capacitance pF

# Record the constraints as the timer holds them
write_sdc $reports/applied.sdc

# Report the worst paths and anything left unconstrained
report_checks -path_delay max -group_path_count 5 -format full_clock_expanded -fields {slew cap net} -digits 4 > $reports/setup.rpt
report_checks -path_delay min -group_path_count 5 -format full_clock_expanded -fields {slew cap net} -digits 4 > $reports/hold.rpt
check_setup -verbose > $reports/check_setup.rpt

# Name the libraries that this session timed with
foreach library [get_libs *] {
  puts "timing: library [get_name $library]"
}
