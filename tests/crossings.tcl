# Tests of scripts/crossings.tcl, inputs in tests/cases/crossings
set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set cases [file join $here cases crossings]
source [file join $root scripts crossings.tcl]

source [file join $here checks.tcl]
proc check {name got want} {
    if {$got eq $want} { pass $name } else { miss $name "got '$got', expected '$want'" }
}

# figures of one run, both logs, junk and a garbled number left out
set figures [crossings::figures [list [file join $cases run.log] [file join $cases post.log]]]
check figures_names [dict keys $figures] {ihigh ilow fs_ua fs_change_lsb offset_31_mv settle_us settle_worst_us}
check figures_meas_value [dict get $figures ihigh] 1.023451e-04
check figures_negative [dict get $figures offset_31_mv] -2.5e-01
check figures_post [dict get $figures settle_worst_us] 2.5166
check figures_missing_log [dict size [crossings::figures [list [file join $cases no_such.log]]]] 0

# run folders of a bench at a corner, a row's own setting labelled after the bench
set runs [crossings::runs [file join $cases spec] compliance fs_hot]
check runs_labels [dict keys $runs] {compliance compliance@vdd_1.62}
check runs_setting_folder [file tail [dict get $runs compliance@vdd_1.62]] fs_hot_vdd_1.62
check runs_none [crossings::runs [file join $cases spec] compliance ss_hot] {}

# the wide table keeps a setting with a dot in its label whole
set results [dict create]
foreach {label run} $runs {
    dict set results fs_hot $label [crossings::figures [list [file join $run run.log]]]
}
set md [file join [file dirname $cases] .. .. build crossings_test.md]
file mkdir [file dirname $md]
crossings::write_markdown $md {fs_hot} $results
set fh [open $md r]; set table [read $fh]; close $fh
check markdown_setting_row [lindex [split [string trim $table] "\n"] end] {| compliance@vdd_1.62.fs_change_lsb | 0.33 |}

# corners of the configuration itself, in order
check corners_order [crossings::corners [file join $cases corners.toml]] {ff_hot_low_supply sf_cold}
refused corners_none "no ??corner?? with a name" { crossings::corners [file join $cases no_corners.toml] }
refused corners_missing_file "cannot open" { crossings::corners [file join $cases no_such.toml] }

# the runner's own checks, which fail before anything runs
refused main_unknown_corner "is not a corner" {
    crossings::main [list --corners tt [file join $cases corners.toml] /tmp/crossings_test offset]
}
refused main_too_many_cores "one or two cores" {
    crossings::main [list -j 4 [file join $cases corners.toml] /tmp/crossings_test offset]
}
refused main_no_bench "usage" { crossings::main [list [file join $cases corners.toml] /tmp/crossings_test] }

puts "crossings: $npass passed, $nfail failed"
exit [expr {$nfail ? 1 : 0}]
