# Routed timing at one corner

# Load the routed design with this corner's Liberty
read_db $::env(BIST_ODB)
read_liberty $::env(BIST_LIB)
read_sdc $::env(BIST_SDC)
read_spef $::env(BIST_SPEF)
set_propagated_clock [all_clocks]

# Keep what was applied, for the period and derates
write_sdc -no_timestamp $::env(BIST_APPLIED_SDC)

# Stop on any port, register or loop left untimed
if { ![check_setup -verbose] } {
  error "check_setup found untimed logic"
}

# Report the worst paths, the tree and the electrical limits
report_checks -path_delay max -group_path_count 3 -fields {slew cap fanout} -digits 3
report_checks -path_delay min -group_path_count 3 -fields {slew cap fanout} -digits 3
report_clock_skew
report_check_types -max_slew -max_capacitance -max_fanout -violators

# Print the worst slack for build_bist.py
puts "worst_setup_ns [format %.4f [worst_slack -max]]"
puts "worst_hold_ns [format %.4f [worst_slack -min]]"
