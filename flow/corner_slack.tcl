# worst slack at each corner, beside the flow's worst over both
set report [open $::env(REPORTS_DIR)/6_corner_slack.rpt w]
puts $report "corner setup_ns hold_ns"
foreach corner $::env(CORNERS) {
    puts $report [format "%s %.4f %.4f" $corner \
        [worst_slack -corner $corner -max] [worst_slack -corner $corner -min]]
}
close $report
