# Tests of scripts/zero_code.tcl, inputs in tests/cases/zero_code
set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set cases [file join $here cases zero_code]
source [file join $root scripts zero_code.tcl]

source [file join $here checks.tcl]
# three seeds
set values [zero_code::values [file join $cases good]]
near count [llength $values] 3 0
near lowest [lindex [lsort -real $values] 0] 3.3 1e-12

# a figure printed twice, missing or garbled, and an empty folder fail
refused twice "printed 2 times" { zero_code::values [file join $cases twice] }
refused missing "printed 0 times" { zero_code::values [file join $cases missing] }
refused garbled "is 'nan'" { zero_code::values [file join $cases garbled] }
refused empty_folder "no runs" { zero_code::values [file join $cases no_such] }

# the page: one row a corner, mean, sigma in uA and in LSB, lowest and highest
set page [file join $root build tests zero_code.rst]
file mkdir [file dirname $page]
zero_code::main [list --commit abc1234 $page tt=[file join $cases good] ff_hot=[file join $cases good]]
set fh [open $page r]; set text [read $fh]; close $fh
near page_rows [regexp -all -line {^   \* - (tt|ff_hot)$} $text] 2 0
near page_commit [regexp {at commit abc1234} $text] 1 0
near page_mean [regexp -line {^     - 3\.600$} $text] 1 0
near page_sigma_lsb [regexp -line {^     - 3\.00$} $text] 1 0
refused main_usage "CORNER=FOLDER" { zero_code::main [list $page [file join $cases good]] }

puts "zero_code: $npass passed, $nfail failed"
