# Worst paths of each corner on the routed controller

set report [file join $::env(REPORTS_DIR) 6_corner_checks.rpt]
set channel [open $report w]
puts $channel "corners $::env(CORNERS)"
close $channel

# Setup and hold, one corner at a time
foreach corner $::env(CORNERS) {
  foreach {check delay} {setup max hold min} {
    set channel [open $report a]
    puts $channel "\n== $check $corner"
    close $channel
    report_checks -path_delay $delay -corner $corner -digits 4 >> $report
  }
}
