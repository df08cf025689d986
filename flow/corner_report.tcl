# Worst paths at each corner

set report $::env(REPORTS_DIR)/6_corners.rpt
set channel [open $report w]
close $channel

# Write the worst setup and hold path of every group, one corner at a time
foreach corner $::env(CORNERS) {
  foreach {delay check} {max setup min hold} {
    set channel [open $report a]
    puts $channel "\n=========================================================================="
    puts $channel "finish $corner $check"
    puts $channel "--------------------------------------------------------------------------"
    close $channel
    report_checks -path_delay $delay -scenes $corner -format full_clock_expanded >> $report
  }
}
