# Mean shift and peak-to-peak ripple of the pin current under supply ripple
source [file join [file dirname [file normalize [info script]]] measure.tcl]

# Value of y at time x, linear between the points around it
proc interpolate {t y x} {
    set n [llength $t]
    for {set i 1} {$i < $n} {incr i} {
        set tb [lindex $t $i]
        if {$tb >= $x} {
            set ta [lindex $t [expr {$i - 1}]]
            set ya [lindex $y [expr {$i - 1}]]
            if {$tb == $ta} { return [lindex $y $i] }
            return [expr {$ya + ([lindex $y $i] - $ya) * ($x - $ta) / ($tb - $ta)}]
        }
    }
    return [lindex $y end]
}

# Mean, minimum, maximum and largest time step of y over [from, to], with both ends
# interpolated so that a window of whole periods averages a sine to zero exactly
proc window {t y from to} {
    if {$to <= $from} { measure::fail "window $from .. $to is empty" }
    if {$from < [lindex $t 0] || $to > [lindex $t end]} {
        measure::fail "window $from .. $to outside the record ([lindex $t 0] .. [lindex $t end])"
    }
    set ts [list $from]
    set ys [list [interpolate $t $y $from]]
    foreach ti $t yi $y {
        if {$ti > $from && $ti < $to} { lappend ts $ti; lappend ys $yi }
    }
    lappend ts $to
    lappend ys [interpolate $t $y $to]

    set area 0.0
    set step 0.0
    set low [lindex $ys 0]
    set high $low
    for {set i 1} {$i < [llength $ts]} {incr i} {
        set dt [expr {[lindex $ts $i] - [lindex $ts [expr {$i - 1}]]}]
        set yi [lindex $ys $i]
        set area [expr {$area + $dt * ($yi + [lindex $ys [expr {$i - 1}]]) / 2}]
        if {$dt > $step} { set step $dt }
        if {$yi < $low} { set low $yi }
        if {$yi > $high} { set high $yi }
    }
    dict create mean [expr {$area / ($to - $from)}] low $low high $high step $step
}

proc span {text what} {
    set parts [split $text :]
    if {[llength $parts] != 2} { measure::fail "$what: T0:T1 expected, got '$text'" }
    lmap x $parts { measure::number $what $x }
}

set usage "tclsh ripple.tcl \[--col NAME\] \[--time NAME\] \[--lsb A\] \[--quiet T0:T1\] --case NAME:FREQ:T0:T1 FILE \[FILE_AT_HALF_STEP\] ... \[--worst FIG\]"
measure::main ripple.tcl {
    set options [dict create col i(vpin) time time lsb 100e-9 quiet 0.2e-6:1e-6 worst ""]
    set cases {}
    for {set i 0} {$i < [llength $argv]} {incr i} {
        set arg [lindex $argv $i]
        if {![string match --* $arg]} {
            if {![llength $cases]} { measure::fail "file $arg has no --case before it\nusage: $usage" }
            set last [lindex $cases end]
            if {[llength $last] > 2} { measure::fail "case [lindex $last 0]: more than two files" }
            lset cases end [linsert $last end $arg]
            continue
        }
        set key [string range $arg 2 end]
        if {$key ne "case" && ![dict exists $options $key]} {
            measure::fail "unknown option $arg\nusage: $usage"
        }
        if {$i + 1 >= [llength $argv]} { measure::fail "option $arg needs a value\nusage: $usage" }
        if {[llength $cases] && [llength [lindex $cases end]] < 2} {
            measure::fail "--case [lindex $cases end 0] is not followed by a FILE"
        }
        set value [lindex $argv [incr i]]
        if {$key eq "case"} {
            lappend cases [list $value]
        } else {
            dict set options $key $value
        }
    }
    if {[llength $cases] && [llength [lindex $cases end]] < 2} {
        measure::fail "--case [lindex $cases end 0] is not followed by a FILE"
    }
    if {![llength $cases]} { measure::fail "no --case given\nusage: $usage" }
    set lsb [measure::number lsb [dict get $options lsb]]
    if {$lsb <= 0} { measure::fail "--lsb must be positive" }
    lassign [span [dict get $options quiet] quiet] quiet_from quiet_to
    set worst [dict get $options worst]
    if {$worst ne "" && ![regexp {^[A-Za-z_][A-Za-z0-9_]*_lsb$} $worst]} {
        measure::fail "--worst: not a figure name ending in _lsb: '$worst'"
    }

    set figures [dict create]
    set names {}
    set largest -1.0
    foreach case $cases {
        set files [lassign $case spec]
        set parts [split $spec :]
        if {[llength $parts] != 4} { measure::fail "--case: NAME:FREQ:T0:T1 expected, got '$spec'" }
        lassign $parts name freq from to
        if {![regexp {^[A-Za-z0-9_]+$} $name]} { measure::fail "--case: not a name: '$name'" }
        if {$name in $names} { measure::fail "case $name named twice" }
        lappend names $name
        set freq [measure::number freq $freq]
        set from [measure::number t0 $from]
        set to [measure::number t1 $to]
        if {$freq <= 0} { measure::fail "case $name: frequency must be positive" }
        set periods [expr {($to - $from) * $freq}]
        if {$periods < 1 || abs($periods - round($periods)) > 1e-3} {
            measure::fail "case $name: window $from .. $to holds [format %.4g $periods] ripple periods, not a whole number"
        }
        if {$from < $quiet_to} {
            measure::fail "case $name: window starts at $from, inside the quiet window (to $quiet_to)"
        }

        set runs {}
        foreach file $files {
            set table [measure::read_table $file]
            set t [measure::column $table [dict get $options time]]
            set y [measure::column $table [dict get $options col]]
            for {set k 1} {$k < [llength $t]} {incr k} {
                if {[lindex $t $k] < [lindex $t [expr {$k - 1}]]} {
                    measure::fail "$file: time decreases at row [expr {$k + 1}]"
                }
            }
            set quiet [window $t $y $quiet_from $quiet_to]
            set ripple [window $t $y $from $to]
            if {[dict get $ripple step] > 0.05 / $freq} {
                measure::fail "case $name: time step [dict get $ripple step] s in $file is too coarse for [format %g $freq] Hz (at most 1/20 of a period)"
            }
            dict set ripple shift [expr {([dict get $ripple mean] - [dict get $quiet mean]) / $lsb}]
            lappend runs $ripple
        }

        # The second run, at half the step, removes the error that is first order in the step
        set fine [lindex $runs end]
        set shift [dict get $fine shift]
        if {[llength $runs] == 2} {
            set coarse [lindex $runs 0]
            set ratio [expr {[dict get $coarse step] / [dict get $fine step]}]
            if {abs($ratio - 2) > 0.2} {
                measure::fail "case $name: the second file's largest step is 1/[format %.3g $ratio] of the first's, not half"
            }
            set shift [expr {2 * $shift - [dict get $coarse shift]}]
            dict set figures shift_${name}_step_lsb [expr {[dict get $fine shift] - $shift}]
        }
        dict set figures shift_${name}_lsb $shift
        dict set figures pp_${name}_lsb [expr {([dict get $fine high] - [dict get $fine low]) / $lsb}]
        if {abs($shift) > $largest} { set largest [expr {abs($shift)}] }
    }
    if {$worst ne ""} { dict set figures $worst $largest }
    measure::emit $figures
}
