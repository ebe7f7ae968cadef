# Readers and measurements shared by the measurement scripts

package require Tcl 8.6
package provide measure 1.0

namespace eval measure {
    variable ncodes 1024   ;# codes 0..1023 of the 10-bit DAC
}

proc measure::fail {msg} {
    return -code error -errorcode MEASURE $msg
}

# A number as ngspice writes it: decimal, optional exponent. nan, inf, hex
# and empty tokens are refused.
proc measure::isnum {s} {
    regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $s
}

# Read a wrdata file. Returns a dict: file, names (header list), rows (list of
# rows, each a list of doubles).
proc measure::read_table {file} {
    if {![file isfile $file]} { fail "$file: no such file" }
    if {[catch {open $file r} fh]} { fail "$file: cannot open: $fh" }
    set text [read $fh]
    close $fh
    if {[string trim $text] eq ""} { fail "$file: empty file" }
    set lines [split [string trimright $text "\n"] "\n"]
    set names [regexp -all -inline {\S+} [lindex $lines 0]]
    foreach n $names {
        if {[isnum $n]} { fail "$file: line 1: header expected, found number '$n'" }
    }
    set ncol [llength $names]
    set rows {}
    set ln 1
    foreach line [lrange $lines 1 end] {
        incr ln
        set f [regexp -all -inline {\S+} $line]
        if {[llength $f] != $ncol} {
            fail "$file: line $ln: [llength $f] fields, header has $ncol"
        }
        set row {}
        foreach x $f {
            if {![isnum $x]} { fail "$file: line $ln: not a number: '$x'" }
            lappend row [expr {double($x)}]
        }
        lappend rows $row
    }
    if {![llength $rows]} { fail "$file: no data rows after the header" }
    dict create file $file names $names rows $rows
}

# Indices of the header names equal (case-insensitive) to name.
proc measure::find_cols {tab name} {
    lsearch -all -exact [string tolower [dict get $tab names]] [string tolower $name]
}

# Values of the real column `name`. An empty name means the first column (the
# scale). A name found twice is a complex vector: use complex_column.
proc measure::column {tab name} {
    set file [dict get $tab file]
    if {$name eq ""} {
        set i 0
    } else {
        set idx [find_cols $tab $name]
        if {![llength $idx]} {
            fail "$file: no column '$name' (header: [dict get $tab names])"
        }
        if {[llength $idx] > 1} {
            fail "$file: column '$name' appears [llength $idx] times (complex vector?)"
        }
        set i [lindex $idx 0]
    }
    set out {}
    foreach row [dict get $tab rows] { lappend out [lindex $row $i] }
    return $out
}

# Complex vector `name`: either a name written twice (ngspice wrdata of a
# complex vector: real then imaginary column), or the pair real(name),
# imag(name). Returns a list of {re im} pairs.
proc measure::complex_column {tab name} {
    set file [dict get $tab file]
    set idx [find_cols $tab $name]
    if {[llength $idx] == 2 && [lindex $idx 1] == [lindex $idx 0] + 1} {
        lassign $idx ir ii
    } elseif {[llength $idx] == 0} {
        set ir [find_cols $tab "real($name)"]
        set ii [find_cols $tab "imag($name)"]
        if {[llength $ir] != 1 || [llength $ii] != 1} {
            fail "$file: no complex column '$name' (nor real($name), imag($name)) (header: [dict get $tab names])"
        }
    } else {
        fail "$file: column '$name' appears [llength $idx] times; a complex vector takes two adjacent columns"
    }
    set out {}
    foreach row [dict get $tab rows] {
        lappend out [list [lindex $row $ir] [lindex $row $ii]]
    }
    return $out
}

proc measure::scale {list k} {
    set out {}
    foreach x $list { lappend out [expr {$k * $x}] }
    return $out
}

# A code as an integer 0..ncodes-1 (it may be written as 1.023e+03).
proc measure::code_of {x} {
    variable ncodes
    set k [expr {round($x)}]
    if {abs($x - $k) > 1e-6 || $k < 0 || $k >= $ncodes} {
        fail "code $x is not an integer in 0..[expr {$ncodes - 1}]"
    }
    return $k
}

# dict code -> current; a duplicated code is an error.
proc measure::code_map {codes currents} {
    set m [dict create]
    foreach c $codes i $currents {
        set k [code_of $c]
        if {[dict exists $m $k]} { fail "code $k appears more than once" }
        dict set m $k $i
    }
    return $m
}

# Static linearity. Every code 0..1023 exactly once. Endpoint LSB.
proc measure::linearity {codes currents lsb} {
    variable ncodes
    set top [expr {$ncodes - 1}]
    set m [code_map $codes $currents]
    for {set k 0} {$k < $ncodes} {incr k} {
        if {![dict exists $m $k]} { fail "code $k is missing" }
        lappend I [dict get $m $k]
    }
    set i0 [lindex $I 0]
    set fs [expr {[lindex $I $top] - $i0}]
    if {$fs <= 0} {
        fail "current at code $top is not above code 0 ([lindex $I $top] vs $i0): wrong sign?"
    }
    set la [expr {$fs / $top}]
    set dmax 0.0; set dk 1; set imax 0.0; set ik 0; set mono 1
    for {set k 1} {$k < $ncodes} {incr k} {
        set step [expr {[lindex $I $k] - [lindex $I [expr {$k - 1}]]}]
        set dnl [expr {$step / $la - 1}]
        set inl [expr {([lindex $I $k] - $i0) / $la - $k}]
        set dnl_at($k) $dnl
        if {$step <= 0} { set mono 0 }
        if {abs($dnl) > $dmax} { set dmax [expr {abs($dnl)}]; set dk $k }
        if {abs($inl) > $imax} { set imax [expr {abs($inl)}]; set ik $k }
    }
    dict create dnl_max_lsb $dmax inl_max_lsb $imax \
        dnl_at_1 $dnl_at(1) dnl_at_32 $dnl_at(32) dnl_at_64 $dnl_at(64) \
        worst_dnl_code $dk worst_inl_code $ik monotonic $mono \
        gain_error_pct [expr {($fs / ($top * $lsb) - 1) * 100}] \
        zero_code_ua [expr {$i0 * 1e6}]
}

# Mean of y over tfrom <= t <= tto, trapezoidal (ngspice steps are not uniform).
proc measure::mean_from {t y tfrom {tto ""}} {
    set area 0.0; set span 0.0; set n 0; set last {}
    foreach ti $t yi $y {
        if {$ti < $tfrom} continue
        if {$tto ne "" && $ti > $tto} break
        incr n
        if {$last ne ""} {
            lassign $last tp yp
            set area [expr {$area + ($ti - $tp) * ($yi + $yp) / 2}]
            set span [expr {$span + $ti - $tp}]
        }
        set last [list $ti $yi]
    }
    if {$n == 0} { fail "no points in the final window (t >= $tfrom)" }
    if {$span <= 0} { return [lindex $last 1] }
    expr {$area / $span}
}

# Settling. t0: start; band: half-width in amps; tfinal: start of the window
# whose mean is the final value; tend: end of that window (default: end of
# the record). Returns dict settle (seconds after t0), final, start (value at t0).
proc measure::settle {t y t0 band tfinal {tend ""}} {
    set n [llength $t]
    if {$n < 2} { fail "fewer than two time points" }
    for {set i 1} {$i < $n} {incr i} {
        if {[lindex $t $i] < [lindex $t [expr {$i - 1}]]} {
            fail "time decreases at row [expr {$i + 1}]"
        }
    }
    set tb [lindex $t 0]; set te [lindex $t end]
    if {$tend ne ""} {
        if {$tend > $te} { fail "window end $tend after the end of the record ($te)" }
        set te $tend
    }
    if {$t0 < $tb || $t0 >= $te} { fail "t0 = $t0 outside the record ($tb .. $te)" }
    if {$tfinal <= $t0 || $tfinal > $te} {
        fail "final window start $tfinal not within (t0, end of window = $te]"
    }
    if {$band <= 0} { fail "band must be positive" }
    set final [mean_from $t $y $tfinal $te]
    # points from t0 to the window's end, with the value at t0 interpolated
    set ts {}; set ys {}
    for {set i 0} {$i < $n} {incr i} {
        set ti [lindex $t $i]
        if {$ti < $t0} continue
        if {$ti > $te} break
        if {![llength $ts] && $ti > $t0} {
            set tp [lindex $t [expr {$i - 1}]]; set yp [lindex $y [expr {$i - 1}]]
            lappend ts $t0
            lappend ys [expr {$yp + ([lindex $y $i] - $yp) * ($t0 - $tp) / ($ti - $tp)}]
        }
        lappend ts $ti; lappend ys [lindex $y $i]
    }
    if {[llength $ts] < 2} { fail "fewer than two time points between $t0 and $te" }
    set last -1
    for {set i [expr {[llength $ts] - 1}]} {$i >= 0} {incr i -1} {
        if {abs([lindex $ys $i] - $final) > $band} { set last $i; break }
    }
    if {$last < 0} { return [dict create settle 0.0 final $final start [lindex $ys 0]] }
    set tl [lindex $ts $last]
    if {$last == [llength $ts] - 1 || $tl >= $tfinal} {
        fail "did not settle: outside final +- band at t = $tl, within the final window (from $tfinal)"
    }
    set yl [lindex $ys $last]
    set tn [lindex $ts [expr {$last + 1}]]; set yn [lindex $ys [expr {$last + 1}]]
    set edge [expr {$yl > $final ? $final + $band : $final - $band}]
    set tc [expr {$tn == $tl ? $tl : $tl + ($edge - $yl) / ($yn - $yl) * ($tn - $tl)}]
    dict create settle [expr {$tc - $t0}] final $final start [lindex $ys 0]
}

# Largest excursion of y from a step at t0 to tend with the given start and final values.
# Once y has come within band of final, or passed it, any later distance from final beyond
# the band counts, so a plain approach reads 0. Before that, only a move beyond start, away
# from final, counts, and it is taken from start, so that noise on the old level does not
# read as the whole step.
proc measure::excursion {t y t0 tend start final band} {
    set toward [expr {$final >= $start ? 1 : -1}]
    set passed 0; set worst 0.0; set n 0
    foreach ti $t yi $y {
        if {$ti < $t0} continue
        if {$ti > $tend} break
        incr n
        if {!$passed && $toward * ($yi - $final) >= -$band} { set passed 1 }
        if {$passed} {
            set d [expr {abs($yi - $final)}]
            if {$d <= $band} continue
        } else {
            set d [expr {-$toward * ($yi - $start)}]
        }
        if {$d > $worst} { set worst $d }
    }
    if {$n < 2} { fail "fewer than two time points between $t0 and $tend" }
    return $worst
}

# Integral of |y - final| from t0 to t1, trapezoidal, each segment split where y crosses final.
proc measure::glitch_area {t y t0 t1 final} {
    if {$t1 < $t0} { fail "glitch window ends ($t1) before it starts ($t0)" }
    set area 0.0; set last {}
    foreach ti $t yi $y {
        set d [expr {$yi - $final}]
        if {$last ne ""} {
            lassign $last tp dp
            # clip the segment to t0..t1
            set a [expr {max($tp, $t0)}]; set b [expr {min($ti, $t1)}]
            if {$b > $a && $ti > $tp} {
                set da [expr {$dp + ($d - $dp) * ($a - $tp) / ($ti - $tp)}]
                set db [expr {$dp + ($d - $dp) * ($b - $tp) / ($ti - $tp)}]
                if {$da * $db >= 0} {
                    set area [expr {$area + ($b - $a) * abs($da + $db) / 2}]
                } else {
                    set area [expr {$area + ($b - $a) * ($da * $da + $db * $db) / (2 * (abs($da) + abs($db)))}]
                }
            }
            if {$tp >= $t1} break
        }
        set last [list $ti $d]
    }
    return $area
}

# Largest excursion of y above final over t0 <= t <= tend, in units of lsb. Returns dict
# excursion and at (the time of the peak).
proc measure::peak_above {t y t0 tend final lsb} {
    if {$lsb <= 0} { fail "lsb must be positive" }
    set peak ""; set at ""
    foreach ti $t yi $y {
        if {$ti < $t0} continue
        if {$ti > $tend} break
        if {$peak eq "" || $yi > $peak} { set peak $yi; set at $ti }
    }
    if {$peak eq ""} { fail "no points between $t0 and $tend" }
    dict create excursion [expr {($peak - $final) / $lsb}] at $at
}

# Transfer error over the codes given: max |I(code) - I(0) - code*lsb| in % of
# full scale (1023*lsb).
proc measure::transfer {codes currents lsb} {
    variable ncodes
    set m [code_map $codes $currents]
    if {![dict exists $m 0]} { fail "code 0 is missing" }
    if {[dict size $m] < 2} { fail "at least two codes are needed" }
    set i0 [dict get $m 0]
    set fs [expr {($ncodes - 1) * $lsb}]
    set worst -1.0; set wk 0
    foreach k [lsort -integer [dict keys $m]] {
        set e [expr {abs([dict get $m $k] - $i0 - $k * $lsb) / $fs * 100}]
        if {$e > $worst} { set worst $e; set wk $k }
    }
    dict create transfer_error_pct $worst worst_code $wk
}

# --- complex helpers: numbers are {re im} pairs ---
proc measure::cadd {a b} {
    list [expr {[lindex $a 0] + [lindex $b 0]}] [expr {[lindex $a 1] + [lindex $b 1]}]
}
proc measure::csub {a b} {
    list [expr {[lindex $a 0] - [lindex $b 0]}] [expr {[lindex $a 1] - [lindex $b 1]}]
}
proc measure::cmul {a b} {
    lassign $a ar ai; lassign $b br bi
    list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]
}
proc measure::cdiv {a b} {
    lassign $a ar ai; lassign $b br bi
    set d [expr {$br * $br + $bi * $bi}]
    if {$d == 0} { fail "complex division by zero" }
    list [expr {($ar * $br + $ai * $bi) / $d}] [expr {($ai * $br - $ar * $bi) / $d}]
}

# Tian's loop gain from the two probe runs (form as in F. Wiedmann's
# loopgain2 / LTspice example):
#   T = -1 / (1 - 1 / (2*(i1*v2 - v1*i2) + v1 + i2))
# Probe: an AC voltage source Vp in series in the loop and an AC current source
# Ip injecting into the node n at Vp's + terminal. Run 1: Vp ac 1, Ip ac 0.
# Run 2: Vp ac 0, Ip ac 1. v = v(n), i = i(Vp) (ngspice: current into Vp's +
# terminal). Which side of the break n is on does not matter, provided Ip
# drives the node at Vp's + terminal. T is the return ratio: positive at DC for
# negative feedback, unstable at T = -1. Arguments and result are {re im}.
proc measure::tian {v1 i1 v2 i2} {
    set one {1.0 0.0}
    set d [cadd [cmul {2.0 0.0} [csub [cmul $i1 $v2] [cmul $v1 $i2]]] [cadd $v1 $i2]]
    cdiv {-1.0 0.0} [csub $one [cdiv $one $d]]
}

# Tian's T over a whole table with four complex columns (names as written by
# wrdata, e.g. v(x1) i(vp1) v(x2) i(vp2)). Returns a list of {re im}.
proc measure::tian_table {tab v1 i1 v2 i2} {
    set out {}
    foreach a [complex_column $tab $v1] b [complex_column $tab $i1] \
            c [complex_column $tab $v2] d [complex_column $tab $i2] {
        lappend out [tian $a $b $c $d]
    }
    return $out
}

# Loop-gain figures from frequency f and T as {re im} pairs. Returns dict
# pm_deg ugf_hz dc_gain_db. Phase unwrapped from the lowest frequency;
# crossover and phase interpolated linearly in log10(f).
# open_rhp: right-half-plane poles of the open loop at this break (0 or 1). With one,
# the loop starts near +90 degrees, which is taken as -270, and the Nyquist criterion
# needs the phase to rise through -180 once, net, while |T| is above 1.
proc measure::loopgain {f T {open_rhp 0}} {
    if {$open_rhp ni {0 1}} { fail "open-loop right-half-plane poles must be 0 or 1, not '$open_rhp'" }
    set n [llength $f]
    if {$n < 2} { fail "fewer than two frequency points" }
    set pi [expr {acos(-1)}]
    set prev {}
    set off 0.0
    set P {}; set M {}
    foreach fi $f z $T {
        if {$fi <= 0} { fail "frequency $fi not positive" }
        if {$prev ne "" && $fi <= $prev} { fail "frequency not increasing at $fi (after $prev)" }
        set prev $fi
        lassign $z re im
        set mag [expr {hypot($re, $im)}]
        if {$mag == 0} { fail "|T| = 0 at $fi Hz" }
        set ph [expr {atan2($im, $re) * 180 / $pi}]
        if {[llength $P]} {
            set p [expr {$ph + $off}]
            while {$p - [lindex $P end] > 180} { set p [expr {$p - 360}]; set off [expr {$off - 360}] }
            while {$p - [lindex $P end] < -180} { set p [expr {$p + 360}]; set off [expr {$off + 360}] }
            set ph $p
        }
        lappend P $ph
        lappend M $mag
    }
    if {[lindex $M 0] <= 1} {
        fail "|T| = [lindex $M 0] is not above 1 at the first frequency [lindex $f 0] Hz"
    }
    # A negative feedback loop starts between 0 (type 0) and -180 degrees (type 2).
    # Anything else would unwrap into a margin that means nothing, such as 400 degrees.
    set start [lindex $P 0]
    if {$open_rhp} {
        if {$start < 45 || $start > 135} {
            fail "phase [format %.1f $start] deg at the first frequency [lindex $f 0] Hz: not the +90 deg start of a loop with one open-loop right-half-plane pole"
        }
        set shifted {}
        foreach p $P { lappend shifted [expr {$p - 360}] }
        set P $shifted
    } elseif {$start > 45 || $start < -225} {
        fail "phase [format %.1f $start] deg at the first frequency [lindex $f 0] Hz: not a negative feedback loop"
    }
    set turns 0
    for {set i 0} {$i < $n - 1} {incr i} {
        set j [expr {$i + 1}]
        if {[lindex $M $i] > 1 && [lindex $M $j] > 1} {
            if {[lindex $P $i] < -180 && [lindex $P $j] >= -180} { incr turns }
            if {[lindex $P $i] >= -180 && [lindex $P $j] < -180} { incr turns -1 }
        }
        if {[lindex $M $i] > 1 && [lindex $M $j] <= 1} {
            if {$open_rhp && $turns != $open_rhp} {
                fail "the phase crosses -180 deg upwards $turns times, net, while |T| > 1, where a loop with $open_rhp open-loop right-half-plane pole needs $open_rhp: unstable"
            }
            set x0 [expr {log10([lindex $f $i])}]; set x1 [expr {log10([lindex $f $j])}]
            set y0 [expr {log10([lindex $M $i])}]; set y1 [expr {log10([lindex $M $j])}]
            set r [expr {$y0 / ($y0 - $y1)}]
            set ugf [expr {10 ** ($x0 + $r * ($x1 - $x0))}]
            set ph [expr {[lindex $P $i] + $r * ([lindex $P $j] - [lindex $P $i])}]
            return [dict create pm_deg [expr {180 + $ph}] ugf_hz $ugf \
                dc_gain_db [expr {20 * log10([lindex $M 0])}]]
        }
    }
    fail "no crossover in range: |T| stays above 1 up to [lindex $f end] Hz"
}

# --- command-line helpers for the wrappers ---

# Parse "--name value" options against a dict of defaults; the remaining
# arguments are returned as files. Returns {opts files}.
proc measure::getopts {argv defaults usage} {
    set opts $defaults
    set files {}
    for {set i 0} {$i < [llength $argv]} {incr i} {
        set a [lindex $argv $i]
        if {[string match --* $a]} {
            set k [string range $a 2 end]
            if {![dict exists $defaults $k]} { fail "unknown option $a\nusage: $usage" }
            if {$i + 1 >= [llength $argv]} { fail "option $a needs a value\nusage: $usage" }
            dict set opts $k [lindex $argv [incr i]]
        } else {
            lappend files $a
        }
    }
    list $opts $files
}

proc measure::number {name value} {
    if {![isnum [string trim $value]]} { fail "--$name: not a number: '$value'" }
    expr {double($value)}
}

# Print figures as "name = value" (integers as integers).
proc measure::emit {figs {prefix ""}} {
    dict for {k v} $figs {
        if {[string is entier -strict $v]} {
            puts "$prefix$k = $v"
        } else {
            puts "$prefix$k = [format %.8g $v]"
        }
    }
}

# Run a wrapper body; on error print "script: error: msg" to stderr, exit 1.
proc measure::main {script body} {
    if {[catch {uplevel 1 $body} msg opt]} {
        if {[dict get $opt -errorcode] eq "MEASURE"} {
            puts stderr "$script: error: $msg"
        } else {
            puts stderr "$script: internal error: $msg\n[dict get $opt -errorinfo]"
        }
        exit 1
    }
}

# Wrapper body shared by linearity.tcl and transfer.tcl: a table of codes and currents
proc measure::code_table_main {script measurement argv} {
    set usage "tclsh $script \[--code NAME\] \[--col NAME\] \[--sign -1|1\] \[--lsb A\] FILE"
    lassign [getopts $argv {code "" col i(vpin) sign 1 lsb 100e-9} $usage] o files
    if {[llength $files] != 1} { fail "one FILE expected\nusage: $usage" }
    set sign [number sign [dict get $o sign]]
    if {abs($sign) != 1} { fail "--sign must be 1 or -1" }
    set tab [read_table [lindex $files 0]]
    set codes [column $tab [dict get $o code]]
    set cur [scale [column $tab [dict get $o col]] $sign]
    emit [$measurement $codes $cur [number lsb [dict get $o lsb]]]
}
