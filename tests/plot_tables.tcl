# Tests of scripts/plot_tables.tcl, inputs in tests/cases/plots and tables of a made-up DAC
set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set script [file join $root scripts plot_tables.tcl]
set cases [file join $here cases plots]
set scratch [file join $root build tests plot_tables]
file mkdir $scratch

source [file join $here checks.tcl]

# exit code, stdout and stderr of one run
proc run {args} {
    set out [file join $::scratch run.out]
    set err [file join $::scratch run.err]
    set rc [catch {exec [info nameofexecutable] $::script {*}$args > $out 2> $err} msg status]
    if {$rc} {
        set code [dict get $status -errorcode]
        set rc [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : -1}]
    }
    set result [list $rc]
    foreach file [list $out $err] {
        set fh [open $file]; lappend result [read $fh]; close $fh
    }
    return $result
}

# a run that must succeed: its figures as a dict, empty if it failed
proc figures {name args} {
    lassign [run {*}$args] rc out err
    if {$rc != 0 || $err ne ""} { miss $name "exit $rc: [string trim $err]"; return {} }
    set figures [dict create]
    foreach line [split [string trim $out] \n] {
        if {![regexp {^([A-Za-z0-9_]+) = (\S+)$} $line -> key value] || ![string is double -strict $value]} {
            miss $name "unread line '$line'"; return {}
        }
        dict set figures $key $value
    }
    pass $name
    return $figures
}

# a run that must fail with a message; replaces the refused of tests/checks.tcl, which takes
# a script body
proc refused {name pattern args} {
    lassign [run {*}$args] rc out err
    if {$rc == 1 && $out eq "" && [string match -nocase *$pattern* $err]} {
        pass $name
    } else {
        miss $name "exit $rc, stdout '[string trim $out]', stderr '[string trim $err]', expected '$pattern'"
    }
}

# rows of a table that the script wrote, without its header
proc table {file} {
    set fh [open $file]; set lines [split [string trim [read $fh]] \n]; close $fh
    lrange $lines 1 end
}

proc case {name} { file join $::cases $name }

# A made-up DAC of 100 nA steps on 3.7 uA. The sweep has code 512 a quarter LSB
# high and is written in Gray order, as the linearity bench walks; the model has
# code 100 a tenth low.
proc dac {code bumps} {
    set i [expr {3.7e-6 + $code * 100e-9}]
    if {[dict exists $bumps $code]} { set i [expr {$i + [dict get $bumps $code] * 100e-9}] }
    return $i
}
set fh [open $scratch/model.txt w]
for {set k 0} {$k < 1024} {incr k} { puts $fh [format "model %d %.12e" $k [dac $k {100 -0.1}]] }
puts $fh "model done"
close $fh
set fh [open $scratch/linearity.dat w]
puts $fh " v-sweep           v(code)           i(vpin)          "
for {set i 0} {$i < 1024} {incr i} {
    set code [expr {$i ^ ($i >> 1)}]
    puts $fh [format " %.10e  %.10e  %.10e " $i $code [dac $code {512 0.25}]]
}
close $fh
set fh [open $scratch/linearity_short.dat w]
puts $fh " v-sweep           v(code)           i(vpin)          "
for {set i 0} {$i < 1000} {incr i} {
    set code [expr {$i ^ ($i >> 1)}]
    puts $fh [format " %.10e  %.10e  %.10e " $i $code [dac $code {}]]
}
close $fh

# linearity: known answer
set figures [figures linearity_runs linearity --model $scratch/model.txt --sweep $scratch/linearity.dat --out $scratch/linearity_table.dat]
if {[dict size $figures]} {
    near linearity_sweep_dnl [dict get $figures sweep_dnl_max_lsb] 0.25 1e-6
    near linearity_sweep_inl [dict get $figures sweep_inl_max_lsb] 0.25 1e-6
    near linearity_model_dnl [dict get $figures model_dnl_max_lsb] 0.1 1e-6
    near linearity_model_inl_code [dict get $figures model_worst_inl_code] 100 0
    set rows [table $scratch/linearity_table.dat]
    if {[llength $rows] == 1024 && [lindex $rows 0 3] eq "NaN" && [lindex $rows 0 4] eq "NaN"} {
        pass linearity_code_0_has_no_step
    } else {
        miss linearity_code_0_has_no_step "[llength $rows] rows, first '[lindex $rows 0]'"
    }
    lassign [lindex $rows 512] code model sweep model_dnl sweep_dnl model_inl sweep_inl difference
    near linearity_sweep_ua_512 $sweep [expr {3.7 + 51.225}] 1e-6
    near linearity_sweep_dnl_512 $sweep_dnl 0.25 1e-5
    near linearity_sweep_inl_512 $sweep_inl 0.25 1e-5
    near linearity_difference_512 $difference 0.25 1e-5
    lassign [lindex $rows 101] code model sweep model_dnl sweep_dnl model_inl sweep_inl difference
    near linearity_model_dnl_101 $model_dnl 0.1 1e-5
    near linearity_sweep_dnl_101 $sweep_dnl 0.0 1e-5
}

# linearity: missing and garbled inputs
refused linearity_no_model "no such file" linearity --model $scratch/absent.txt --sweep $scratch/linearity.dat --out $scratch/x.dat
refused linearity_model_truncated "stopped early" linearity --model [case model_truncated.txt] --sweep $scratch/linearity.dat --out $scratch/x.dat
refused linearity_model_garbled "line 3" linearity --model [case model_garbled.txt] --sweep $scratch/linearity.dat --out $scratch/x.dat
refused linearity_sweep_short "1000 codes" linearity --model $scratch/model.txt --sweep $scratch/linearity_short.dat --out $scratch/x.dat
refused linearity_no_out "--out is missing" linearity --model $scratch/model.txt --sweep $scratch/linearity.dat

# loopgain: three poles at 10 kHz and a DC gain of 100, written as servo_ac writes T
set pi [expr {acos(-1)}]
set fh [open $scratch/loop.dat w]
puts $fh " frequency         t                 t                "
for {set i 0} {$i <= 120} {incr i} {
    set f [expr {1e3 * 10 ** ($i / 20.0)}]
    set magnitude [expr {100.0 / (1 + ($f / 1e4) ** 2) ** 1.5}]
    set phase [expr {-3 * atan($f / 1e4)}]
    puts $fh [format " %.10e %.10e %.10e " $f [expr {$magnitude * cos($phase)}] [expr {$magnitude * sin($phase)}]]
}
close $fh
set crossing [expr {1e4 * sqrt(100 ** (2 / 3.0) - 1)}]
set figures [figures loopgain_runs loopgain --label loop --out $scratch/loop_table.dat $scratch/loop.dat]
if {[dict size $figures]} {
    near loopgain_pm [dict get $figures loop_pm_deg] [expr {180 - 3 * atan($crossing / 1e4) * 180 / $pi}] 0.5
    near loopgain_ugf [dict get $figures loop_ugf_hz] $crossing [expr {0.01 * $crossing}]
    set worst 0.0
    foreach row [table $scratch/loop_table.dat] {
        lassign $row f db phase
        set want [expr {-3 * atan($f / 1e4) * 180 / $pi}]
        set worst [expr {max($worst, abs($phase - $want))}]
    }
    near loopgain_phase_unwrapped_past_180 $worst 0.0 1e-3
    lassign [lindex [table $scratch/loop_table.dat] 0] f db phase
    near loopgain_dc_db $db [expr {20 * log10(100.0 / (1 + 0.01) ** 1.5)}] 1e-3
}
refused loopgain_garbled "not a number" loopgain --out $scratch/x.dat [case loop_garbled.dat]
refused loopgain_real "complex vector" loopgain --out $scratch/x.dat [case loop_real.dat]
refused loopgain_no_table "no such file" loopgain --out $scratch/x.dat $scratch/absent.dat

# noise: one transistor, one kit resistor and the load; 3, 4 and 0 pA at 1 kHz,
# 1.2, 1.6 and 1.5 pA at 1 MHz
set figures [figures noise_runs noise --out $scratch/noise_table.dat 512 [case noise_known.dat]]
if {[dict size $figures]} {
    near noise_resistors_1k [dict get $figures resistors_512_1k_pct] 64 1e-6
    near noise_bench_1k [dict get $figures bench_512_1k_pct] 0 1e-9
    near noise_resistors_1meg [dict get $figures resistors_512_1meg_pct] 40.96 1e-6
    near noise_bench_1meg [dict get $figures bench_512_1meg_pct] 36 1e-6
    lassign [lindex [table $scratch/noise_table.dat] 0] f total resistors transistors bench
    near noise_table_total $total 5 1e-9
    near noise_table_transistors $transistors 3 1e-9
}
refused noise_short "add up" noise --out $scratch/x.dat 512 [case noise_short.dat]
refused noise_negative "negative" noise --out $scratch/x.dat 512 [case noise_negative.dat]
refused noise_no_resistor "no resistor" noise --out $scratch/x.dat 512 [case noise_no_resistor.dat]
refused noise_odd_arguments "pairs" noise --out $scratch/x.dat 512
refused unknown_command "unknown command" bode --out $scratch/x.dat

puts "plot_tables: $npass passed, $nfail failed"
exit [expr {$nfail ? 1 : 0}]
