# Worst setup and hold slack of each corner, with the final parasitics (read by flow/run_flow.py)
set sta_recovery_removal_checks_enabled 1

set report [open $::env(REPORTS_DIR)/6_corner_slack.rpt w]
foreach corner $::env(CORNERS) {
  puts $report "$corner setup [format %.4f [sta::worst_slack -corner $corner -max]]"
  puts $report "$corner hold [format %.4f [sta::worst_slack -corner $corner -min]]"
}
close $report

check_setup -verbose -unconstrained_endpoints -no_clock -loops > $::env(REPORTS_DIR)/6_check_setup.rpt
