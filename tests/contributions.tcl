# Tests of scripts/contributions.tcl and scripts/contributions_table.tcl, inputs in
# tests/cases/contributions
set here [file dirname [file normalize [info script]]]
set root [file dirname $here]
set cases [file join $here cases contributions]
source [file join $root scripts contributions_table.tcl]

source [file join $here checks.tcl]
proc slurp {name} { set fh [open $name r]; set text [read $fh]; close $fh; return $text }

# groups by cell and instance
foreach {cell instance want} {
    ikatrim_half xr2 unit_resistors
    ikatrim_half xm unit_nfets
    ikatrim_keepalive xm keepalives
    ikatrim_servo xm2 servo_pair
    ikatrim_servo xr1 fold_sources
    ikatrim_servo xn1 servo_load
    ikatrim_mirror xmc masters_copy
    ikatrim_mirror xca mirror_cascodes
    sky130_fd_sc_hd__buf_2 x0 logic
    ikatrim_other xq ""
} {
    set got [contrib::group_of $cell $instance]
    if {$got eq $want} { pass group_$cell.$instance } else { miss group_$cell.$instance "got '$got'" }
}

# the rewrite leaves the drawn group alone and takes every other kit device off the draw
set leaves [file join $cases good spec contributions tt_sample_1 cells.spice]
set cells [contrib::split_cells [slurp $leaves]]
set out [file join $root build tests contributions_cells.spice]
file mkdir [file dirname $out]
set seen [contrib::rewrite $cells {unit_resistors} $out]
set text [slurp $out]
near rewrite_drawn [regexp -all -line {^xr\d .*res_high_po w=2.85 l=90$} $text] 2 0
near rewrite_off [regexp -all -line {mult=1e20$} $text] 8 0
near rewrite_joined [regexp -all -line {^xm2 FB INN S VSS sky130_fd_pr__nfet_01v8 w=100 l=10 nf=10 mult=1e20$} $text] 1 0
near rewrite_cap_left [regexp -all {cap_mim_m3_1 w=10 l=10 mult} $text] 0 0
near rewrite_seen [dict get $seen keepalives] 3 0
refused rewrite_unknown "in no group" {
    contrib::rewrite [list ".subckt ikatrim_other A B" "xq A B B sky130_fd_pr__res_high_po w=1 l=1" ".ends"] {} $out
}

# device areas by group and block, through the hierarchy
set area [table::areas [concat $cells [contrib::split_cells [slurp [file join $cases top.spice]]]]]
near area_unit_resistors [table::get $area unit_resistors] 1026 1e-9
near area_unit_nfets [table::get $area unit_nfets] 640 1e-9
near area_keepalives [table::get $area keepalives] 340 1e-9
near area_switches [table::get $area switches] 1.4 1e-9
near area_servo_pair [table::get $area servo_pair] 4000 1e-9
near area_block_core [table::get $area "block ikatrim_core"] 2007.4 1e-9
near area_block_servo [table::get $area "block ikatrim_servo"] 4200 1e-9
near area_mim_servo [table::get $area "mim ikatrim_servo"] 200 1e-9

# figures of one run, and the sigma of two seeds
set f [table::figures [file join $cases good spec contributions tt_sample_1 command.log]]
near figure_zero_code [dict get $f clamps_power zero_code_ua] 3.74 1e-12
near figure_dnl [dict get $f unit_resistors dnl_512_lsb] 0.12 1e-12
near sigma_two [table::sigma {1.0 -1.0}] [expr {sqrt(2)}] 1e-12
refused sigma_one "two seeds" { table::sigma {1.0} }

# the table: sigma and share of each group, the mean endpoint INL
set status [catch {exec tclsh [file join $root scripts contributions_table.tcl] --commit abc1234 \
    --top [file join $cases top.spice] [file join $cases good]} table]
if {$status} { miss table_runs $table } else { pass table_runs }
near table_commit [regexp {from 2 seeds at tt, commit abc1234} $table] 1 0
near table_rows [regexp -all -line {^   \* - } $table] 23 0
near table_share [regexp -all -line {^     - 0\.1980 \(19 %\)$} $table] 6 0
near table_inl_mean [regexp -all -line {^     - 0\.440$} $table] 1 0
set status [catch {exec tclsh [file join $root scripts contributions_table.tcl] [file join $cases no_such]} msg]
near table_no_runs [expr {$status && [string match "*no runs*" $msg]}] 1 0

puts "contributions: $npass passed, $nfail failed"
