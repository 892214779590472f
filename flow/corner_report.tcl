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

# list the paths that fb's high time bounds, from its rising to its falling edge
set half_report [file join $::env(REPORTS_DIR) 6_half_cycle.rpt]
set channel [open $half_report w]
close $channel
foreach corner $::env(CORNERS) {
    foreach {check side} {setup max hold min} {
        set channel [open $half_report a]
        puts $channel "corner $corner $check, fb rise to fb fall"
        close $channel
        report_checks -path_delay $side -scenes $corner -rise_from [get_clocks fb] -fall_to [get_clocks fb] \
            -group_path_count 5 -format end >> $half_report
    }
}
