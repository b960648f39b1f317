# ---------------------------------------------------------------------------
# corner_report.tcl  Slack by check type and corner after the final report
# ---------------------------------------------------------------------------

# The stock report gives one worst slack over both corners and folds
# recovery and removal into setup and hold. This table keeps them apart,
# and the paths below show the synchronised reset checks in full.
set ::sta_recovery_removal_checks_enabled 1

set table [file join $::env(REPORTS_DIR) 6_corners.rpt]
set paths [file join $::env(REPORTS_DIR) 6_async_paths.rpt]
close [open $table w]
close [open $paths w]

foreach corner $::env(CORNERS) {
  foreach check {max_delay min_delay recovery removal} {
    set stream [open $table a]
    puts $stream "== $corner $check"
    close $stream
    report_check_types -$check -scenes $corner -format slack_only -digits 4 >> $table
  }
  report_check_types -recovery -removal -scenes $corner -verbose -digits 4 >> $paths
}
