# sar_ctrl timing at one Liberty corner

# Load the routed design with one corner's views
read_liberty $::env(TIMING_LIB)
read_db $::env(TIMING_ODB)
read_sdc $::env(TIMING_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(TIMING_SPEF)

# Report the worst paths and the electrical limits
report_checks -path_delay max -fields {slew cap input_pins} -digits 3
report_checks -path_delay min -fields {slew cap input_pins} -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators

# Stop on unconstrained endpoints, missing clocks or loops
if {![check_setup -verbose]} {
  error "timing: check_setup found problems in the constraints"
}

# Print the figures
puts "setup_slack_ns = [format %.4f [worst_slack -max]]"
puts "hold_slack_ns = [format %.4f [worst_slack -min]]"
