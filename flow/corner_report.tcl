# Worst setup and hold slack of each corner, one table per corner and check, read by pudex/flow.py
set report $::env(REPORTS_DIR)/6_finish_corners.rpt
close [open $report w]

foreach corner $::env(CORNERS) {
  foreach {check delay} {setup max hold min} {
    set out [open $report a]
    puts $out "== $corner $check"
    close $out
    report_checks -path_delay $delay -scenes $corner -format slack_only >> $report
    report_checks -path_delay $delay -scenes $corner -group_path_count 1 \
      -format full_clock_expanded >> $report
  }
}
