# Worst slack of each corner

# Write setup and hold slack per corner, because the stock report gives only the worst of both
set report $::env(REPORTS_DIR)/6_corner_slack.rpt
close [open $report w]
foreach corner $::env(CORNERS) {
  foreach check {max min} {
    set handle [open $report a]
    puts $handle "corner $corner $check"
    close $handle
    report_checks -path_delay $check -scenes $corner -format slack_only >> $report
  }
}
