# Worst setup and hold slack at each corner, on the extracted routed layout
set report [open $::env(REPORTS_DIR)/6_corner_slack.rpt w]
foreach corner $::env(CORNERS) {
    foreach {check side} {setup max hold min} {
        puts $report [format "%s %s %.4f" $corner $check [worst_slack -$side -corner $corner]]
    }
}
close $report
