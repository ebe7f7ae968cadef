#!/usr/bin/env tclsh
# Logic bench of the code register and decoder around the model, in Icarus
# Usage: logic.tcl [--dir DIR] | logic.tcl --transcript FILE

package require Tcl 8.6

set root [file dirname [file dirname [file normalize [info script]]]]
set sources {
    rtl/ikatrim_ctrl.sv
    rtl/ikatrim_decode.sv
    rtl/ikatrim_logic.sv
    model/ikatrim.sv
    benches/logic/tb_ikatrim_logic.sv
}
set figures {failures reset_unknown_outputs}

proc fail {message} {
    puts stderr "logic: $message"
    exit 1
}

# Output and exit status of a command, killed after the given seconds
proc run {seconds args} {
    set status [catch {exec -ignorestderr timeout $seconds {*}$args 2>@1} output options]
    if {$status} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            fail "[lindex $args 0] did not run: $output"
        }
        regsub {\n?child process exited abnormally$} $output {} output
        set status [lindex $code 2]
        if {$status == 124} {
            fail "[lindex $args 0] timed out after $seconds s"
        }
    }
    return [list $status $output]
}

# Figures of a simulator transcript, or an error naming the first bad line.
# Besides the two figures, only the bench's own "logic: " reports may appear.
proc parse {text} {
    global figures
    set values [dict create]
    set number 0
    foreach line [split [string trimright $text \n] \n] {
        incr number
        if {[regexp {^logic\.(\w+) = (\d+)$} $line -> name value] && $name in $figures} {
            if {[dict exists $values $name]} {
                error "line $number: logic.$name printed twice"
            }
            dict set values $name $value
        } elseif {![string match "logic: *" $line]} {
            error "line $number: unparsed: $line"
        }
    }
    foreach name $figures {
        if {![dict exists $values $name]} {
            error "no logic.$name line"
        }
    }
    return $values
}

# Options
set dir [expr {[info exists env(SIGNOFF_DIR)] ? $env(SIGNOFF_DIR) : "$root/build/logic_bench"}]
set transcript ""
if {[llength $argv] % 2} {
    fail "option [lindex $argv end] needs a value"
}
foreach {option value} $argv {
    switch -- $option {
        --dir        {set dir $value}
        --transcript {set transcript $value}
        default      {fail "unknown option $option"}
    }
}

# Simulation
if {$transcript ne ""} {
    if {[catch {open $transcript} channel]} {
        fail "cannot read $transcript"
    }
    set output [read $channel]
    close $channel
} else {
    file mkdir $dir
    set files {}
    foreach source $sources {
        if {![file exists $root/$source]} {
            fail "$source is missing"
        }
        lappend files $root/$source
    }
    lassign [run 120 iverilog -g2012 -o $dir/tb_ikatrim_logic.vvp {*}$files] status output
    if {$status != 0} {
        fail "iverilog exit $status\n$output"
    }
    if {$output ne ""} {
        puts stderr $output
    }
    lassign [run 120 vvp -n $dir/tb_ikatrim_logic.vvp] status output
    if {$status != 0} {
        fail "vvp exit $status\n$output"
    }
}

# Figures
if {[catch {parse $output} values]} {
    fail "$values\n$output"
}
foreach line [split [string trimright $output \n] \n] {
    if {[string match "logic: *" $line]} {
        puts stderr $line
    }
}

# signoff puts the bench's name in front, so logic.failures is printed as failures
foreach name $figures {
    puts "$name = [dict get $values $name]"
}
