# ----------------------------------------------------------------------------
# slack.tcl  worst slack of the routed controller at one library
# ----------------------------------------------------------------------------

# routed design, one library, extracted wires
read_liberty $::env(SLACK_LIB)
read_db      $::env(SLACK_ODB)
read_spef    $::env(SLACK_SPEF)

# constraints, with the derate of the figures whatever the SDC holds
read_sdc $::env(SLACK_SDC)
set_propagated_clock [all_clocks]
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# checks and paths
puts "check_setup:"
check_setup -verbose
puts "check_setup end"
report_checks -path_delay max -format full_clock_expanded -digits 4
report_checks -path_delay min -format full_clock_expanded -digits 4
puts "setup_worst [sta::format_time [sta::worst_slack_cmd max] 4]"
puts "hold_worst [sta::format_time [sta::worst_slack_cmd min] 4]"
