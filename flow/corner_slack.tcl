# SLACK BY CORNER
# report_worst_slack takes the worst over every corner, so each corner is reported alone as well, in
# the same session and on the same parasitics as 6_finish.rpt.
set report $::env(REPORTS_DIR)/6_finish_corners.rpt
set stream [open $report w]
close $stream

foreach corner $::env(CORNERS) {
  foreach delay {max min} {
    set stream [open $report a]
    puts $stream "\n=========================================================================="
    puts $stream "finish report_checks -path_delay $delay -scenes $corner"
    puts $stream "--------------------------------------------------------------------------"
    close $stream
    report_checks -path_delay $delay -scenes $corner -format slack_only -digits 3 >> $report
  }
}
