# ----------------------------------------------------------------------------
# corner_slack.tcl   Worst slack of each path group at each corner
# ----------------------------------------------------------------------------
set report_file $::env(REPORTS_DIR)/6_corner_slack.rpt
close [open $report_file w]

foreach corner $::env(CORNERS) {
  foreach check {max min} {
    set report [open $report_file a]
    puts $report "\n$corner, $check delay"
    close $report
    report_checks -path_delay $check -scenes $corner -format slack_only -digits 3 >> $report_file
  }
}
