# worst slack of each path group at each corner, on the final extraction
set report $::env(REPORTS_DIR)/6_corner_slack.rpt
file delete $report
foreach corner $::env(CORNERS) {
  foreach {check delay} {setup max hold min} {
    set stream [open $report a]
    puts $stream "$corner $check"
    close $stream
    report_checks -scenes $corner -path_delay $delay -format slack_only -digits 4 >> $report
  }
}
