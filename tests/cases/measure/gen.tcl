# gen.tcl -- writes the large test inputs of tests/measure.tcl (lin_*, settle_*,
# lg_*, ripple_* files listed in README.txt) in ngspice wrdata format. The files are
# generated: edit this script, not them, and rerun:
#   tclsh tests/cases/measure/gen.tcl [OUTDIR]     (default: this folder)
# tests/measure.tcl checks that the committed files match this script.

set dir [expr {$argc ? [lindex $argv 0] : [file dirname [file normalize [info script]]]}]
set L 100e-9
set pi [expr {acos(-1)}]

proc num {x} { format %.8e $x }
proc put {file header rows} {
    set fh [open [file join $::dir $file] w]
    puts $fh " [join $header {  }]"
    foreach r $rows {
        set f {}
        foreach x $r { lappend f [num $x] }
        puts $fh " [join $f {  }]"
    }
    close $fh
}

# DAC currents from step errors d(k) (LSB, step k-1 -> k); the other steps
# share -(sum of d) so the endpoint LSB is exactly gain*L.
proc dac {planted i0 gain sign} {
    set sum 0.0
    dict for {k d} $planted { set sum [expr {$sum + $d}] }
    set c [expr {-$sum / (1023 - [dict size $planted])}]
    set x 0.0; set rows {}
    for {set k 0} {$k < 1024} {incr k} {
        if {$k > 0} {
            set x [expr {$x + 1 + ([dict exists $planted $k] ? [dict get $planted $k] : $c)}]
        }
        lappend rows [list $k [expr {$sign * ($i0 + $gain * $::L * $x)}]]
    }
    return $rows
}

# lin_a: -0.7 LSB at 63->64 (worst, early, negative), +0.5 at 899->900; written
# with the ngspice sign (negative currents), I(0) = 2 nA.
put lin_a.txt {v-sweep i(vpin)} [dac {64 -0.7 900 0.5} 2e-9 1.0 -1]
# lin_b: +0.7 at 999->1000 (worst, late, positive), -0.5 at 99->100, gain +2 %,
# I(0) = -5 nA; rows in descending code order.
put lin_b.txt {v-sweep i(vpin)} [lreverse [dac {100 -0.5 1000 0.7} -5e-9 1.02 1]]
# lin_nonmono: one negative step of -0.3 LSB (DNL -1.3) at 511->512.
put lin_nonmono.txt {v-sweep i(vpin)} [dac {512 -1.3} 0.0 1.0 1]
# lin_bow: INL bow 0.8*4k(1023-k)/1023^2 LSB (peak 0.8 at mid-scale).
set bow {}
for {set k 0} {$k < 1024} {incr k} {
    lappend bow [list $k [expr {$L * ($k + 0.8 * 4.0 * $k * (1023 - $k) / (1023.0 * 1023))}]]
}
put lin_bow.txt {v-sweep i(vpin)} $bow
put lin_missing.txt {v-sweep i(vpin)} [lreplace $bow 500 500]
put lin_dup.txt {v-sweep i(vpin)} [linsert $bow 501 [lindex $bow 500]]

# settle: 2 ns grid over 0..10 us, edge at t0 = 1 us, tau = 0.2 us, step
# 51.2 uA (codes 256 -> 768) from 25.6 uA. Band 50 nA: settle = tau*ln(1024).
proc series {fn} {
    set rows {}
    for {set n 0} {$n <= 5000} {incr n} {
        set t [expr {$n * 2e-9}]
        lappend rows [list $t [$fn $t]]
    }
    return $rows
}
proc rise {t} {
    expr {$t < 1e-6 ? 25.6e-6 : 25.6e-6 + 51.2e-6 * (1 - exp(-($t - 1e-6) / 0.2e-6))}
}
proc fall {t} {
    expr {$t < 1e-6 ? 76.8e-6 : 25.6e-6 + 51.2e-6 * exp(-($t - 1e-6) / 0.2e-6)}
}
# rise plus a triangle glitch of +200 nA, 5.00 .. 5.10 us, peak at 5.05 us
proc glitch {t} {
    set g [expr {abs($t - 5.05e-6) < 0.05e-6 ? 200e-9 * (1 - abs($t - 5.05e-6) / 0.05e-6) : 0}]
    expr {[rise $t] + $g}
}
# tau = 3 us: still moving through the final window
proc slow {t} {
    expr {$t < 1e-6 ? 25.6e-6 : 25.6e-6 + 51.2e-6 * (1 - exp(-($t - 1e-6) / 3e-6))}
}
put settle_rise.txt {time i(vpin)} [series rise]
put settle_fall.txt {time i(vpin)} [series fall]
put settle_glitch.txt {time i(vpin)} [series glitch]
put settle_slow.txt {time i(vpin)} [series slow]

# steps: 10 ns grid over 0..21 us, five code steps 4 us apart as in the settle
# bench (256 -> 768 -> 256 -> 287 -> 799 -> 287), each a plain exponential. The
# 256 -> 287 step is not judged. taus: time constants of the four judged steps.
proc steps {taus} {
    set edges {1e-6 5e-6 9e-6 13e-6 17e-6}
    set levels {25.6e-6 76.8e-6 25.6e-6 28.7e-6 79.9e-6 28.7e-6}
    set tau [linsert $taus 2 0.1e-6]
    set rows {}
    for {set n 0} {$n <= 2100} {incr n} {
        set t [expr {$n * 10e-9}]
        set y [lindex $levels 0]
        foreach edge $edges to [lrange $levels 1 end] tk $tau {
            if {$t < $edge} break
            set y [expr {$to + ($y - $to) * exp(-($t - $edge) / $tk)}]
        }
        lappend rows [list $t $y]
    }
    return $rows
}
# worst step last, then first; in steps_slow the 287 -> 799 step (tau 1.5 us)
# is still moving in its final microsecond
put steps_a.txt {time i(vpin)} [steps {0.2e-6 0.15e-6 0.12e-6 0.25e-6}]
put steps_b.txt {time i(vpin)} [steps {0.25e-6 0.15e-6 0.12e-6 0.2e-6}]
put steps_slow.txt {time i(vpin)} [steps {0.2e-6 0.15e-6 1.5e-6 0.2e-6}]

# startup: 20 ns grid over 0..40 us at 768 (76.8 uA). The supply ramp's edge at 2 us
# rises with tau1, EN is low from 20 us to 24 us, and the wake-up starts e above final
# and falls with tau2. Band 50 nA: ramp tau1*ln(1536), wake tau2*ln(e/50 nA).
proc startup {tau1 tau2 e} {
    set f 76.8e-6
    set rows {}
    for {set n 0} {$n <= 2000} {incr n} {
        set t [expr {$n * 20e-9}]
        if {$t < 2e-6 || ($t >= 20e-6 && $t < 24e-6)} {
            set y 0.0
        } elseif {$t < 20e-6} {
            set y [expr {$f * (1 - exp(-($t - 2e-6) / $tau1))}]
        } else {
            set y [expr {$f + $e * exp(-($t - 24e-6) / $tau2)}]
        }
        lappend rows [list $t $y]
    }
    return $rows
}
# ramp worse, then wake-up worse; in startup_slow the wake-up is still moving at the end
put startup_a.txt {time i(vpin)} [startup 1e-6 1e-6 2e-6]
put startup_b.txt {time i(vpin)} [startup 0.2e-6 2e-6 3e-6]
put startup_slow.txt {time i(vpin)} [startup 0.2e-6 6e-6 20e-6]

# loop gains, 20 points a decade. Complex T from numerator / product of
# (j f/fz) integrator and (1 + j f/fp) poles.
proc lg {file header f0 f1 k nint poles} {
    set rows {}
    for {set e [expr {round(20 * log10($f0))}]} {$e <= round(20 * log10($f1))} {incr e} {
        set f [expr {10 ** ($e / 20.0)}]
        set z [list $k 0.0]
        for {set i 0} {$i < $nint} {incr i} { set z [list [lindex $z 1] [expr {-[lindex $z 0]}]] ; set z [list [expr {[lindex $z 0] / $f}] [expr {[lindex $z 1] / $f}]] }
        foreach p $poles {
            lassign $z a b
            set c 1.0; set d [expr {$f / $p}]
            set m [expr {$c * $c + $d * $d}]
            set z [list [expr {($a * $c + $b * $d) / $m}] [expr {($b * $c - $a * $d) / $m}]]
        }
        lappend rows [list $f {*}$z]
    }
    put $file $header $rows
}
# T = fu/(j f): pm 90, ugf 100 kHz, 60 dB at 100 Hz; complex vector as wrdata writes it
lg lg_int.txt {frequency t t} 100 1e9 1e5 1 {}
# T = sqrt(2) fp/(j f (1 + j f/fp)), fp = 1.3 MHz (off the grid): pm 45, ugf 1.3 MHz
lg lg_pole.txt {frequency real(t) imag(t)} 1e3 1e9 [expr {sqrt(2) * 1.3e6}] 1 {1.3e6}
# T = 1000/(1 + j f/1k)^3: crossover at sqrt(99) kHz, pm = 180 - 3 atan(sqrt 99) = -72.78
lg lg_3pole.txt {frequency t t} 1 1e6 1000 0 {1e3 1e3 1e3}
# T = 10/(1 + j f/1k) up to 5 kHz: never crosses 1
lg lg_nocross.txt {frequency t t} 1 5e3 10 0 {1e3}
# T = 0.5/(1 + j f/1k): below 1 from the start
lg lg_low.txt {frequency t t} 1 1e6 0.5 0 {1e3}
# T = -fu/(j f (1 + j f/fp)): the loop gain of lg_pole with its sign turned, +90 deg at first
lg lg_positive.txt {frequency t t} 1e3 1e9 [expr {-sqrt(2) * 1.3e6}] 1 {1.3e6}
# T = (fu/(j f)) (1 + j f/fz)/(j f/fc - 1)/(1 + j f/fp), fu = 1 MHz, fz = fc = 100 kHz,
# fp = 2 MHz: one open-loop pole in the right half plane, +90 deg at first, rising
# through -180 deg at 100 kHz with |T| near 10; crossover 0.910 MHz, pm 52.99
proc cmul {a b} { list [expr {[lindex $a 0] * [lindex $b 0] - [lindex $a 1] * [lindex $b 1]}] [expr {[lindex $a 0] * [lindex $b 1] + [lindex $a 1] * [lindex $b 0]}] }
proc cdiv {a b} {
    set m [expr {[lindex $b 0] ** 2 + [lindex $b 1] ** 2}]
    list [expr {([lindex $a 0] * [lindex $b 0] + [lindex $a 1] * [lindex $b 1]) / $m}] [expr {([lindex $a 1] * [lindex $b 0] - [lindex $a 0] * [lindex $b 1]) / $m}]
}
set rows {}
for {set e 60} {$e <= 180} {incr e} {
    set f [expr {10 ** ($e / 20.0)}]
    set z [cdiv [list 1e6 0.0] [list 0.0 $f]]
    set z [cmul $z [list 1.0 [expr {$f / 1e5}]]]
    set z [cdiv $z [list -1.0 [expr {$f / 1e5}]]]
    set z [cdiv $z [list 1.0 [expr {$f / 2e6}]]]
    lappend rows [list $f {*}$z]
}
put lg_rhp.txt {frequency t t} $rows

# ripple: quiet at 80 uA up to 1 us, then a sine of amplitude a (A) at f (Hz) on a
# mean moved by shift (A); grid of step (s) up to tend
proc ripple {f a shift step tend} {
    set rows {}
    for {set n 0} {$n * $step <= $tend + 1e-15} {incr n} {
        set t [expr {$n * $step}]
        set y 80e-6
        if {$t > 1e-6} {
            set y [expr {$y + $shift + $a * sin(2 * $::pi * $f * ($t - 1e-6))}]
        }
        lappend rows [list $t $y]
    }
    return $rows
}
# +3 LSB with 200 LSB peak-to-peak at 20 MHz on a 0.7 ns grid, so that no window
# edge falls on a point; -5 LSB with 40 LSB peak-to-peak at 1 MHz on a 10 ns grid
put ripple_up.txt {time i(vpin)} [ripple 20e6 10e-6 0.3e-6 0.7e-9 3.5e-6]
put ripple_down.txt {time i(vpin)} [ripple 1e6 2e-6 -0.5e-6 10e-9 6e-6]
# ripple_up again at twice the step with an error of +0.4 LSB on its shift
put ripple_coarse.txt {time i(vpin)} [ripple 20e6 10e-6 0.34e-6 1.4e-9 3.5e-6]

# large steps: 10 ns grid over 0..17 us, four steps 4 us apart between code 0 (3.7 uA)
# and full scale (106 uA), each an exponential (tau 0.1 us, 0.05 us for the last) plus a
# triangle of known height and half-width. Band 50 nA: a triangle of height A and
# half-width h peaking at tp is last outside the band at tp + h (1 - 50 nA / A).
#   1 us, up, +5 uA at 3 us, h 0.2 us: settles 2.198 us, excursion 50 LSB
#   5 us, down, -8 uA at 6 us, h 0.1 us: settles 1.099375 us, excursion 80 LSB
#   9 us, up, plain: settles 0.1 ln(102.3 / 0.05) us, excursion 0
#  13 us, down, back up toward start by +10 uA at 14.5 us, h 0.3 us: settles 1.7985 us,
#      excursion 100 LSB
proc triangle {t tp h a} {
    expr {abs($t - $tp) < $h ? $a * (1 - abs($t - $tp) / $h) : 0.0}
}
proc large {t} {
    set lo 3.7e-6; set hi 106e-6
    if {$t < 1e-6} { return $lo }
    if {$t < 5e-6} { return [expr {$hi - ($hi - $lo) * exp(-($t - 1e-6) / 0.1e-6) + [triangle $t 3e-6 0.2e-6 5e-6]}] }
    if {$t < 9e-6} { return [expr {$lo + ($hi - $lo) * exp(-($t - 5e-6) / 0.1e-6) + [triangle $t 6e-6 0.1e-6 -8e-6]}] }
    if {$t < 13e-6} { return [expr {$hi - ($hi - $lo) * exp(-($t - 9e-6) / 0.1e-6)}] }
    expr {$lo + ($hi - $lo) * exp(-($t - 13e-6) / 0.05e-6) + [triangle $t 14.5e-6 0.3e-6 10e-6]}
}
set rows {}
for {set n 0} {$n <= 1700} {incr n} {
    set t [expr {$n * 10e-9}]
    lappend rows [list $t [expr {-[large $t]}]]
}
put steps_large.txt {time i(vpin)} $rows

# carry glitches, written with the ngspice sign: 1 ns steps for 100 ns after each window
# start, 10 ns elsewhere, 0..4 us. At 1.005 us the current moves up by one LSB (51.1 to
# 51.2 uA) at once, with a triangle of +4 uA and half-width 20 ns peaking at 1.025 us,
# through the final value: excursion 40 LSB, area 0.8 LSB x us, settled 44.75 ns after
# the window starts at 1 us. From 2.505 us it first rises from 51.2 uA by the same
# triangle, away from the final 51.1 uA, and drops to it at 2.545 us: excursion 40 LSB
# taken from the start, settled at 44.83 ns (the last 1 ns segment, 51.4 to 51.1 uA, leaves
# the band at 0.83 ns), area 0.8 + 0.1 uA x 39 ns and that segment, 0.8395 LSB x us.
proc carry {t} {
    if {$t < 1.005e-6 - 1e-13} { return 51.1e-6 }
    if {$t < 2.5e-6} { return [expr {51.2e-6 + [triangle $t 1.025e-6 20e-9 4e-6]}] }
    if {$t < 2.545e-6 - 1e-13} { return [expr {51.2e-6 + [triangle $t 2.525e-6 20e-9 4e-6]}] }
    return 51.1e-6
}
set times {}
for {set n 0} {$n <= 400} {incr n} { lappend times [expr {$n * 10e-9}] }
foreach edge {1e-6 2.5e-6} {
    for {set n 1} {$n < 100} {incr n} { lappend times [expr {$edge + $n * 1e-9}] }
}
set rows {}
foreach t [lsort -real -unique $times] { lappend rows [list $t [expr {-[carry $t]}]] }
put steps_carry.txt {time i(vpin)} $rows
