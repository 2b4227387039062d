# Worst slack of each path group at each corner of the final session, beside 6_finish.rpt. The
# flow's own report_worst_slack gives only the worst over all corners.
set corner_report $::env(REPORTS_DIR)/6_finish_corners.rpt
close [open $corner_report w]
foreach corner $::env(CORNERS) {
  foreach delay {max min} {
    set fileId [open $corner_report a]
    puts $fileId "\n=========================================================================="
    puts $fileId "finish report_checks -path_delay $delay -scenes $corner -format slack_only"
    puts $fileId "--------------------------------------------------------------------------"
    close $fileId
    report_checks -path_delay $delay -scenes $corner -format slack_only -digits 4 >> $corner_report
  }
}
