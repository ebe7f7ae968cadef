# Phase margin, crossover and DC gain of loop gains
source [file join [file dirname [file normalize [info script]]] measure.tcl]

set usage "tclsh loopgain.tcl \[--vec NAME | --tian V1,I1,V2,I2\] \[--label L\] \[--open-rhp N\] FILE \[\[--label L\] \[--open-rhp N\] FILE ...\]"
measure::main loopgain.tcl {
    set vec t; set tian ""; set label ""; set rhp 0; set runs {}
    for {set i 0} {$i < [llength $argv]} {incr i} {
        set a [lindex $argv $i]
        if {$a in {--vec --tian --label --open-rhp}} {
            if {$i + 1 >= [llength $argv]} { measure::fail "option $a needs a value\nusage: $usage" }
            set [dict get {--vec vec --tian tian --label label --open-rhp rhp} $a] [lindex $argv [incr i]]
        } elseif {[string match --* $a]} {
            measure::fail "unknown option $a\nusage: $usage"
        } else {
            lappend runs $label $rhp $a
            set label ""; set rhp 0
        }
    }
    if {$label ne ""} { measure::fail "--label $label is not followed by a FILE" }
    if {$rhp != 0} { measure::fail "--open-rhp $rhp is not followed by a FILE" }
    if {![llength $runs]} { measure::fail "no FILE given\nusage: $usage" }
    set multi [expr {[llength $runs] > 3}]
    set out {}; set pmin {}; set n 0; set seen {}
    foreach {lab rhp file} $runs {
        incr n
        if {$lab eq "" && $multi} { set lab f$n }
        if {$lab ne ""} {
            if {![regexp {^[A-Za-z0-9_]+$} $lab]} { measure::fail "--label: not a name: '$lab'" }
            if {$lab in $seen} { measure::fail "--label $lab used twice" }
            lappend seen $lab
        }
        set tab [measure::read_table $file]
        set f [measure::column $tab frequency]
        if {$tian ne ""} {
            set nm [split $tian ,]
            if {[llength $nm] != 4} { measure::fail "--tian needs four names V1,I1,V2,I2" }
            set T [measure::tian_table $tab {*}$nm]
        } else {
            set T [measure::complex_column $tab $vec]
        }
        if {[catch {measure::loopgain $f $T $rhp} r opt]} {
            error "$file: $r" "" [dict get $opt -errorcode]
        }
        lappend out [expr {$lab eq "" ? "" : "${lab}_"}] $r
        set pm [dict get $r pm_deg]
        if {$pmin eq "" || $pm < $pmin} { set pmin $pm }
    }
    foreach {p r} $out { measure::emit $r $p }
    measure::emit [dict create pm_min_deg $pmin]
}
