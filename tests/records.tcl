# Tests of scripts/records.tcl, inputs in tests/cases/records
set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set cases [file join $here cases records]
source [file join $root scripts records.tcl]

source [file join $here checks.tcl]
# three seeds, the worst in the middle, figures in either order in a log
lassign [records::runs [file join $cases good]] runs failed
near runs_count [llength $runs] 3 0
near runs_failed [llength $failed] 1 0
set dnl {}; foreach run $runs { lappend dnl [dict get $run dnl_max_lsb] }
set s [records::summary $dnl 0.5]
near dnl_worst [dict get $s worst] 0.55 1e-12
near dnl_misses [dict get $s misses] 1 0
near dnl_mean [dict get $s mean] [expr {(0.21 + 0.55 + 0.12) / 3}] 1e-12
near dnl_median [dict get $s median] 0.21 1e-12
near dnl_sigma [dict get $s sigma] 0.2267892 1e-6
set s [records::summary {0.4 1.25 0.7 0.3} 1.0]
near inl_median_even [dict get $s median] 0.55 1e-12
near inl_worst_first [dict get [records::summary {1.25 0.4} 1.0] worst] 1.25 1e-12

# a garbled figure, a missing figure and an empty folder fail
refused garbled "no figures and no error" { records::runs [file join $cases bad] }
refused empty_folder "no runs" { records::runs [file join $cases no_such] }
refused missing_figure "no inl_max_lsb" { records::figures [file join $cases no_inl.log] }

# the page has one row for each corner and figure
set page [file join $root build tests records.rst]
file mkdir [file dirname $page]
records::main [list --commit abc1234 $page tt=[file join $cases good]]
set fh [open $page r]; set text [read $fh]; close $fh
near page_rows [regexp -all -line {^   \* - tt$} $text] 2 0
near page_commit [regexp {at commit abc1234} $text] 1 0
refused main_usage "CORNER=FOLDER" { records::main [list $page [file join $cases good]] }

puts "records: $npass passed, $nfail failed"
