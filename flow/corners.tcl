# SLACK BY CORNER
# The flow's own reports give the worst slack over both corners only.
set report $::env(REPORTS_DIR)/6_corners.rpt
set channel [open $report w]
foreach corner $::env(CORNERS) {
    foreach {check path_delay} {setup max hold min} {
        puts $channel "Corner: $corner"
        puts $channel "Check: $check"
        close $channel
        report_checks -scenes $corner -path_delay $path_delay -format slack_only -digits 4 >> $report
        set channel [open $report a]
    }
}
close $channel
