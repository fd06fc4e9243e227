# CONSTRAINT CHECK AND WORST PATHS BY CORNER
# Run after the final report's extraction, so the paths carry the routed parasitics.
check_setup -verbose > $::env(REPORTS_DIR)/6_check_setup.rpt

set report_file $::env(REPORTS_DIR)/6_corner_slack.rpt
file delete $report_file
foreach corner $::env(CORNERS) {
  foreach delay {max min} {
    report_checks -path_delay $delay -scenes $corner -format full_clock_expanded -digits 4 >> $report_file
  }
}
