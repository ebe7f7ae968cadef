# Settling, excursion and glitch area of several code steps in one transient
source [file join [file dirname [file normalize [info script]]] measure.tcl]

set usage "tclsh steps.tcl \[--time NAME\] \[--col NAME\] \[--sign -1|1\] \[--band A\] \[--final SEC\] \[--lsb A\] \[--worst FIG\[:FIG,...\]\] --step|--glitch FIG:T0:TEND \[...\] FILE"
measure::main steps.tcl {
    set opts {time time col i(vpin) sign 1 band 50e-9 final 1e-6 lsb 100e-9}
    set steps {}; set worsts {}; set files {}
    for {set i 0} {$i < [llength $argv]} {incr i} {
        set a [lindex $argv $i]
        if {![string match --* $a]} { lappend files $a; continue }
        set key [string range $a 2 end]
        if {$key ni {step glitch worst} && ![dict exists $opts $key]} { measure::fail "unknown option $a\nusage: $usage" }
        if {$i + 1 >= [llength $argv]} { measure::fail "option $a needs a value\nusage: $usage" }
        set value [lindex $argv [incr i]]
        switch -- $key {
            step - glitch { lappend steps $key $value }
            worst { lappend worsts $value }
            default { dict set opts $key $value }
        }
    }
    if {[llength $files] != 1} { measure::fail "one FILE expected\nusage: $usage" }
    if {![llength $steps]} { measure::fail "no --step or --glitch given\nusage: $usage" }

    # figure names carry the unit, so a window cannot be printed under a bare name
    set figure {^[A-Za-z_][A-Za-z0-9_]*_us$}
    set band [measure::number band [dict get $opts band]]
    set span [measure::number final [dict get $opts final]]
    if {$span <= 0} { measure::fail "--final must be positive" }
    set lsb [measure::number lsb [dict get $opts lsb]]
    if {$lsb <= 0} { measure::fail "--lsb must be positive" }
    set sign [measure::number sign [dict get $opts sign]]
    if {abs($sign) != 1} { measure::fail "--sign must be 1 or -1" }

    # windows in time order, none overlapping the next
    set windows {}; set names {}; set previous ""
    foreach {kind step} $steps {
        set parts [split $step :]
        if {[llength $parts] != 3} { measure::fail "--$kind $step: FIG:T0:TEND expected" }
        lassign $parts name t0 tend
        if {![regexp $figure $name]} { measure::fail "--$kind $step: not a figure name ending in _us: '$name'" }
        if {$name in $names} { measure::fail "--$kind $step: figure $name named twice" }
        set t0 [measure::number $kind $t0]
        set tend [measure::number $kind $tend]
        if {$tend - $t0 <= $span} { measure::fail "--$kind $step: window not longer than the final span $span" }
        if {$previous ne "" && $t0 < $previous} { measure::fail "--$kind $step: starts before the previous window ends" }
        set previous $tend
        lappend names $name
        lappend windows $name $kind $t0 $tend
    }

    # each worst covers the windows it lists, or all of them
    set groups {}
    foreach worst $worsts {
        set parts [split $worst :]
        if {[llength $parts] > 2} { measure::fail "--worst $worst: FIG or FIG:FIG,... expected" }
        set name [lindex $parts 0]
        if {![regexp $figure $name]} { measure::fail "--worst $worst: not a figure name ending in _us: '$name'" }
        if {$name in $names || [dict exists $groups $name]} { measure::fail "--worst $worst: figure $name named twice" }
        if {[llength $parts] == 1} {
            set members $names
        } else {
            set members [split [lindex $parts 1] ,]
            if {![llength $members]} { measure::fail "--worst $worst: no window listed" }
            foreach m $members {
                if {$m ni $names} { measure::fail "--worst $worst: no window named '$m'" }
            }
        }
        dict set groups $name $members
    }

    set tab [measure::read_table [lindex $files 0]]
    set t [measure::column $tab [dict get $opts time]]
    set y [measure::scale [measure::column $tab [dict get $opts col]] $sign]

    set figures [dict create]; set extras [dict create]
    foreach {name kind t0 tend} $windows {
        if {[catch {measure::settle $t $y $t0 $band [expr {$tend - $span}] $tend} r opt]} {
            measure::fail "$name: $r"
        }
        set start [dict get $r start]
        set final [dict get $r final]
        # a window in which nothing moves would read 0 and pass
        if {abs($start - $final) <= $band} {
            measure::fail "$name: no step between $t0 and $tend (start and final within the band)"
        }
        set settle [dict get $r settle]
        dict set figures $name [expr {$settle * 1e6}]
        set base [string range $name 0 end-3]
        dict set extras ${base}_final_ua [expr {$final * 1e6}]
        dict set extras ${base}_excursion_lsb [expr {[measure::excursion $t $y $t0 $tend $start $final $band] / $lsb}]
        if {$kind eq "glitch"} {
            set area [measure::glitch_area $t $y $t0 [expr {$t0 + $settle}] $final]
            dict set extras ${base}_area_lsb_us [expr {$area / $lsb * 1e6}]
        }
    }
    dict for {name members} $groups {
        set longest ""
        foreach m $members {
            set us [dict get $figures $m]
            if {$longest eq "" || $us > $longest} { set longest $us }
        }
        dict set figures $name $longest
    }
    measure::emit [dict merge $figures $extras]
}
