#!/usr/bin/env tclsh
# Transcript reading of scripts/logic.tcl, inputs in tests/cases/logic

set root [file dirname [file dirname [file normalize [info script]]]]
set script $root/scripts/logic.tcl
set cases $root/tests/cases/logic
set passed 0
set failed 0

proc report {name reason} {
    global passed failed
    if {$reason eq ""} {
        puts "PASS $name"
        incr passed
    } else {
        puts "FAIL $name: $reason"
        incr failed
    }
}

# Exit status, standard output and standard error of the script on a transcript
proc transcript {file} {
    global script
    set error_file [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] \
        logic_test_[pid].err]
    set status [catch {exec tclsh $script --transcript $file 2> $error_file} output options]
    if {$status} {
        set code [dict get $options -errorcode]
        set status [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : -1}]
        regsub {\n?child process exited abnormally$} $output {} output
    }
    set channel [open $error_file]
    set errors [read $channel]
    close $channel
    file delete $error_file
    return [list $status $output $errors]
}

# Must exit 0 and print exactly the expected figure lines
proc accepted {name file expected} {
    lassign [transcript $file] status output errors
    if {$status != 0} {
        report $name "exit $status: [string trim $errors]"
    } elseif {$output ne $expected} {
        report $name "printed '$output', expected '$expected'"
    } else {
        report $name ""
    }
}

# Must exit 1, print no figure and give a reason matching the pattern
proc refused {name file pattern} {
    lassign [transcript $file] status output errors
    if {$status != 1} {
        report $name "exit $status, expected 1"
    } elseif {$output ne ""} {
        report $name "printed figures: $output"
    } elseif {![string match *$pattern* $errors]} {
        report $name "reason '[string trim $errors]' lacks '$pattern'"
    } else {
        report $name ""
    }
}

# Figures and their order, with the bench's reports passed to the log
accepted figures $cases/figures.txt "failures = 3\nreset_unknown_outputs = 7"
lassign [transcript $cases/figures.txt] status output errors
report reports_kept [expr {[string match "*load: code 5, expected 7*" $errors] ? "" : "reports not in the log"}]

# Missing, repeated and garbled figures
refused no_reset_figure $cases/no_reset_figure.txt "no logic.reset_unknown_outputs line"
refused figure_twice $cases/figure_twice.txt "logic.failures printed twice"
refused fraction $cases/fraction.txt "line 1: unparsed"
refused unknown_figure $cases/unknown_figure.txt "line 3: unparsed"
refused empty $cases/empty.txt "no logic.failures line"

# A stop or a watchdog after the figures
refused stop $cases/stop.txt "line 3: unparsed"
refused watchdog $cases/watchdog.txt "line 1: unparsed"

# No transcript at all
refused missing_file $cases/nofile.txt "cannot read"

puts "logic: $passed passed, $failed failed"
exit [expr {$failed != 0}]
