# CONSTRAINT CHECK AND WORST PATHS BY CORNER
# Run after the final report's extraction, so the paths carry the routed parasitics.
check_setup -verbose > $::env(REPORTS_DIR)/6_check_setup.rpt

set report_file $::env(REPORTS_DIR)/6_corner_slack.rpt
set output_file $::env(REPORTS_DIR)/6_output_hold.rpt
file delete $report_file $output_file
foreach corner $::env(CORNERS) {
  foreach delay {max min} {
    report_checks -path_delay $delay -scenes $corner -format full_clock_expanded -digits 4 >> $report_file
  }
  report_checks -path_delay min -scenes $corner -to [all_outputs] -format full_clock_expanded -digits 4 >> $output_file
}
