# Worst setup and hold paths of each corner, from the final timing session
set path $::env(REPORTS_DIR)/6_corner_slack.rpt
close [open $path w]
foreach corner $::env(CORNERS) {
    foreach delay {max min} {
        set report [open $path a]
        puts $report "corner $corner $delay"
        close $report
        report_checks -path_delay $delay -corner $corner -format end -digits 4 >> $path
    }
}
