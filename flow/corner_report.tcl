# Worst slack at each corner

# write a report of report_checks at every corner, setup then hold
proc write_checks {path label args} {
    set channel [open $path w]
    close $channel
    foreach corner $::env(CORNERS) {
        foreach {check side} {setup max hold min} {
            set channel [open $path a]
            puts $channel "corner $corner $check$label"
            close $channel
            report_checks -path_delay $side -scenes $corner {*}$args >> $path
        }
    }
}

# list each path group's worst slack, one corner and check at a time
write_checks [file join $::env(REPORTS_DIR) 6_corners.rpt] "" -format slack_only -digits 3

# list the paths that fb's high time bounds, from its rising to its falling edge
write_checks [file join $::env(REPORTS_DIR) 6_half_cycle.rpt] ", fb rise to fb fall" \
    -rise_from [get_clocks fb] -fall_to [get_clocks fb] -group_path_count 5 -format end
