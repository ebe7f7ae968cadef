# Mismatch contributions of ikatrim's device groups, at one corner and seed
#
#   tclsh scripts/contributions.tcl
#
# Run by signoff as the command bench `contributions` (signoff/records), from the
# project's root, with SIGNOFF_HEADER, SIGNOFF_NETLIST and SIGNOFF_DIR set, on the
# schematic netlists (--schematic), since the groups are read from the hand-written
# instance names. For each group it writes a copy of the cells in which every other
# kit device gets mult = 1e20. The kit's transistor and resistor models use mult only
# in their mismatch terms, AGAUSS(0,1,1)/sqrt(w*l*mult), and draw the same numbers
# whatever mult is, so the copy keeps this seed's draw for the group and takes the
# draw of every other device to zero. The group's figures are then the model's
# linearity (scripts/model.tcl --no-sweep) and the offset bench's NA - NB, with only
# that group mismatched. The runs `none` (no device drawn) and `all` (every device
# drawn, as the seed gives it) frame them.
#
# Printed for each run R: dnl_512_lsb_R (the 511 to 512 carry, signed), dnl_32_lsb_R and
# dnl_64_lsb_R (the ladder's carry and the middle branch's), inl_max_lsb_R
# (endpoint INL, largest magnitude), inl_512_lsb_R (signed, at mid-scale),
# zero_code_ua_R (the model's pin current at code 0) and offset_31_mv_R (NA - NB at
# code 31). scripts/contributions_table.tcl makes the table from many seeds.
source [file join [file dirname [file normalize [info script]]] measure.tcl]
source [file join [file dirname [file normalize [info script]]] model.tcl]

namespace eval contrib {
    # group of a device: cell, instance pattern, group; first match wins. The keep-alive
    # sinks' half cells are a copy of ikatrim_half (ikatrim_half_ka) in the rewritten cells
    variable rules {
        ikatrim_half        xr*     unit_resistors
        ikatrim_half        xm      unit_nfets
        ikatrim_unit        *       unit_nfets
        ikatrim_single      *       unit_nfets
        ikatrim_half_ka     *       keepalives
        ikatrim_keepalive   *       keepalives
        ikatrim_bleed       *       bleeds
        ikatrim_steer       *       switches
        ikatrim_core        xwt     switches
        ikatrim_core        xs*     ladder
        ikatrim_core        xl*     ladder
        ikatrim_core        xt*     ladder
        ikatrim_servo       xm1     servo_pair
        ikatrim_servo       xm2     servo_pair
        ikatrim_servo       xs*     fold_sources
        ikatrim_servo       xr1     fold_sources
        ikatrim_servo       xr2     fold_sources
        ikatrim_servo       *       servo_load
        ikatrim_mirror      xma     masters_copy
        ikatrim_mirror      xmb     masters_copy
        ikatrim_mirror      xmc     masters_copy
        ikatrim_mirror      *       mirror_cascodes
        ikatrim_bias        *       bias
        ikatrim_clamp       *       clamps_power
        ikatrim_power       *       clamps_power
        sky130_fd_sc_*      *       logic
    }
    variable groups {unit_resistors unit_nfets ladder switches servo_pair fold_sources
        servo_load masters_copy mirror_cascodes keepalives bleeds bias clamps_power}
    # the kit's cells of the logic, drawn only in the run `all`: no analog figure rests on them
    variable unlisted {logic}
    variable off 1e20
}

proc contrib::group_of {cell instance} {
    variable rules
    foreach {c pattern g} $rules {
        if {[string match $c $cell] && [string match -nocase $pattern $instance]} { return $g }
    }
    return ""
}

# The cells with the keep-alives' half cells split off, one line a device
proc contrib::split_cells {text} {
    set lines [split $text \n]
    # join continuation lines, so that every device is one line
    set joined {}
    foreach line $lines {
        if {[string match "+*" $line] && [llength $joined]} {
            lset joined end "[lindex $joined end] [string trimleft [string range $line 1 end]]"
        } else {
            lappend joined $line
        }
    }
    set out {}
    set half {}
    set split 0
    set cell ""
    foreach line $joined {
        if {[regexp -nocase {^\.subckt\s+(\S+)} $line -> name]} { set cell [string tolower $name] }
        if {$cell eq "ikatrim_half"} { lappend half $line }
        if {$cell eq "ikatrim_keepalive" && [regexp -nocase {^x\S+\s.*\sikatrim_half\s*$} $line]} {
            set split 1
            set line [regsub -nocase {\sikatrim_half\s*$} $line " ikatrim_half_ka"]
        }
        if {[regexp -nocase {^\.ends} $line]} { set cell "" }
        lappend out $line
    }
    if {!$split} { return $out }
    if {![llength $half]} { measure::fail "the keep-alive sinks use ikatrim_half, which the cells lack" }
    foreach line $half {
        lappend out [regsub -nocase {ikatrim_half\M} $line ikatrim_half_ka]
    }
    return $out
}

# The cells with every kit device outside the drawn groups taken off the draw. Every
# kit transistor and resistor must fall in a group, so none is missed
proc contrib::rewrite {lines drawn file} {
    variable off
    set cell ""
    set out {}
    set seen [dict create]
    foreach line $lines {
        if {[regexp -nocase {^\.subckt\s+(\S+)} $line -> name]} { set cell [string tolower $name] }
        if {[regexp -nocase {^\.ends} $line]} { set cell "" }
        if {[regexp -nocase {^(x\S+)\s.*\s(sky130_fd_pr__(nfet|pfet|res)_\S+)(\s|$)} $line -> inst model]} {
            set g [group_of $cell [string tolower $inst]]
            if {$g eq ""} { measure::fail "$cell $inst ($model) is in no group" }
            dict incr seen $g
            if {$g ni $drawn} { append line " mult=$off" }
        }
        lappend out $line
    }
    set fh [open $file w]
    puts $fh [join $out \n]
    close $fh
    return $seen
}

# NA - NB at code 31 from the offset bench on the rewritten cells
proc contrib::offset {root header netlist dir} {
    model::assemble $root benches/offset.sp $header $netlist $dir/offset.sp
    set here [pwd]
    cd $dir
    set status [catch {exec -ignorestderr timeout 1800 ngspice -b offset.sp > offset.log 2>@1} output]
    cd $here
    if {$status} { measure::fail "ngspice offset.sp failed: $output (see $dir/offset.log)" }
    set value ""
    foreach line [split [model::slurp $dir/offset.log] \n] {
        if {[regexp -nocase {^\s*(error|.*\merror:)} $line]} { measure::fail "offset.sp: $line" }
        if {[regexp {^offset_31_mv\s*=\s*(\S+)} $line -> v]} { set value $v }
    }
    if {![measure::isnum $value]} { measure::fail "offset.sp printed no offset_31_mv (see $dir/offset.log)" }
    return $value
}

# the model's linearity at the carry, endpoint INL and zero code, from its runner
proc contrib::model_figures {root header netlist dir} {
    set env_dir $::env(SIGNOFF_DIR)
    set env_net $::env(SIGNOFF_NETLIST)
    set ::env(SIGNOFF_DIR) $dir
    set ::env(SIGNOFF_NETLIST) $netlist
    set status [catch {exec -ignorestderr tclsh $root/scripts/model.tcl --no-sweep > $dir/model.out 2>@1} output]
    set ::env(SIGNOFF_DIR) $env_dir
    set ::env(SIGNOFF_NETLIST) $env_net
    if {$status} { measure::fail "model.tcl failed in $dir: $output" }
    set codes {}
    set currents {}
    foreach line [split [model::slurp $dir/model.txt] \n] {
        if {[regexp {^model (\S+) (\S+)$} $line -> code current]} {
            lappend codes $code
            lappend currents $current
        }
    }
    set m [measure::code_map $codes $currents]
    set top [expr {$measure::ncodes - 1}]
    set i0 [dict get $m 0]
    set la [expr {([dict get $m $top] - $i0) / $top}]
    set figures [measure::linearity $codes $currents $model::lsb]
    foreach code {32 64 512} {
        dict set out dnl_${code}_lsb [expr {([dict get $m $code] - [dict get $m [expr {$code - 1}]]) / $la - 1}]
    }
    dict set out inl_max_lsb [dict get $figures inl_max_lsb]
    dict set out inl_512_lsb [expr {([dict get $m 512] - $i0) / $la - 512}]
    dict set out zero_code_ua [dict get $figures zero_code_ua]
    return $out
}

proc contrib::main {argv} {
    variable groups
    if {[llength $argv]} { measure::fail "usage: tclsh scripts/contributions.tcl" }
    set root [pwd]
    set header [model::env SIGNOFF_HEADER]
    set netlist [model::env SIGNOFF_NETLIST]
    set dir [model::env SIGNOFF_DIR]
    set cells [split_cells [model::slurp $netlist]]
    variable unlisted
    set runs [list none {} all [concat $groups $unlisted]]
    foreach g $groups { lappend runs $g [list $g] }
    foreach {run drawn} $runs {
        file mkdir $dir/$run
        set seen [rewrite $cells $drawn $dir/$run/cells.spice]
        foreach g $groups {
            if {![dict exists $seen $g]} { measure::fail "group $g has no device in the cells" }
        }
        set figures [model_figures $root $header $dir/$run/cells.spice $dir/$run]
        dict set figures offset_31_mv [offset $root $header $dir/$run/cells.spice $dir/$run]
        dict for {name value} $figures { puts "${name}_$run = [format %.8g $value]" }
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    measure::main contributions.tcl { contrib::main $argv }
}
