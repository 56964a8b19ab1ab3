# Worst setup and hold slack of each corner, after extraction
set report [open $::env(REPORTS_DIR)/6_corners.rpt w]
foreach corner $::env(CORNERS) {
  puts $report "corner $corner"
  foreach {check delay} {setup max hold min} {
    set path [lindex [find_timing_paths -path_delay $delay -corner $corner -sort_by_slack] 0]
    if { $path == "" } {
      error "no $check path at the $corner corner"
    }
    puts $report "$check slack [sta::format_time [$path slack] 4]"
  }
}
close $report
