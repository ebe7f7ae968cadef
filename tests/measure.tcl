# Tests of the measurement scripts, inputs in tests/cases/measure

set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set scripts [file join $root scripts]
set cases [file join $here cases measure]
source [file join $scripts measure.tcl]
cd $cases   ;# the wrappers get file names relative to the cases folder

source [file join $here checks.tcl]

# Run a wrapper; returns {rc stdout stderr}.
proc run {script args} {
    set tmp [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] measure_test_[pid]]
    set rc [catch {exec [info nameofexecutable] [file join $::scripts $script.tcl] {*}$args > $tmp.out 2> $tmp.err} msg opt]
    if {$rc} {
        set ec [dict get $opt -errorcode]
        set rc [expr {[lindex $ec 0] eq "CHILDSTATUS" ? [lindex $ec 2] : -1}]
    }
    set r [list $rc]
    foreach x {out err} {
        set fh [open $tmp.$x]; lappend r [read $fh]; close $fh; file delete $tmp.$x
    }
    return $r
}

proc c {f} { file join $::cases $f }

# Wrapper must succeed and print each figure within tol of its expectation.
# checks: {figure expected tol ...}
proc ok {name script argl checks} {
    lassign [run $script {*}$argl] rc out err
    if {$rc != 0} { miss $name "exit $rc: [string trim $err]"; return }
    if {$err ne ""} { miss $name "stderr not empty: [string trim $err]"; return }
    set figs [dict create]
    foreach line [split [string trim $out] "\n"] {
        if {![regexp {^([A-Za-z0-9_]+) = (\S+)$} $line -> k v] || ![measure::isnum $v]} {
            miss $name "bad output line '$line'"; return
        }
        dict set figs $k $v
    }
    foreach {k want tol} $checks {
        if {![dict exists $figs $k]} { miss $name "no figure $k in: $out"; return }
        set got [dict get $figs $k]
        if {abs($got - $want) > $tol} { miss $name "$k = $got, expected $want +- $tol"; return }
    }
    pass $name
}

# Wrapper must exit 1, print nothing on stdout and a message matching pattern.
proc bad {name script argl pattern} {
    lassign [run $script {*}$argl] rc out err
    if {$rc != 1} { miss $name "exit $rc, expected 1 (stdout: $out)"; return }
    if {$out ne ""} { miss $name "stdout not empty: $out"; return }
    if {![string match -nocase *$pattern* $err]} { miss $name "message '[string trim $err]' lacks '$pattern'"; return }
    pass $name
}

# --- generated inputs are current ---
set gdir [file join [expr {[info exists env(TMPDIR)] ? $env(TMPDIR) : "/tmp"}] measure_gen_[pid]]
file mkdir $gdir
exec [info nameofexecutable] [c gen.tcl] $gdir
set stale {}
foreach f [lsort [glob -tails -directory $gdir *]] {
    set a [open [file join $gdir $f]]; set b [open [c $f]]
    if {[read $a] ne [read $b]} { lappend stale $f }
    close $a; close $b
}
file delete -force $gdir
if {[llength $stale]} { miss generated_files_current "differ from gen.tcl: $stale" } else { pass generated_files_current }

# --- linearity ---
set cA [expr {0.2 / 1021}]
ok lin_planted_neg_early linearity {--sign -1 lin_a.txt} [list \
    dnl_max_lsb 0.7 1e-4  dnl_at_64 -0.7 1e-4  dnl_at_1 $cA 2e-5  dnl_at_32 $cA 2e-5 \
    worst_dnl_code 64 0  inl_max_lsb [expr {0.7 - 63 * $cA}] 1e-4  worst_inl_code 64 0 \
    monotonic 1 0  gain_error_pct 0 1e-4  zero_code_ua 0.002 1e-6]
set cB [expr {-0.2 / 1021}]
ok lin_planted_pos_late_reversed_rows linearity {lin_b.txt} [list \
    dnl_max_lsb 0.7 1e-4  dnl_at_64 $cB 2e-5  dnl_at_1 $cB 2e-5  worst_dnl_code 1000 0 \
    inl_max_lsb [expr {0.5 + 998 * 0.2 / 1021}] 1e-4  worst_inl_code 999 0 \
    monotonic 1 0  gain_error_pct 2.0 1e-4  zero_code_ua -0.005 1e-6]
ok lin_bow linearity {lin_bow.txt} [list \
    inl_max_lsb [expr {0.8 * 4 * 511 * 512 / 1023.0**2}] 1e-4  worst_inl_code 511.5 0.5 \
    dnl_at_1 [expr {0.8 * 4 * 1022 / 1023.0**2}] 1e-5  dnl_at_32 [expr {0.8 * 4 * (1023 - 63) / 1023.0**2}] 1e-5 \
    monotonic 1 0  gain_error_pct 0 1e-4]
ok lin_nonmonotonic linearity {lin_nonmono.txt} {dnl_max_lsb 1.3 1e-4 worst_dnl_code 512 0 monotonic 0 0}
ok lin_options_named linearity {--code v-sweep --col I(VPIN) --lsb 50e-9 lin_b.txt} \
    {gain_error_pct 104.0 1e-3 dnl_max_lsb 0.7 1e-4}
bad lin_swapped_sign linearity {lin_a.txt} "wrong sign"
bad lin_missing_code linearity {lin_missing.txt} "code 500 is missing"
bad lin_duplicated_code linearity {lin_dup.txt} "code 500 appears more than once"
bad lin_missing_column linearity {--col i(vx) lin_a.txt} "no column 'i(vx)'"
bad lin_bad_sign_option linearity {--sign 2 lin_a.txt} "--sign must be"
bad lin_unknown_option linearity {--bogus 1 lin_a.txt} "unknown option --bogus"

# --- settle ---
set ts [expr {0.2 * log(1024)}]
ok settle_rise settle {--t0 1e-6 settle_rise.txt} [list settle_us $ts 0.002 final_ua 76.8 1e-3]
ok settle_fall settle {--t0 1e-6 settle_fall.txt} [list settle_us $ts 0.002 final_ua 25.6 1e-3]
ok settle_sign settle {--t0 1e-6 --sign -1 settle_fall.txt} [list settle_us $ts 0.002 final_ua -25.6 1e-3]
ok settle_half_band settle {--t0 1e-6 --band 25e-9 settle_rise.txt} [list settle_us [expr {0.2 * log(2048)}] 0.002]
ok settle_early_t0 settle {--t0 0.5e-6 settle_rise.txt} [list settle_us [expr {$ts + 0.5}] 0.002]
ok settle_last_exit_glitch settle {--t0 1e-6 settle_glitch.txt} {settle_us 4.0875 0.002 final_ua 76.8 1e-3}
ok settle_final_from settle {--t0 1e-6 --final-from 8e-6 settle_rise.txt} [list settle_us $ts 0.002]
ok settle_never_out_named settle {--t0 9e-6 --name ready_us settle_rise.txt} {ready_us 0 0 final_ua 76.8 1e-3}
bad settle_not_settled settle {--t0 1e-6 settle_slow.txt} "did not settle"
bad settle_t0_outside settle {--t0 20e-6 settle_rise.txt} "outside the record"
bad settle_no_t0 settle {settle_rise.txt} "--t0 is required"
bad settle_missing_column settle {--t0 1e-6 --time t settle_rise.txt} "no column 't'"

# --- steps ---
set windows {--step settle_us:1e-6:5e-6 --step settle_768_256_us:5e-6:9e-6
    --step settle_287_799_us:13e-6:17e-6 --step settle_799_287_us:17e-6:21e-6 --worst settle_worst_us}
set ln [expr {log(1024)}]
ok steps_worst_last steps [list {*}$windows steps_a.txt] [list \
    settle_us [expr {0.2 * $ln}] 0.002  settle_768_256_us [expr {0.15 * $ln}] 0.002 \
    settle_287_799_us [expr {0.12 * $ln}] 0.002  settle_799_287_us [expr {0.25 * $ln}] 0.002 \
    settle_worst_us [expr {0.25 * $ln}] 0.002  settle_final_ua 76.8 1e-3  settle_768_256_final_ua 25.6 1e-3 \
    settle_287_799_final_ua 79.9 1e-3  settle_799_287_final_ua 28.7 1e-3]
ok steps_worst_first steps [list {*}$windows steps_b.txt] [list \
    settle_us [expr {0.25 * $ln}] 0.002  settle_799_287_us [expr {0.2 * $ln}] 0.002 \
    settle_worst_us [expr {0.25 * $ln}] 0.002]
ok steps_sign steps [list --sign -1 {*}$windows steps_a.txt] [list \
    settle_us [expr {0.2 * $ln}] 0.002  settle_final_ua -76.8 1e-3  settle_768_256_final_ua -25.6 1e-3]
ok steps_early_t0 steps {--step early_us:0.5e-6:5e-6 steps_a.txt} [list early_us [expr {0.2 * $ln + 0.5}] 0.002]
ok steps_half_band steps {--band 25e-9 --step settle_us:1e-6:5e-6 steps_a.txt} [list settle_us [expr {0.2 * log(2048)}] 0.002]
bad steps_not_settled steps [list {*}$windows steps_slow.txt] "settle_287_799_us: did not settle"
bad steps_no_step steps {--step flat_us:0:0.9e-6 --final 0.3e-6 steps_a.txt} "flat_us: no step"
bad steps_overlap steps {--step a_us:1e-6:5e-6 --step b_us:4e-6:9e-6 steps_a.txt} "starts before the previous window ends"
bad steps_past_end steps {--step a_us:17e-6:25e-6 steps_a.txt} "after the end of the record"
bad steps_short_window steps {--step a_us:1e-6:1.5e-6 steps_a.txt} "not longer than the final span"
bad steps_name_unit steps {--step settle:1e-6:5e-6 steps_a.txt} "not a figure name ending in _us"
bad steps_name_twice steps {--step a_us:1e-6:5e-6 --step a_us:5e-6:9e-6 steps_a.txt} "named twice"
bad steps_garbled_step steps {--step a_us:1e-6 steps_a.txt} "FIG:T0:TEND expected"
bad steps_none steps {steps_a.txt} "no --step or --glitch given"
bad steps_missing_file steps [list --step a_us:1e-6:5e-6 [c no_such_file.txt]] "no such file"
bad steps_non_numeric steps {--time code --step a_us:1e-6:5e-6 nonnum.txt} "not a number"
bad steps_missing_column steps {--col i(vx) --step a_us:1e-6:5e-6 steps_a.txt} "no column 'i(vx)'"

# large steps and carry glitches (steps_large.txt, steps_carry.txt: see gen.tcl)
set large {--step up_us:1e-6:5e-6 --step down_us:5e-6:9e-6 --step plain_us:9e-6:13e-6 --step back_us:13e-6:17e-6}
set tail [expr {102.3e-6 * exp(-10) / 100e-9}]
ok steps_large_excursions steps [list {*}$large steps_large.txt] [list \
    up_us 2.198 0.002  up_excursion_lsb 50 0.01  up_final_ua -106 1e-3 \
    down_us 1.099375 0.002  down_excursion_lsb [expr {80 - $tail}] 0.01  down_final_ua -3.7 1e-3 \
    plain_us [expr {0.1 * log(102.3 / 0.05)}] 0.002  plain_excursion_lsb 0 0 \
    back_us 1.7985 0.002  back_excursion_lsb 100 0.01]
ok steps_large_sign steps [list --sign -1 {*}$large steps_large.txt] \
    {up_excursion_lsb 50 0.01 down_excursion_lsb 79.95 0.01 back_excursion_lsb 100 0.01 up_final_ua 106 1e-3}
ok steps_large_half_lsb steps [list --lsb 50e-9 {*}$large steps_large.txt] \
    {up_excursion_lsb 100 0.02 back_excursion_lsb 200 0.02 up_us 2.198 0.002}
ok steps_worst_groups steps [list {*}$large --worst first_us:up_us,down_us --worst last_us:down_us,plain_us,back_us \
    --worst all_us steps_large.txt] {first_us 2.198 0.002 last_us 1.7985 0.002 all_us 2.198 0.002}
set carry {--glitch up_us:1e-6:2.5e-6 --glitch down_us:2.5e-6:4e-6}
ok steps_carry steps [list {*}$carry steps_carry.txt] [list \
    up_us 0.04475 0.0002  up_excursion_lsb 40 0.01  up_area_lsb_us [expr {0.8 + 0.0045 - 0.0000625}] 0.001 \
    down_us 0.04483 0.0002  down_excursion_lsb 40 0.01  down_area_lsb_us [expr {0.8 + 0.0395 + 0.005}] 0.001 \
    up_final_ua -51.2 1e-3  down_final_ua -51.1 1e-3]
ok steps_carry_sign steps [list --sign -1 {*}$carry steps_carry.txt] \
    {up_excursion_lsb 40 0.01 down_excursion_lsb 40 0.01 up_area_lsb_us 0.8044 0.001 up_final_ua 51.2 1e-3}
bad steps_worst_unknown steps [list {*}$large --worst w_us:up_us,side_us steps_large.txt] "no window named 'side_us'"
bad steps_worst_garbled steps [list {*}$large --worst w_us:up_us:down_us steps_large.txt] "FIG or FIG:FIG,... expected"
bad steps_worst_empty steps [list {*}$large --worst w_us: steps_large.txt] "no window listed"
bad steps_worst_named_twice steps [list {*}$large --worst up_us:down_us steps_large.txt] "named twice"
bad steps_worst_unit steps [list {*}$large --worst worst:up_us steps_large.txt] "not a figure name ending in _us"
bad steps_glitch_garbled steps {--glitch up_us:1e-6 steps_carry.txt} "FIG:T0:TEND expected"
bad steps_glitch_unit steps {--glitch up:1e-6:2.5e-6 steps_carry.txt} "not a figure name ending in _us"
bad steps_glitch_flat steps {--glitch flat_us:0:0.9e-6 --final 0.3e-6 steps_carry.txt} "flat_us: no step"
bad steps_glitch_missing_file steps [list --glitch up_us:1e-6:2.5e-6 [c no_such_file.txt]] "no such file"
bad steps_glitch_non_numeric steps {--glitch up_us:1e-6:2.5e-6 nonnum.txt} "not a number"
bad steps_bad_lsb steps [list --lsb 0 {*}$carry steps_carry.txt] "--lsb must be positive"

# --- startup ---
set windows {--ramp 2e-6:19.9e-6 --wake 24e-6:40e-6}
ok startup_ramp_worse startup [list {*}$windows startup_a.txt] [list \
    ramp_us [expr {log(1536)}] 0.005  wake_us [expr {log(40)}] 0.005  ready_us [expr {log(1536)}] 0.005 \
    wake_excursion_lsb 20 0.01  ramp_final_ua 76.8 1e-3  wake_final_ua 76.8 1e-3]
ok startup_wake_worse startup [list {*}$windows startup_b.txt] [list \
    ramp_us [expr {0.2 * log(1536)}] 0.005  wake_us [expr {2 * log(60)}] 0.06  ready_us [expr {2 * log(60)}] 0.06 \
    wake_excursion_lsb 30 0.03]
ok startup_half_lsb startup [list --lsb 50e-9 {*}$windows startup_a.txt] {wake_excursion_lsb 40 0.02}
bad startup_not_settled startup [list {*}$windows startup_slow.txt] "wake: did not settle"
bad startup_no_wake startup {--ramp 2e-6:19.9e-6 startup_a.txt} "--wake is required"
bad startup_garbled_window startup {--ramp 2e-6 --wake 24e-6:40e-6 startup_a.txt} "T0:TEND expected"
bad startup_windows_swapped startup {--ramp 24e-6:40e-6 --wake 2e-6:19.9e-6 startup_a.txt} "starts before"
bad startup_no_step startup {--ramp 20.5e-6:23.9e-6 --wake 24e-6:40e-6 startup_a.txt} "ramp: no step"
bad startup_missing_file startup [list {*}$windows [c no_such_file.txt]] "no such file"
bad startup_non_numeric startup [list {*}$windows nonnum.txt] "not a number"
bad startup_missing_column startup [list --col i(vx) {*}$windows startup_a.txt] "no column 'i(vx)'"

# --- transfer ---
ok transfer_worst_first_neg transfer {trans_a.txt} [list transfer_error_pct [expr {0.8 / 102.3 * 100}] 1e-6 worst_code 1 0]
ok transfer_worst_last_pos transfer {trans_b.txt} [list transfer_error_pct [expr {0.9 / 102.3 * 100}] 1e-6 worst_code 1023 0]
ok transfer_sign_case transfer {--sign -1 trans_neg.txt} [list transfer_error_pct [expr {0.8 / 102.3 * 100}] 1e-6 worst_code 1 0]
ok transfer_unsigned_is_large transfer {trans_neg.txt} [list transfer_error_pct [expr {205.1 / 102.3 * 100}] 1e-4 worst_code 1023 0]
bad transfer_no_zero transfer {trans_nozero.txt} "code 0 is missing"
bad transfer_one_code transfer {trans_one.txt} "at least two codes"
bad transfer_duplicated_code transfer {trans_dup.txt} "code 256 appears more than once"
bad transfer_fractional_code transfer {trans_frac.txt} "not an integer"

# --- reader, through transfer.tcl ---
bad read_missing_file transfer [list [c no_such_file.txt]] "no such file"
bad read_empty_file transfer {empty.txt} "empty file"
bad read_header_only transfer {header_only.txt} "no data rows"
bad read_short_row transfer {short_row.txt} "line 3: 1 fields, header has 2"
bad read_non_numeric transfer {nonnum.txt} "line 3: not a number: '2.3e-06x'"
bad read_nan transfer {nan.txt} "not a number: 'nan'"
bad read_inf transfer {inf.txt} "not a number: '-inf'"
bad read_blank_line transfer {blank_line.txt} "line 3: 0 fields"
bad read_missing_column transfer {--col i(vx) trans_a.txt} "no column 'i(vx)'"

# --- loopgain ---
ok lg_integrator loopgain {lg_int.txt} {pm_deg 90 0.01 ugf_hz 1e5 1 dc_gain_db 60 0.01 pm_min_deg 90 0.01}
ok lg_integrator_pole loopgain {lg_pole.txt} [list pm_deg 45 0.5 ugf_hz 1.3e6 1.3e4 \
    dc_gain_db [expr {20 * log10(sqrt(2) * 1300 / sqrt(1 + (1 / 1300.0)**2))}] 0.01]
ok lg_three_poles_unwrap loopgain {lg_3pole.txt} [list pm_deg [expr {180 - 3 * atan(sqrt(99)) * 180 / acos(-1)}] 0.05 \
    ugf_hz [expr {1e3 * sqrt(99)}] 20 dc_gain_db 60 0.01]
ok lg_multi_min_last loopgain {--label a0 lg_int.txt --label a1 lg_pole.txt} \
    {a0_pm_deg 90 0.01 a1_pm_deg 45 0.5 a1_ugf_hz 1.3e6 1.3e4 pm_min_deg 45 0.5}
ok lg_multi_min_first loopgain {--label a1 lg_pole.txt --label a0 lg_int.txt} {a0_pm_deg 90 0.01 pm_min_deg 45 0.5}
ok lg_multi_negative loopgain {lg_int.txt lg_3pole.txt lg_pole.txt} \
    {f1_pm_deg 90 0.01 f3_pm_deg 45 0.5 pm_min_deg -72.78 0.05}
set fp [expr {1 / (2 * acos(-1) * 1e3 * 10e3 / 11e3 * 1e-9)}]
set a0 [expr {100 * 10 / 11.0}]
ok lg_tian_raw_ngspice loopgain {--tian v(x1),i(vp1),v(x2),i(vp2) tian_raw.txt} [list \
    pm_deg [expr {180 - atan(sqrt($a0**2 - 1)) * 180 / acos(-1)}] 0.1 \
    ugf_hz [expr {$fp * sqrt($a0**2 - 1)}] [expr {0.01 * $fp * $a0}] \
    dc_gain_db [expr {20 * log10($a0 / hypot(1, 1e3 / $fp))}] 0.01]
bad lg_no_crossover loopgain {lg_nocross.txt} "no crossover in range"
bad lg_below_one_first loopgain {lg_low.txt} "not above 1 at the first frequency"
bad lg_positive_feedback loopgain {lg_positive.txt} "not a negative feedback loop"
ok lg_open_rhp loopgain {--open-rhp 1 lg_rhp.txt} {pm_deg 52.99 0.5 ugf_hz 9.10e5 1e4 pm_min_deg 52.99 0.5}
ok lg_open_rhp_labelled loopgain {--label gate lg_pole.txt --label node --open-rhp 1 lg_rhp.txt} {gate_pm_deg 45 0.5 node_pm_deg 52.99 0.5 pm_min_deg 45 0.5}
bad lg_open_rhp_unflagged loopgain {lg_rhp.txt} "not a negative feedback loop"
bad lg_open_rhp_positive loopgain {--open-rhp 1 lg_positive.txt} "needs 1: unstable"
bad lg_open_rhp_normal_loop loopgain {--open-rhp 1 lg_int.txt} "not the +90 deg start"
bad lg_open_rhp_count loopgain {--open-rhp 2 lg_rhp.txt} "must be 0 or 1"
bad lg_open_rhp_dangling loopgain {lg_int.txt --open-rhp 1} "not followed by a FILE"
bad lg_nonmonotonic_freq loopgain {lg_nonmono.txt} "frequency not increasing"
bad lg_missing_vec loopgain {--vec lg lg_int.txt} "no complex column 'lg'"
bad lg_missing_file_in_list loopgain [list lg_int.txt [c no_such_file.txt]] "no such file"
bad lg_label_twice loopgain {--label a lg_int.txt --label a lg_pole.txt} "used twice"

# --- ripple ---
set both {--case up:20e6:2e-6:3e-6 ripple_up.txt --case down:1e6:3e-6:5e-6 ripple_down.txt --worst shift_max_lsb}
ok ripple_worst_last ripple $both {shift_up_lsb 3 0.01 pp_up_lsb 200 0.2 shift_down_lsb -5 0.01 pp_down_lsb 40 0.01 shift_max_lsb 5 0.01}
ok ripple_worst_first ripple {--case down:1e6:3e-6:5e-6 ripple_down.txt --case up:20e6:2e-6:3e-6 ripple_up.txt --worst shift_max_lsb} \
    {shift_down_lsb -5 0.01 shift_up_lsb 3 0.01 shift_max_lsb 5 0.01}
ok ripple_window_off_grid ripple {--case up:20e6:2.00035e-6:3.00035e-6 ripple_up.txt} {shift_up_lsb 3 0.01 pp_up_lsb 200 0.2}
ok ripple_lsb_option ripple {--lsb 50e-9 --case up:20e6:2e-6:3e-6 ripple_up.txt} {shift_up_lsb 6 0.02 pp_up_lsb 400 0.4}
ok ripple_half_step ripple {--case up:20e6:2e-6:3e-6 ripple_coarse.txt ripple_up.txt} {shift_up_lsb 2.6 0.01 shift_up_step_lsb 0.4 0.01 pp_up_lsb 200 0.2}
bad ripple_half_step_swapped ripple {--case up:20e6:2e-6:3e-6 ripple_up.txt ripple_coarse.txt} "not half"
bad ripple_three_files ripple {--case up:20e6:2e-6:3e-6 ripple_coarse.txt ripple_up.txt ripple_up.txt} "more than two files"
bad ripple_part_period ripple {--case up:20e6:2e-6:2.99e-6 ripple_up.txt} "not a whole number"
bad ripple_coarse_step ripple {--case down:20e6:3e-6:4e-6 ripple_down.txt} "too coarse"
bad ripple_past_end ripple {--case up:20e6:3e-6:4e-6 ripple_up.txt} "outside the record"
bad ripple_quiet_overlap ripple {--quiet 0.2e-6:2.5e-6 --case up:20e6:2e-6:3e-6 ripple_up.txt} "inside the quiet window"
bad ripple_garbled_case ripple {--case up:20e6:2e-6 ripple_up.txt} "NAME:FREQ:T0:T1 expected"
bad ripple_case_twice ripple {--case up:20e6:2e-6:3e-6 ripple_up.txt --case up:1e6:3e-6:5e-6 ripple_down.txt} "named twice"
bad ripple_no_case ripple {ripple_up.txt} "has no --case"
bad ripple_dangling_case ripple {--case up:20e6:2e-6:3e-6} "not followed by a FILE"
bad ripple_missing_file ripple [list --case up:20e6:2e-6:3e-6 [c no_such_file.txt]] "no such file"
bad ripple_missing_column ripple {--col i(vx) --case up:20e6:2e-6:3e-6 ripple_up.txt} "no column 'i(vx)'"
bad ripple_non_numeric ripple {--time code --case up:1e6:1e-6:2e-6 nonnum.txt} "not a number"
bad ripple_worst_unit ripple {--worst shift_max --case up:20e6:2e-6:3e-6 ripple_up.txt} "ending in _lsb"

# --- library procs directly ---
# Tian formula against the analytic return ratio of tian_probe.cir's loop
set tab [measure::read_table [c tian_raw.txt]]
set T [measure::tian_table $tab v(x1) i(vp1) v(x2) i(vp2)]
set worst 0.0
foreach f [measure::column $tab frequency] z $T {
    # T = 100*Zx/(1k + Zx), Zx = 10k/(1 + j w 10k 1n)
    set w [expr {2 * acos(-1) * $f}]
    set zx [measure::cdiv {10e3 0.0} [list 1.0 [expr {$w * 10e3 * 1e-9}]]]
    set ref [measure::cdiv [measure::cmul {100.0 0.0} $zx] [measure::cadd {1e3 0.0} $zx]]
    set d [measure::csub $z $ref]
    lassign $d dr di; lassign $ref rr ri
    set e [expr {hypot($dr, $di) / hypot($rr, $ri)}]
    if {$e > $worst} { set worst $e }
}
if {$worst < 1e-5} { pass tian_formula_vs_analytic } else { miss tian_formula_vs_analytic "relative error $worst" }
# a complex vector (name twice) is refused as a real column
if {[catch {measure::column [measure::read_table [c lg_int.txt]] t} msg] && [string match "*appears 2 times*" $msg]} {
    pass read_complex_as_real_refused
} else { miss read_complex_as_real_refused "got: $msg" }
# relative names case-insensitive, complex pair kept in order
set z [lindex [measure::complex_column [measure::read_table [c lg_int.txt]] T] 0]
if {$z eq {0.0 -1000.0}} { pass read_complex_column } else { miss read_complex_column "first T = $z" }

puts "measure: $npass passed, $nfail failed"
exit [expr {$nfail ? 1 : 0}]
