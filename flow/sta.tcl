# ------------------------------------------------------------------------------
# sta.tcl: routed controller timed at one library corner
# ------------------------------------------------------------------------------

read_db      $::env(TESTCTL_ODB)
read_liberty $::env(TESTCTL_LIB)

set ::clock_tree_built 1
read_sdc  $::env(TESTCTL_SDC)
read_spef $::env(TESTCTL_SPEF)

report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3
check_setup -verbose

puts "setup_slack_ns [sta::format_time [sta::worst_slack_cmd max] 4]"
puts "hold_slack_ns [sta::format_time [sta::worst_slack_cmd min] 4]"
