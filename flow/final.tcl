# CORNER REPORTS
# Worst slack of each path group at each corner of the finished layout, and the constraints as the timer
# holds them, for the flow bench to read.
set report [file join $::env(REPORTS_DIR) 6_corners.rpt]
close [open $report w]
foreach corner $::env(CORNERS) {
  foreach delay {max min} {
    set stream [open $report a]
    puts $stream "corner $corner $delay"
    close $stream
    report_checks -path_delay $delay -scenes $corner -format slack_only >> $report
  }
}
write_sdc -no_timestamp [file join $::env(REPORTS_DIR) 6_corners.sdc]

set paths [file join $::env(REPORTS_DIR) 6_corners_paths.rpt]
close [open $paths w]
foreach corner $::env(CORNERS) {
  report_checks -path_delay min_max -scenes $corner -group_path_count 3 -fields {slew cap} >> $paths
}
