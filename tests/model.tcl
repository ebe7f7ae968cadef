# Tests of scripts/model.tcl, inputs in tests/cases/model and a table of a made-up DAC
set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set cases [file join $here cases model]
source [file join $root scripts model.tcl]

source [file join $here checks.tcl]
# A made-up DAC with every parameter known: unequal legs and units, servo A
# 0.1 mV high and servo B 0.2 mV low, a ladder conductance of (k + j + 1) uS
# between legs k and j and 0.5 uS from each leg to the termination
proc leg {k} { expr {100e-9 * (1 << $k) * (1 + 0.001 * ($k + 1))} }
proc unit {j} { expr {12.8e-6 + 1e-9 * $j} }
proc g {k j} { expr {$j == 6 || $k == 6 ? 0.5e-6 : ($k + $j + 1) * 1e-6} }
set zero_a 3.7e-6
set total [expr {6.4e-6 * 1.001}]
for {set k 0} {$k < 6} {incr k} { set total [expr {$total + [leg $k]}] }
for {set j 0} {$j < 7} {incr j} { set total [expr {$total + [unit $j]}] }
set zero_b [expr {3.6e-6 + $total}]

proc node_a {code dv} {
    set i $::zero_a
    for {set k 0} {$k < 6} {incr k} { if {$code >> $k & 1} { set i [expr {$i + [leg $k]}] } }
    if {$code >> 6 & 1} { set i [expr {$i + 6.4e-6 * 1.001}] }
    for {set j 0} {$j < ($code >> 7)} {incr j} { set i [expr {$i + [unit $j]}] }
    set split 0.0
    for {set k 0} {$k < 6} {incr k} {
        if {!($code >> $k & 1)} continue
        for {set j 0} {$j <= 6} {incr j} {
            if {$j < 6 && ($code >> $j & 1)} continue
            set split [expr {$split + [g $k $j]}]
        }
    }
    expr {$i + $dv * $split}
}

# the blocks bench's three tables for this DAC: held over its codes, NB 2 mV
# lower over the ladder codes, and the pin 0.1 V higher at code 1023
proc blocks_tables {folder {twice_differs 0}} {
    set held {}
    for {set code 0} {$code < 64} {incr code} { lappend held $code }
    set held [concat $held {64 128 192 256 384 512 640 768 896 960 992 1008 1016 1020 1022 1023 512}]
    set shifted {}
    for {set code 0} {$code < 64} {incr code} { lappend shifted $code }
    foreach {name shift pinhi codes} [list held 0 0 $held shifted 1 0 $shifted pin 0 0 {1023} pin 0 1 {1023}] {
        set file [file join $folder $name.dat]
        if {!$pinhi} {
            set fh [open $file w]
            puts $fh " v-sweep v(code) v(pin) i(vma) i(vmb) i(vpin) v(nam) v(nbm) v(vref)"
        } else {
            set fh [open $file a]
        }
        set index 0
        foreach code $codes {
            set v_a [expr {1.0 + 0.1e-3}]
            set v_b [expr {1.0 - 0.2e-3 - 2e-3 * $shift}]
            set i_a [node_a $code [expr {$v_a - $v_b}]]
            if {$twice_differs && $code == 512 && $index > 70} { set i_a [expr {$i_a + 1e-9}] }
            set i_b [expr {$::zero_b - ($i_a - $::zero_a)}]
            if {$name eq "pin"} {
                set v_pin [expr {0.2 + 0.8 * $pinhi}]
            } else {
                set v_pin [expr {0.9 + 1e3 * (0.99 * $i_a + 1e-8)}]
            }
            set i_pin [expr {0.99 * $i_a + 1e-8 - 40e-9 * ($v_pin - 0.9) / 0.1 * $i_a / 106e-6}]
            puts $fh [format " %d %d %.12e %.12e %.12e %.12e %.12e %.12e 1.0" \
                $index $code $v_pin $i_a $i_b $i_pin $v_a $v_b]
            incr index
        }
        close $fh
    }
}

proc parameters_of {folder} {
    model::parameters [measure::read_table [file join $folder held.dat]] \
        [measure::read_table [file join $folder shifted.dat]] [measure::read_table [file join $folder pin.dat]]
}

set scratch [file join $root build tests model]
file mkdir $scratch/good $scratch/twice
blocks_tables $scratch/good
set p [parameters_of $scratch/good]

# branch currents, each leg free of the offsets' share
near zero_a [dict get $p i_zero_a] $zero_a 1e-15
near zero_b [dict get $p i_zero_b] $zero_b 1e-15
near leg_0 [dict get $p i_branch 0] [leg 0] 1e-15
near leg_5 [dict get $p i_branch 5] [leg 5] 1e-14
near middle [dict get $p i_branch 6] [expr {6.4e-6 * 1.001}] 1e-14
near unit_0 [dict get $p i_branch 7] [unit 0] 1e-14
near unit_6 [dict get $p i_branch 13] [unit 6] 1e-14

# ladder conductances both ways, and to the termination
near g_ladder_01 [dict get $p g_ladder 1] [g 0 1] 1e-12
near g_ladder_10 [dict get $p g_ladder 10] [g 1 0] 1e-12
near g_ladder_45 [dict get $p g_ladder 45] [g 4 5] 1e-12
near g_ladder_2t [dict get $p g_ladder 26] 0.5e-6 1e-12
near g_ladder_t3 [dict get $p g_ladder 63] 0.5e-6 1e-12

# the mirror's points rise with node A's current, offsets and conductance as made
set points [dict size [dict get $p t_node_a]]
near transfer_points $points 13 0
near transfer_first [dict get $p t_node_a 0] $zero_a 1e-15
near transfer_last_pin [dict get $p t_pin 12] [expr {0.99 * [node_a 1023 0.3e-3] + 1e-8 - 40e-9 * 10 * [node_a 1023 0.3e-3] / 106e-6 * 1e3 * (0.99 * [node_a 1023 0.3e-3] + 1e-8)}] 1e-15
near gout_top [dict get $p t_gout 12] [expr {-40e-9 / 0.1 * [node_a 1023 0.3e-3] / 106e-6}] 1e-15
near offset_a [dict get $p t_off_a 5] 0.1e-3 1e-9
near offset_b [dict get $p t_off_b 5] -0.2e-3 1e-9

# largest difference, with the worst code first in one dict and then in the other
set a [dict create]; set b [dict create]
for {set k 0} {$k < 1024} {incr k} { dict set a $k [expr {$k * 1e-7}]; dict set b $k [expr {$k * 1e-7}] }
dict set a 3 [expr {3e-7 + 2e-8}]
dict set b 700 [expr {700e-7 + 3e-8}]
set e [model::max_error $a $b]
near max_error_value [lindex $e 0] 0.3 1e-9
near max_error_code [lindex $e 1] 700 0
set e [model::max_error $b $a]
near max_error_swapped [lindex $e 0] 0.3 1e-9
dict unset b 5
refused max_error_missing_code "code 5 is missing" { model::max_error $a $b }

# a code that gives two answers, a missing column and a garbled number fail
blocks_tables $scratch/twice 1
refused twice_differs "two values" { parameters_of $scratch/twice }
set good [measure::read_table $scratch/good/held.dat]
refused missing_column "no column 'v(nbm)'" { model::parameters [measure::read_table [file join $cases no_nbm.dat]] $good $good }
refused garbled "not a number" { model::parameters [measure::read_table [file join $cases garbled.dat]] $good $good }
refused missing_file "no such file" { model::parameters [measure::read_table [file join $cases no_such.dat]] $good $good }
refused missing_code "code 1023 is missing" {
    model::parameters $good [measure::read_table $scratch/good/shifted.dat] [measure::read_table [file join $cases pin_without_1023.dat]]
}

# the command refuses to run outside signoff
refused outside_signoff "SIGNOFF_HEADER is not set" {
    set saved [array get ::env SIGNOFF_*]
    foreach name [array names ::env SIGNOFF_*] { unset ::env($name) }
    try { model::main {} } finally { array set ::env $saved }
}
refused unknown_argument "unknown argument" { model::main {--fast} }

puts "model: $npass passed, $nfail failed"
