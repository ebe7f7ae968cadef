# Real-number model of ikatrim against its transistors, at one corner and seed
#
#   tclsh scripts/model.tcl [--no-sweep]
#
# Run by signoff as the command bench `model`, from the project's root, with
# SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_DIR set. --no-sweep leaves out the
# transistor sweep and gives the model's own linearity only (long records).
source [file join [file dirname [file normalize [info script]]] measure.tcl]

namespace eval model {
    variable lsb 100e-9
    variable legs 6
}

proc model::slurp {name} {
    if {[catch {open $name r} fh]} { measure::fail "$name: cannot open: $fh" }
    set text [read $fh]
    close $fh
    return $text
}

proc model::env {name} {
    if {![info exists ::env($name)] || $::env($name) eq ""} {
        measure::fail "$name is not set: run this as a signoff command bench"
    }
    return $::env($name)
}

# A bench deck with signoff's header and cells in front. The deck's own title
# stays first, and its include of the top level is made absolute.
proc model::assemble {root bench header netlist out} {
    set lines [split [slurp $root/$bench] \n]
    set deck [list [lindex $lines 0] ".include $header" ".include $netlist"]
    foreach line [lrange $lines 1 end] {
        if {[regexp {^\.include\s+\.\./(.*)$} $line -> path]} {
            set line ".include $root/$path"
        }
        lappend deck $line
    }
    set fh [open $out w]
    puts $fh [join $deck \n]
    close $fh
}

# ngspice in batch, one thread; any error line or a missing table fails
proc model::simulate {dir name table} {
    set here [pwd]
    cd $dir
    set status [catch {exec -ignorestderr timeout 1800 ngspice -b $name.sp > $name.log 2>@1} output]
    cd $here
    if {$status} {
        measure::fail "ngspice $name.sp failed: $output (see $dir/$name.log)"
    }
    set log [slurp $dir/$name.log]
    foreach line [split $log \n] {
        if {[regexp -nocase {^\s*(error|.*\merror:)} $line] || [regexp {doAnalyses: } $line]} {
            measure::fail "ngspice $name.sp: $line (see $dir/$name.log)"
        }
    }
    measure::read_table $dir/$table
}

# Rows of a table as dicts of named columns
proc model::rows {tab names} {
    set cols {}
    foreach n $names { lappend cols [measure::column $tab $n] }
    set out {}
    for {set r 0} {$r < [llength [lindex $cols 0]]} {incr r} {
        set row {}
        foreach n $names c $cols { dict set row $n [lindex $c $r] }
        lappend out $row
    }
    return $out
}

# One point for each code of a sweep of the blocks bench: code -> dict of its
# columns, or with all set, code -> list of every point at that code (the pin's
# sweep). A code that a sweep visits twice must otherwise give the same point.
proc model::points {tab {all 0}} {
    set out [dict create]
    foreach row [rows $tab {v(code) v(pin) i(vma) i(vmb) i(vpin) v(nam) v(nbm) v(vref)}] {
        set code [measure::code_of [dict get $row v(code)]]
        if {$all} {
            dict lappend out $code $row
            continue
        }
        if {[dict exists $out $code]} {
            set before [dict get $out $code]
            foreach name {i(vma) i(vmb) i(vpin)} {
                if {abs([dict get $row $name] - [dict get $before $name]) > 1e-11} {
                    measure::fail "[dict get $tab file]: code $code gives two values of $name:\
                        [dict get $before $name] and [dict get $row $name]"
                }
            }
            continue
        }
        dict set out $code $row
    }
    return $out
}

proc model::at {points code name} {
    if {![dict exists $points $code]} { measure::fail "code $code is missing from the blocks bench" }
    dict get $points $code $name
}

# NA - NB at a code
proc model::na_minus_nb {points code} {
    expr {[at $points $code v(nam)] - [at $points $code v(nbm)]}
}

# Every parameter of the model from the three sweeps of the blocks bench: held
# (as in the DAC), shifted (NB lower) and pin (the pin at a second voltage)
proc model::parameters {held_tab shifted_tab pin_tab} {
    variable legs
    set held [points $held_tab]
    set shifted [points $shifted_tab]
    set pin [points $pin_tab 1]
    set zero_a [at $held 0 i(vma)]
    dict set p i_zero_a $zero_a
    dict set p i_zero_b [at $held 0 i(vmb)]

    # Conductance between the legs on NA and the rest, for a set of legs: what NA
    # gains when NB moves, beyond what it gains at code 0
    set bleed [expr {[at $shifted 0 i(vma)] - $zero_a}]
    foreach code [dict keys $held] {
        if {$code == 0 || $code >= 64} continue
        set moved [expr {[na_minus_nb $shifted $code] - [na_minus_nb $held $code]}]
        if {abs($moved) < 1e-4} { measure::fail "code $code: NA - NB moved by only $moved V" }
        set conductance($code) [expr {([at $shifted $code i(vma)] - [at $held $code i(vma)] - $bleed) / $moved}]
    }

    # legs alone, less what the servos' offsets moved between them
    for {set k 0} {$k < $legs} {incr k} {
        set code [expr {1 << $k}]
        if {![info exists conductance($code)]} { measure::fail "code $code is missing from the blocks bench" }
        dict set p i_branch $k [expr {[at $held $code i(vma)] - $zero_a - [na_minus_nb $held $code] * $conductance($code)}]
    }
    dict set p i_branch 6 [expr {[at $held 64 i(vma)] - $zero_a}]
    for {set j 0} {$j < 7} {incr j} {
        dict set p i_branch [expr {7 + $j}] [expr {[at $held [expr {128 * ($j + 1)}] i(vma)] - [at $held [expr {128 * $j}] i(vma)]}]
    }

    # between two legs from the pair and each alone; the termination takes the rest
    for {set k 0} {$k < $legs} {incr k} {
        set single $conductance([expr {1 << $k}])
        set to_termination $single
        for {set j 0} {$j < $legs} {incr j} {
            if {$j == $k} continue
            set code [expr {(1 << $k) + (1 << $j)}]
            if {![info exists conductance($code)]} { measure::fail "code $code is missing from the blocks bench" }
            set g [expr {($single + $conductance([expr {1 << $j}]) - $conductance($code)) / 2}]
            dict set p g_ladder [expr {10 * $k + $j}] $g
            set to_termination [expr {$to_termination - $g}]
        }
        dict set p g_ladder [expr {10 * $k + $legs}] $to_termination
        dict set p g_ladder [expr {10 * $legs + $k}] $to_termination
    }

    # The mirror at its points, in order of node A's current. The copy's output
    # conductance is the chord from about 0.2 V to 1.0 V on the pin at the top
    # code, and taken in proportion to the current below it, as a drain
    # conductance goes.
    if {![dict exists $pin 1023]} { measure::fail "code 1023 is missing from the pin's sweep" }
    set ends [lsort -real -index 0 [lmap row [dict get $pin 1023] {list [dict get $row v(pin)] [dict get $row i(vpin)]}]]
    if {[llength $ends] != 2} { measure::fail "code 1023: [llength $ends] pin points, 2 expected" }
    lassign $ends low high
    set dv [expr {[lindex $high 0] - [lindex $low 0]}]
    if {$dv < 0.5} { measure::fail "code 1023: the pin moved by only $dv V" }
    set g_top [expr {([lindex $high 1] - [lindex $low 1]) / $dv}]
    set i_top [at $held 1023 i(vma)]
    set order {}
    foreach code {0 16 32 64 128 192 256 384 512 640 768 896 1023} {
        lappend order [list [at $held $code i(vma)] $code]
    }
    set n 0
    foreach point [lsort -real -index 0 $order] {
        set code [lindex $point 1]
        dict set p t_node_a $n [at $held $code i(vma)]
        dict set p t_node_b $n [at $held $code i(vmb)]
        dict set p t_pin $n [at $held $code i(vpin)]
        dict set p t_v_pin $n [at $held $code v(pin)]
        dict set p t_gout $n [expr {$g_top * [at $held $code i(vma)] / $i_top}]
        dict set p t_off_a $n [expr {[at $held $code v(nam)] - [at $held $code v(vref)]}]
        dict set p t_off_b $n [expr {[at $held $code v(nbm)] - [at $held $code v(vref)]}]
        incr n
    }
    return $p
}

# "name index value" lines, as model/ikatrim.sv reads them
proc model::write_parameters {parameters file} {
    set fh [open $file w]
    dict for {name value} $parameters {
        if {[llength $value] == 1} {
            puts $fh [format "%s 0 %.12e" $name $value]
        } else {
            dict for {index v} $value { puts $fh [format "%s %d %.12e" $name $index $v] }
        }
    }
    close $fh
}

# The model over all codes in Icarus: code -> pin current
proc model::run_model {root dir parameters} {
    set sources [list $root/model/ikatrim.sv $root/model/ikatrim_sweep.sv $root/rtl/ikatrim_logic.sv \
        $root/rtl/ikatrim_ctrl.sv $root/rtl/ikatrim_decode.sv]
    if {[catch {exec -ignorestderr timeout 300 iverilog -g2012 -o $dir/model.vvp {*}$sources 2>@1} output]} {
        measure::fail "iverilog failed: $output"
    }
    if {[catch {exec -ignorestderr timeout 300 vvp -n $dir/model.vvp +ikatrim_parameters=$parameters > $dir/model.txt 2>@1} output]} {
        measure::fail "vvp failed: $output"
    }
    set currents [dict create]
    foreach line [split [slurp $dir/model.txt] \n] {
        if {[regexp {^model (\S+) (\S+)$} $line -> code current]} {
            if {![measure::isnum $current]} { measure::fail "model: code $code gives '$current'" }
            dict set currents [measure::code_of $code] [expr {double($current)}]
        } elseif {[string trim $line] ne "" && ![regexp {^model done} $line]} {
            measure::fail "model: unread line '$line'"
        }
    }
    if {[dict size $currents] != $measure::ncodes} {
        measure::fail "model: [dict size $currents] codes, $measure::ncodes expected"
    }
    return $currents
}

# Largest difference between two code -> current dicts, in LSB, and its code
proc model::max_error {model transistors} {
    variable lsb
    set worst -1.0
    set at -1
    for {set k 0} {$k < $measure::ncodes} {incr k} {
        foreach d [list $model $transistors] {
            if {![dict exists $d $k]} { measure::fail "code $k is missing" }
        }
        set e [expr {abs([dict get $model $k] - [dict get $transistors $k]) / $lsb}]
        if {$e > $worst} { set worst $e; set at $k }
    }
    list $worst $at
}

proc model::main {argv} {
    variable lsb
    set sweep 1
    foreach a $argv {
        switch -- $a {
            --no-sweep { set sweep 0 }
            default { measure::fail "unknown argument $a\nusage: tclsh scripts/model.tcl \[--no-sweep\]" }
        }
    }
    set root [pwd]
    set header [env SIGNOFF_HEADER]
    set netlist [env SIGNOFF_NETLIST]
    set dir [env SIGNOFF_DIR]

    # blocks in place
    assemble $root benches/model_blocks.sp $header $netlist $dir/model_blocks.sp
    set held [simulate $dir model_blocks model_held.dat]
    set parameters [parameters $held [measure::read_table $dir/model_shifted.dat] \
        [measure::read_table $dir/model_pin.dat]]
    write_parameters $parameters $dir/ikatrim_parameters.txt

    # the model's own linearity
    set model [run_model $root $dir $dir/ikatrim_parameters.txt]
    set codes [dict keys $model]
    set figures [measure::linearity $codes [dict values $model] $lsb]
    foreach name {dnl_max_lsb inl_max_lsb zero_code_ua gain_error_pct} {
        dict set out $name [dict get $figures $name]
    }

    # figures of the parameters
    set points [dict size [dict get $parameters t_pin]]
    set last [expr {$points - 1}]
    set t [dict get $parameters t_pin]
    set a [dict get $parameters t_node_a]
    dict set out mirror_ratio [expr {([dict get $t $last] - [dict get $t 0]) / ([dict get $a $last] - [dict get $a 0])}]
    dict set out output_resistance_mohm [expr {-1e-6 / [dict get $parameters t_gout $last]}]
    dict set out compliance_lsb [expr {-[dict get $parameters t_gout $last] * 0.8 / $lsb}]
    dict set out offset_a_mv [expr {[dict get $parameters t_off_a $last] * 1e3}]
    dict set out offset_b_mv [expr {[dict get $parameters t_off_b 0] * 1e3}]
    set units 0.0
    for {set k 7} {$k < 14} {incr k} { set units [expr {$units + [dict get $parameters i_branch $k]}] }
    dict set out unit_ua [expr {$units / 7 * 1e6}]
    dict set out bleed_ua [expr {[dict get $parameters i_zero_a] * 1e6}]

    # against the transistors
    if {$sweep} {
        assemble $root benches/linearity.sp $header $netlist $dir/linearity.sp
        set tab [simulate $dir linearity linearity.dat]
        set transistors [measure::code_map [measure::column $tab v(code)] [measure::column $tab i(vpin)]]
        lassign [max_error $model $transistors] error code
        dict set out max_error_lsb $error
        dict set out worst_code $code
    }
    measure::emit $out
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    measure::main model.tcl { model::main $argv }
}
