# Start-up of the pin current, from the supply ramp and from an EN wake-up in one record
source [file join [file dirname [file normalize [info script]]] measure.tcl]

set usage "tclsh startup.tcl --ramp T0:TEND --wake T0:TEND \[--time NAME\] \[--col NAME\] \[--band A\] \[--final SEC\] \[--lsb A\] FILE"
measure::main startup.tcl {
    lassign [measure::getopts $argv {ramp "" wake "" time time col i(vpin) band 50e-9
        final 1e-6 lsb 100e-9} $usage] o files
    if {[llength $files] != 1} { measure::fail "one FILE expected\nusage: $usage" }
    set band [measure::number band [dict get $o band]]
    set span [measure::number final [dict get $o final]]
    set lsb [measure::number lsb [dict get $o lsb]]
    if {$span <= 0} { measure::fail "--final must be positive" }
    if {$lsb <= 0} { measure::fail "--lsb must be positive" }

    # two windows, the ramp's ahead of the wake-up's
    set windows {}
    foreach key {ramp wake} {
        set value [dict get $o $key]
        if {$value eq ""} { measure::fail "--$key is required\nusage: $usage" }
        set parts [split $value :]
        if {[llength $parts] != 2} { measure::fail "--$key $value: T0:TEND expected" }
        lassign $parts t0 tend
        set t0 [measure::number $key $t0]
        set tend [measure::number $key $tend]
        if {$tend - $t0 <= $span} { measure::fail "--$key $value: window not longer than the final span $span" }
        dict set windows $key [list $t0 $tend]
    }
    if {[lindex [dict get $windows wake] 0] < [lindex [dict get $windows ramp] 1]} {
        measure::fail "--wake starts before the --ramp window ends"
    }

    set tab [measure::read_table [lindex $files 0]]
    set t [measure::column $tab [dict get $o time]]
    set y [measure::column $tab [dict get $o col]]

    set figures [dict create]
    dict for {key window} $windows {
        lassign $window t0 tend
        if {[catch {measure::settle $t $y $t0 $band [expr {$tend - $span}] $tend} r]} {
            measure::fail "$key: $r"
        }
        # a window in which nothing moves would read 0 and pass
        if {abs([dict get $r start] - [dict get $r final]) <= $band} {
            measure::fail "$key: no step between $t0 and $tend (start and final within the band)"
        }
        dict set figures ${key}_us [expr {[dict get $r settle] * 1e6}]
        dict set figures ${key}_final_ua [expr {[dict get $r final] * 1e6}]
        if {$key eq "wake"} {
            set e [measure::peak_above $t $y $t0 $tend [dict get $r final] $lsb]
            dict set figures wake_excursion_lsb [dict get $e excursion]
        }
    }
    dict set figures ready_us [expr {max([dict get $figures ramp_us], [dict get $figures wake_us])}]
    measure::emit $figures
}
