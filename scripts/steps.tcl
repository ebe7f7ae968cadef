# Settling times of several code steps in one transient
source [file join [file dirname [file normalize [info script]]] measure.tcl]

set usage "tclsh steps.tcl \[--time NAME\] \[--col NAME\] \[--sign -1|1\] \[--band A\] \[--final SEC\] \[--worst FIG\] --step FIG:T0:TEND \[--step ...\] FILE"
measure::main steps.tcl {
    set opts {time time col i(vpin) sign 1 band 50e-9 final 1e-6 worst ""}
    set steps {}; set files {}
    for {set i 0} {$i < [llength $argv]} {incr i} {
        set a [lindex $argv $i]
        if {![string match --* $a]} { lappend files $a; continue }
        set key [string range $a 2 end]
        if {$key ne "step" && ![dict exists $opts $key]} { measure::fail "unknown option $a\nusage: $usage" }
        if {$i + 1 >= [llength $argv]} { measure::fail "option $a needs a value\nusage: $usage" }
        set value [lindex $argv [incr i]]
        if {$key eq "step"} { lappend steps $value } else { dict set opts $key $value }
    }
    if {[llength $files] != 1} { measure::fail "one FILE expected\nusage: $usage" }
    if {![llength $steps]} { measure::fail "no --step given\nusage: $usage" }

    # figure names carry the unit, so a window cannot be printed under a bare name
    set figure {^[A-Za-z_][A-Za-z0-9_]*_us$}
    set worst [dict get $opts worst]
    if {$worst ne "" && ![regexp $figure $worst]} { measure::fail "--worst: not a figure name ending in _us: '$worst'" }
    set band [measure::number band [dict get $opts band]]
    set span [measure::number final [dict get $opts final]]
    if {$span <= 0} { measure::fail "--final must be positive" }
    set sign [measure::number sign [dict get $opts sign]]
    if {abs($sign) != 1} { measure::fail "--sign must be 1 or -1" }

    # windows in time order, none overlapping the next
    set windows {}; set names {}; set previous ""
    foreach step $steps {
        set parts [split $step :]
        if {[llength $parts] != 3} { measure::fail "--step $step: FIG:T0:TEND expected" }
        lassign $parts name t0 tend
        if {![regexp $figure $name]} { measure::fail "--step $step: not a figure name ending in _us: '$name'" }
        if {$name in $names || $name eq $worst} { measure::fail "--step $step: figure $name named twice" }
        set t0 [measure::number step $t0]
        set tend [measure::number step $tend]
        if {$tend - $t0 <= $span} { measure::fail "--step $step: window not longer than the final span $span" }
        if {$previous ne "" && $t0 < $previous} { measure::fail "--step $step: starts before the previous window ends" }
        set previous $tend
        lappend names $name
        lappend windows $name $t0 $tend
    }

    set tab [measure::read_table [lindex $files 0]]
    set t [measure::column $tab [dict get $opts time]]
    set y [measure::scale [measure::column $tab [dict get $opts col]] $sign]

    set figures [dict create]; set finals [dict create]; set longest ""
    foreach {name t0 tend} $windows {
        if {[catch {measure::settle $t $y $t0 $band [expr {$tend - $span}] $tend} r opt]} {
            measure::fail "$name: $r"
        }
        # a window in which nothing moves would read 0 and pass
        if {abs([dict get $r start] - [dict get $r final]) <= $band} {
            measure::fail "$name: no step between $t0 and $tend (start and final within the band)"
        }
        set us [expr {[dict get $r settle] * 1e6}]
        dict set figures $name $us
        dict set finals "[string range $name 0 end-3]_final_ua" [expr {[dict get $r final] * 1e6}]
        if {$longest eq "" || $us > $longest} { set longest $us }
    }
    if {$worst ne ""} { dict set figures $worst $longest }
    measure::emit [dict merge $figures $finals]
}
