# Worst slack at each corner

set corner_report [file join $::env(REPORTS_DIR) 6_corners.rpt]
set channel [open $corner_report w]
close $channel

# list each path group's worst slack, one corner and check at a time
foreach corner $::env(CORNERS) {
    foreach {check side} {setup max hold min} {
        set channel [open $corner_report a]
        puts $channel "corner $corner $check"
        close $channel
        report_checks -path_delay $side -scenes $corner -format slack_only -digits 3 >> $corner_report
    }
}
