# One corner of the routed sequencer: worst setup and hold slack with the derate
read_liberty $::env(TIMING_LIBERTY)
read_db $::env(TIMING_ODB)
read_sdc $::env(TIMING_SDC)
read_spef $::env(TIMING_SPEF)
set_propagated_clock [all_clocks]

set_timing_derate -late 1.05 -cell_delay -net_delay
set_timing_derate -early 0.95 -cell_delay -net_delay
set sta_recovery_removal_checks_enabled 1

report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3
report_check_types -violators

puts "corner_endpoints [sta::endpoint_count]"
puts "corner_setup_ns [worst_slack -max]"
puts "corner_hold_ns [worst_slack -min]"
