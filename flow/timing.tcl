read_db $::env(TIMING_ODB)
foreach liberty $::env(TIMING_LIBERTY) {
  read_liberty $liberty
}
read_sdc $::env(TIMING_SDC)
read_spef $::env(TIMING_SPEF)
set_propagated_clock [all_clocks]

# DERATES
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# PATHS
report_checks -path_delay max -format full_clock_expanded -digits 4
report_checks -path_delay min -format full_clock_expanded -digits 4

# SLACK
# Printed in seconds, so that the figure does not hang on the library's time unit.
puts "worst_setup_s [sta::worst_slack_cmd max]"
puts "worst_hold_s [sta::worst_slack_cmd min]"
