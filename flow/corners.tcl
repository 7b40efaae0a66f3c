# =============================================================================
# corners.tcl  final setup and hold slack of each corner
# =============================================================================

# The stock final report gives the worst over all corners only. This hook
# runs after extraction and adds one report with each corner on its own.
set report $::env(REPORTS_DIR)/6_corners.rpt
set channel [open $report w]
close $channel

foreach corner $::env(CORNERS) {
    foreach {check delay} {setup max hold min} {
        set channel [open $report a]
        puts $channel "\n=========================================================================="
        puts $channel "finish $corner $check"
        puts $channel "--------------------------------------------------------------------------"
        close $channel
        report_checks -path_delay $delay -scenes $corner -format slack_only -digits 4 >> $report
    }
}
