# Tests of the report parsing in scripts/flow.tcl, inputs in tests/cases/flow
set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set cases [file join $here cases flow]
source [file join $root scripts flow.tcl]

source [file join $here checks.tcl]
proc check {name body want} {
    if {[catch {uplevel 1 $body} got]} {
        miss $name "error: $got"
    } elseif {$got eq $want} {
        pass $name
    } else {
        miss $name "got '$got', expected '$want'"
    }
}
proc c {f} { file join $::cases $f }

# worst slack over both corners and both checks
check slack_routed_fast_hold {flow::worst_slack [c slack_routed.rpt]} 0.3234
check slack_worst_at_slow_setup {flow::worst_slack [c slack_worst_slow.rpt]} -0.1250
check slack_worst_at_fast_hold {flow::worst_slack [c slack_worst_fast.rpt]} -0.0310

refused slack_missing_file "no such file" { flow::worst_slack [c no_such.rpt] }
refused slack_empty_file "empty file" { flow::worst_slack [c slack_empty.rpt] }
refused slack_one_corner "no setup slack at fast" { flow::worst_slack [c slack_one_corner.rpt] }
refused slack_garbled_number "fast hold slack is not a number" { flow::worst_slack [c slack_garbled.rpt] }
refused slack_twice "fast hold appears twice" { flow::worst_slack [c slack_twice.rpt] }
refused slack_other_corner "unknown corner 'typical'" { flow::worst_slack [c slack_other_corner.rpt] }
refused slack_unconstrained "slow setup slack is not a number" { flow::worst_slack [c slack_unconstrained.rpt] }
refused slack_stock_format "unreadable line" { flow::worst_slack [c slack_stock_format.rpt] }

# router DRC count plus antenna nets, final values only
check violations_clean {flow::violations [c route_clean.json]} 0
check violations_drc_and_antenna {flow::violations [c route_dirty.json]} 5

refused violations_missing_file "no such file" { flow::violations [c no_such.json] }
refused violations_no_antenna "no detailedroute__antenna__violating__nets" { flow::violations [c route_no_antenna.json] }
refused violations_negative "not a count: '-1'" { flow::violations [c route_negative.json] }
refused violations_truncated "not JSON" { flow::violations [c route_truncated.json] }

# arguments are refused before anything runs
refused main_zero_minutes "whole number above 0" { flow::main {--minutes 0} }
refused main_unknown_option "usage" { flow::main {--corner tt} }

puts "flow: $npass passed, $nfail failed"
exit [expr {$nfail ? 1 : 0}]
