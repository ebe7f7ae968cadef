# The mismatch-contribution table, as reStructuredText, from runs of the bench
# contributions (scripts/contributions.tcl) at one corner
#
#   tclsh scripts/contributions_table.tcl [--commit HASH] [--top SPICE] FOLDER
#
# FOLDER is a signoff sim output folder; every run folder under
# FOLDER/spec/contributions must hold a command.log with every figure of every group.
# For each group and figure the table gives the sigma over the seeds of the figure's
# move from the run `none`, and that sigma's share of the sum of the groups' squares
# (the moves add, so the squares add up to about the run `all`). The endpoint INL is a
# largest magnitude and does not add: for it the table gives the mean with the group
# alone drawn. Each group's device area is counted from the run's own cells and the
# converter's netlist (--top, spice/ikatrim_dac.spice unless given), through its hierarchy.
source [file join [file dirname [file normalize [info script]]] contributions.tcl]

namespace eval table {
    variable signed {dnl_512_lsb dnl_32_lsb dnl_64_lsb inl_512_lsb offset_31_mv zero_code_ua}
    variable names {
        unit_resistors  "unit resistors"
        unit_nfets      "unit nfets and cascodes"
        ladder          "ladder"
        switches        "switches"
        servo_pair      "servo input pairs"
        fold_sources    "fold sources and resistors"
        servo_load      "servo load, cascodes, tails"
        masters_copy    "masters and copy"
        mirror_cascodes "mirror cascodes, zero resistors"
        keepalives      "keep-alive sinks"
        bleeds          "bleeds"
        bias            "bias"
        clamps_power    "clamps, power-down switches"
    }
}

proc table::figures {log} {
    set out [dict create]
    foreach line [split [model::slurp $log] \n] {
        if {[regexp {^(\w+)_lsb_(\w+) = (\S+)$} $line -> name run value]} {
            set name ${name}_lsb
        } elseif {[regexp {^(\w+)_(mv|ua)_(\w+) = (\S+)$} $line -> name unit run value]} {
            set name ${name}_$unit
        } else {
            continue
        }
        if {![measure::isnum $value]} { measure::fail "$log: $name of $run is '$value'" }
        dict set out $run $name [expr {double($value)}]
    }
    return $out
}

# a group's area so far, zero before its first device
proc table::get {d key} {
    expr {[dict exists $d $key] ? [dict get $d $key] : 0.0}
}

proc table::sigma {values} {
    set n [llength $values]
    if {$n < 2} { measure::fail "a sigma needs two seeds or more" }
    set mean [expr {[tcl::mathop::+ {*}$values] / double($n)}]
    set sum 0.0
    foreach v $values { set sum [expr {$sum + ($v - $mean) ** 2}] }
    expr {sqrt($sum / ($n - 1))}
}

# device area of each group under the converter, um2: w * l of every kit transistor,
# resistor and capacitor, through the subcircuits' instances
proc table::areas {lines} {
    set cell ""
    foreach line $lines {
        if {[regexp -nocase {^\.subckt\s+(\S+)} $line -> name]} {
            set cell [string tolower $name]
            set body($cell) {}
            continue
        }
        if {[regexp -nocase {^\.ends} $line]} { set cell ""; continue }
        if {$cell eq "" || ![regexp -nocase {^(x\S+)\s} $line -> inst]} continue
        if {[regexp -nocase {\s(sky130_fd_pr__\S+)} $line -> model]} {
            # the steering pair's size comes with its instance (scaled_area)
            if {$cell eq "ikatrim_steer"} continue
            if {![regexp -nocase {\sw=\{?([0-9.e+-]+)} $line -> w] || ![regexp -nocase {\sl=\{?([0-9.e+-]+)} $line -> l]} {
                if {[string match -nocase *sky130_fd_sc* $cell]} continue
                measure::fail "$cell $inst: no w and l"
            }
            set g [expr {[string match -nocase *cap_mim* $model] ? "mim" : [contrib::group_of $cell [string tolower $inst]]}]
            lappend body($cell) [list device $g [expr {$w * $l}]]
        } else {
            set words [lmap word [regexp -all -inline {\S+} $line] {
                expr {[string first = $word] < 0 ? $word : [continue]}
            }]
            set sub [string tolower [lindex $words end]]
            if {[regexp -nocase {\sW=([0-9.]+)} $line -> w]} {
                lappend body($cell) [list scaled $sub $w]
            } else {
                lappend body($cell) [list instance $sub 1]
            }
        }
    }
    set out [dict create]
    areas_of body ikatrim_converter "" out
    return $out
}

proc table::areas_of {bodyname cell block outname} {
    upvar 1 $bodyname body $outname out
    if {![info exists body($cell)]} {
        if {[string match sky130_fd_sc* $cell] || [string match ikatrim_decode $cell]} return
        measure::fail "no subcircuit $cell in the cells"
    }
    foreach item $body($cell) {
        lassign $item kind a b
        switch $kind {
            device {
                add out $a $block $b
                if {$a eq "mim"} { dict set out "mim $block" [expr {[get $out "mim $block"] + $b}] }
            }
            instance { areas_of body $a [expr {$block eq "" ? $a : $block}] out }
            scaled { add out switches $block [scaled_area $a $b] }
        }
    }
}

# a device's area under its group and under its block, "block NAME"
proc table::add {outname group block area} {
    upvar 1 $outname out
    dict set out $group [expr {[get $out $group] + $area}]
    dict set out "block $block" [expr {[get $out "block $block"] + $area}]
}

# the steering pair is written with W; its devices are w = W, l = 0.35
proc table::scaled_area {cell w} {
    if {$cell ne "ikatrim_steer"} { measure::fail "$cell: only ikatrim_steer takes W" }
    expr {2 * $w * 0.35}
}

proc table::main {argv} {
    variable signed
    variable names
    set commit ""
    set root [file dirname [file dirname [file normalize [info script]]]]
    set top $root/spice/ikatrim_dac.spice
    while {[string match --* [lindex $argv 0]]} {
        switch -- [lindex $argv 0] {
            --commit { set commit [lindex $argv 1] }
            --top { set top [lindex $argv 1] }
            default { measure::fail "unknown option [lindex $argv 0]" }
        }
        set argv [lrange $argv 2 end]
    }
    if {[llength $argv] != 1} {
        measure::fail "usage: tclsh scripts/contributions_table.tcl \[--commit HASH\] \[--top SPICE\] FOLDER"
    }
    set folder [lindex $argv 0]
    set dirs [lsort -dictionary [glob -nocomplain -type d -directory $folder -join spec contributions *]]
    if {![llength $dirs]} { measure::fail "$folder: no runs of contributions" }
    set runs {}
    foreach dir $dirs {
        set f [figures $dir/command.log]
        foreach run [concat none all $contrib::groups] {
            foreach name [concat $signed inl_max_lsb] {
                if {![dict exists $f $run $name]} { measure::fail "$dir: no $name for $run" }
            }
        }
        lappend runs $f
    }
    set n [llength $runs]

    # sigma of each group's move, and the sum of their squares
    foreach name $signed {
        set total($name) 0.0
        foreach g [concat all $contrib::groups] {
            set moves {}
            foreach f $runs { lappend moves [expr {[dict get $f $g $name] - [dict get $f none $name]}] }
            set s($g,$name) [sigma $moves]
            if {$g ne "all"} { set total($name) [expr {$total($name) + $s($g,$name) ** 2}] }
        }
    }
    foreach g [concat none all $contrib::groups] {
        set sum 0.0
        foreach f $runs { set sum [expr {$sum + [dict get $f $g inl_max_lsb]}] }
        set inl($g) [expr {$sum / $n}]
    }

    set cells [contrib::split_cells [model::slurp [file join [lindex $dirs 0] cells.spice]]]
    set area [areas [concat $cells [contrib::split_cells [model::slurp $top]]]]

    puts ".. table made by scripts/contributions_table.tcl from $n seeds at tt[expr {$commit ne {} ? ", commit $commit" : {}}]"
    puts ""
    puts ".. list-table::"
    puts "   :header-rows: 1"
    puts ""
    puts "   * - group"
    puts "     - devices, um2"
    puts "     - DNL 511 to 512, LSB sigma (share)"
    puts "     - DNL 31 to 32, LSB sigma (share)"
    puts "     - DNL 63 to 64, LSB sigma (share)"
    puts "     - INL at 512, LSB sigma (share)"
    puts "     - endpoint INL, LSB mean"
    puts "     - NA - NB at 31, mV sigma (share)"
    puts "     - zero code, uA sigma (share)"
    foreach g $contrib::groups {
        puts "   * - [dict get $names $g]"
        puts "     - [format %.0f [table::get $area $g]]"
        foreach name {dnl_512_lsb dnl_32_lsb dnl_64_lsb inl_512_lsb} {
            puts "     - [format %.4f $s($g,$name)] ([format %.0f [expr {100 * $s($g,$name) ** 2 / $total($name)}]] %)"
        }
        puts "     - [format %.3f $inl($g)]"
        foreach name {offset_31_mv zero_code_ua} {
            puts "     - [format %.4f $s($g,$name)] ([format %.0f [expr {100 * $s($g,$name) ** 2 / $total($name)}]] %)"
        }
    }
    set all 0.0
    dict for {g a} $area { if {$g in $contrib::groups} { set all [expr {$all + $a}] } }
    puts "   * - groups, root sum of squares"
    puts "     - [format %.0f $all], and [format %.0f [table::get $area mim]] of MIM"
    foreach name {dnl_512_lsb dnl_32_lsb dnl_64_lsb inl_512_lsb} { puts "     - [format %.4f [expr {sqrt($total($name))}]]" }
    puts "     - [format %.3f $inl(none)] (none drawn)"
    foreach name {offset_31_mv zero_code_ua} { puts "     - [format %.4f [expr {sqrt($total($name))}]]" }
    puts "   * - every device drawn"
    puts "     - "
    foreach name {dnl_512_lsb dnl_32_lsb dnl_64_lsb inl_512_lsb} { puts "     - [format %.4f $s(all,$name)]" }
    puts "     - [format %.3f $inl(all)]"
    foreach name {offset_31_mv zero_code_ua} { puts "     - [format %.4f $s(all,$name)]" }

    puts ""
    puts ".. list-table::"
    puts "   :header-rows: 1"
    puts ""
    puts "   * - block"
    puts "     - devices, um2"
    puts "     - of which MIM, um2"
    foreach block {ikatrim_core ikatrim_servo ikatrim_mirror ikatrim_bias ikatrim_clamp ikatrim_power} {
        puts "   * - $block"
        puts "     - [format %.0f [get $area "block $block"]]"
        puts "     - [format %.0f [get $area "mim $block"]]"
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    measure::main contributions_table.tcl { table::main $argv }
}
