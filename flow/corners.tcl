# worst setup and hold slack at each corner, on the extracted parasitics
set report [open $::env(REPORTS_DIR)/6_corners.rpt w]
foreach corner $::env(CORNERS) {
    puts $report "corner $corner"
    foreach {check delay} {setup max hold min} {
        set worst [lindex [find_timing_paths -corner $corner -path_delay $delay -sort_by_slack] 0]
        if {$worst eq ""} {
            error "no $check path at corner $corner"
        }
        puts $report "$check [sta::format_time [$worst slack] 4]"
    }
}
close $report
