# The flow's own reports give the worst slack over both corners together, and each corner needs its own.
set filename $::env(REPORTS_DIR)/6_corner_slack.rpt
close [open $filename w]
foreach corner $::env(CORNERS) {
  foreach delay {max min} {
    set report [open $filename a]
    puts $report "corner $corner $delay"
    close $report
    report_checks -scenes $corner -path_delay $delay -format slack_only >> $filename
  }
}
