# gnuplot tables for the datasheet, from the tables that the benches leave
source [file join [file dirname [file normalize [info script]]] measure.tcl]

namespace eval plot_tables {
    variable lsb 100e-9
}

proc plot_tables::slurp {file} {
    if {![file isfile $file]} { measure::fail "$file: no such file" }
    if {[catch {open $file r} fh]} { measure::fail "$file: cannot open: $fh" }
    set text [read $fh]
    close $fh
    return $text
}

proc plot_tables::write {file header rows} {
    if {[catch {open $file w} fh]} { measure::fail "$file: cannot write: $fh" }
    puts $fh "# $header"
    foreach row $rows { puts $fh $row }
    close $fh
}

# The model bench's model.txt: "model CODE CURRENT" for every code, then "model done"
proc plot_tables::read_model {file} {
    set currents [dict create]
    set done 0
    set number 0
    foreach line [split [slurp $file] \n] {
        incr number
        if {[regexp {^model (\S+) (\S+)$} $line -> code current]} {
            if {$done} { measure::fail "$file: line $number: a code after 'model done'" }
            if {![measure::isnum $code] || ![measure::isnum $current]} {
                measure::fail "$file: line $number: not a code and a current: '$line'"
            }
            if {[catch {measure::code_of $code} k]} { measure::fail "$file: line $number: $k" }
            if {[dict exists $currents $k]} { measure::fail "$file: line $number: code $k twice" }
            dict set currents $k [expr {double($current)}]
        } elseif {$line eq "model done"} {
            set done 1
        } elseif {[string trim $line] ne ""} {
            measure::fail "$file: line $number: unread line '$line'"
        }
    }
    if {!$done} { measure::fail "$file: no 'model done' line, so the model stopped early" }
    if {[dict size $currents] != $measure::ncodes} {
        measure::fail "$file: [dict size $currents] codes, $measure::ncodes expected"
    }
    return $currents
}

# A DC sweep over the codes: code -> current, every code once
proc plot_tables::read_sweep {file code_column current_column} {
    set table [measure::read_table $file]
    set currents [measure::code_map [measure::column $table $code_column] [measure::column $table $current_column]]
    if {[dict size $currents] != $measure::ncodes} {
        measure::fail "$file: [dict size $currents] codes, $measure::ncodes expected"
    }
    return $currents
}

# DNL and INL at every code against the line through codes 0 and 1023, as
# measure::linearity takes them. Code 0 has no step, so its DNL is NaN.
proc plot_tables::per_code {currents} {
    set top [expr {$measure::ncodes - 1}]
    set zero [dict get $currents 0]
    set step [expr {([dict get $currents $top] - $zero) / $top}]
    if {$step <= 0} { measure::fail "the current at code $top is not above code 0" }
    set out [list [list NaN 0.0]]
    for {set k 1} {$k <= $top} {incr k} {
        set here [dict get $currents $k]
        set before [dict get $currents [expr {$k - 1}]]
        lappend out [list [expr {($here - $before) / $step - 1}] [expr {($here - $zero) / $step - $k}]]
    }
    return $out
}

proc plot_tables::linearity {argv} {
    variable lsb
    set usage "tclsh plot_tables.tcl linearity --model FILE --sweep FILE \[--code NAME\] \[--col NAME\] --out FILE"
    lassign [measure::getopts $argv {model "" sweep "" code v(code) col i(vpin) out ""} $usage] options rest
    if {[llength $rest]} { measure::fail "unexpected argument [lindex $rest 0]\nusage: $usage" }
    foreach name {model sweep out} {
        if {[dict get $options $name] eq ""} { measure::fail "--$name is missing\nusage: $usage" }
    }
    set model [read_model [dict get $options model]]
    set sweep [read_sweep [dict get $options sweep] [dict get $options code] [dict get $options col]]

    set rows {}
    set k 0
    foreach m [per_code $model] s [per_code $sweep] {
        lassign $m model_dnl model_inl
        lassign $s sweep_dnl sweep_inl
        set im [dict get $model $k]
        set is [dict get $sweep $k]
        set row [format "%d %.9g %.9g" $k [expr {$im * 1e6}] [expr {$is * 1e6}]]
        foreach value [list $model_dnl $sweep_dnl $model_inl $sweep_inl [expr {($is - $im) / $lsb}]] {
            if {$value eq "NaN"} { append row " NaN" } else { append row [format " %.6g" $value] }
        }
        lappend rows $row
        incr k
    }
    write [dict get $options out] "code model_ua sweep_ua model_dnl_lsb sweep_dnl_lsb model_inl_lsb sweep_inl_lsb sweep_minus_model_lsb" $rows

    set figures [dict create]
    foreach {prefix currents} [list model $model sweep $sweep] {
        set result [measure::linearity [dict keys $currents] [dict values $currents] $lsb]
        foreach name {dnl_max_lsb inl_max_lsb worst_inl_code} {
            dict set figures ${prefix}_$name [dict get $result $name]
        }
    }
    measure::emit $figures
}

# Magnitude in dB and phase in degrees of a loop gain, the phase unwrapped from
# the lowest frequency as measure::loopgain does it
proc plot_tables::loopgain {argv} {
    set usage "tclsh plot_tables.tcl loopgain \[--label L\] \[--open-rhp N\] \[--vec NAME\] --out FILE LOOP_TABLE"
    lassign [measure::getopts $argv {label "" open-rhp 0 vec t out ""} $usage] options rest
    if {[llength $rest] != 1} { measure::fail "one LOOP_TABLE expected\nusage: $usage" }
    if {[dict get $options out] eq ""} { measure::fail "--out is missing\nusage: $usage" }
    set label [dict get $options label]
    if {$label ne "" && ![regexp {^[A-Za-z][A-Za-z0-9_]*$} $label]} { measure::fail "--label: not a name: '$label'" }
    set rhp [dict get $options open-rhp]

    set file [lindex $rest 0]
    set table [measure::read_table $file]
    set frequencies [measure::column $table frequency]
    set loop [measure::complex_column $table [dict get $options vec]]
    if {[catch {measure::loopgain $frequencies $loop $rhp} result status]} {
        error "$file: $result" "" [dict get $status -errorcode]
    }

    set pi [expr {acos(-1)}]
    set rows {}
    set previous {}
    set turn [expr {$rhp ? -360.0 : 0.0}]
    foreach f $frequencies z $loop {
        lassign $z re im
        set phase [expr {atan2($im, $re) * 180 / $pi + $turn}]
        if {$previous ne ""} {
            while {$phase - $previous > 180} { set phase [expr {$phase - 360}]; set turn [expr {$turn - 360}] }
            while {$phase - $previous < -180} { set phase [expr {$phase + 360}]; set turn [expr {$turn + 360}] }
        }
        set previous $phase
        lappend rows [format "%.9g %.6g %.6g" $f [expr {20 * log10(hypot($re, $im))}] $phase]
    }
    write [dict get $options out] "frequency_hz magnitude_db phase_deg" $rows
    measure::emit [dict filter $result key pm_deg ugf_hz] [expr {$label eq "" ? "" : "${label}_"}]
}

# Every device's share of a .noise spectrum, from `wrdata FILE all` on the
# spectrum plot: the kit's resistors and transistors inside the converter, and
# the bench's own parts. A share is a device's total, not its thermal or flicker
# part, and the shares must add up to the output density.
proc plot_tables::noise_groups {file} {
    set table [measure::read_table $file]
    set names [dict get $table names]
    if {[lindex $names 0] ne "frequency"} { measure::fail "$file: the first column is not the frequency" }
    set index [lsearch -exact $names onoise_spectrum]
    if {$index < 0} { measure::fail "$file: no onoise_spectrum column" }

    set all [dict create]
    set i 0
    foreach name $names { dict set all $name $i; incr i }
    set groups {resistors {} transistors {} bench {}}
    dict for {name i} $all {
        if {![string match onoise?* $name] || $name eq "onoise_spectrum"} continue
        if {[regexp {^(.*)[._][^._]+$} $name -> parent] && [dict exists $all $parent]} continue
        if {[string match onoise_r.xdac.* $name]} {
            dict lappend groups resistors $i
        } elseif {[string match onoise.m.xdac.* $name]} {
            dict lappend groups transistors $i
        } elseif {[string match *.xdac.* $name]} {
            measure::fail "$file: $name is neither a resistor nor a transistor of the converter"
        } else {
            dict lappend groups bench $i
        }
    }
    if {![llength [dict get $groups resistors]]} { measure::fail "$file: no resistor of the converter makes noise" }
    if {![llength [dict get $groups transistors]]} { measure::fail "$file: no transistor of the converter makes noise" }

    set out {}
    set line 1
    foreach row [dict get $table rows] {
        incr line
        set f [lindex $row 0]
        set total [lindex $row $index]
        set sum 0.0
        set densities {}
        dict for {group columns} $groups {
            set power 0.0
            foreach c $columns {
                set d [lindex $row $c]
                if {$d < 0} { measure::fail "$file: line $line: [lindex $names $c] is negative ($d)" }
                set power [expr {$power + $d * $d}]
            }
            set sum [expr {$sum + $power}]
            lappend densities [expr {sqrt($power)}]
        }
        if {$total <= 0 || abs($sum / ($total * $total) - 1) > 0.01} {
            measure::fail "$file: line $line: the devices add up to [format %.4g [expr {sqrt($sum)}]], the output density is $total"
        }
        lappend out [list $f $total {*}$densities]
    }
    return $out
}

proc plot_tables::noise {argv} {
    set usage "tclsh plot_tables.tcl noise --out FILE CODE TABLE \[CODE TABLE ...\]"
    lassign [measure::getopts $argv {out ""} $usage] options rest
    if {[dict get $options out] eq ""} { measure::fail "--out is missing\nusage: $usage" }
    if {![llength $rest] || [llength $rest] % 2} { measure::fail "pairs of CODE and TABLE expected\nusage: $usage" }

    set header frequency_hz
    set columns {}
    set figures [dict create]
    foreach {code file} $rest {
        set code [measure::code_of $code]
        set spectrum [noise_groups $file]
        if {[llength $columns] && [llength $spectrum] != [llength [lindex $columns 0]]} {
            measure::fail "$file: [llength $spectrum] frequencies, the first table has [llength [lindex $columns 0]]"
        }
        append header " total_${code}_pa resistors_${code}_pa transistors_${code}_pa bench_${code}_pa"
        lappend columns $spectrum

        # shares of the noise power at 1 kHz and 1 MHz
        foreach {label frequency} {1k 1e3 1meg 1e6} {
            set row {}
            foreach point $spectrum {
                if {abs([lindex $point 0] / $frequency - 1) < 1e-6} { set row $point }
            }
            if {$row eq ""} { measure::fail "$file: no point at $frequency Hz" }
            lassign $row f total resistors transistors bench
            dict set figures resistors_${code}_${label}_pct [expr {100 * ($resistors / $total) ** 2}]
            dict set figures bench_${code}_${label}_pct [expr {100 * ($bench / $total) ** 2}]
        }
    }

    set rows {}
    set first [lindex $columns 0]
    for {set i 0} {$i < [llength $first]} {incr i} {
        set f [lindex $first $i 0]
        set row [format %.6g $f]
        foreach column $columns {
            lassign [lindex $column $i] g total resistors transistors bench
            if {abs($g / $f - 1) > 1e-9} { measure::fail "the tables have different frequencies ($f and $g Hz)" }
            foreach d [list $total $resistors $transistors $bench] { append row [format " %.6g" [expr {$d * 1e12}]] }
        }
        lappend rows $row
    }
    write [dict get $options out] $header $rows
    measure::emit $figures
}

# Every command prints its figures as "name = value" lines, which gnuplot can load as they are
proc plot_tables::main {argv} {
    set usage "tclsh plot_tables.tcl linearity|loopgain|noise OPTIONS"
    set command [lindex $argv 0]
    if {$command ni {linearity loopgain noise}} { measure::fail "unknown command '$command'\nusage: $usage" }
    $command [lrange $argv 1 end]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    measure::main plot_tables.tcl { plot_tables::main $argv }
}
