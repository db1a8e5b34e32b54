# ----------------------------------------------------------------------------
# corner_slack.tcl   Worst setup and hold path of each corner
# ----------------------------------------------------------------------------

set report $::env(REPORTS_DIR)/6_corner_slack.rpt
close [open $report w]

foreach corner $::env(CORNERS) {
    foreach delay {max min} {
        set stream [open $report a]
        puts $stream "corner $corner $delay"
        close $stream
        report_checks -scenes $corner -path_delay $delay -format end -digits 4 >> $report
    }
}
