# ikatrim_core drawn from the sky130A device generators; run by `make layout`

set out [expr {[info exists env(LAYOUT_OUT)] ? $env(LAYOUT_OUT) : "build/layout"}]
file mkdir $out
drc off
snap internal
load ikatrim_core
cellname writeable ikatrim_core true

# drawing helpers, all coordinates in um
proc um {v} { return "[expr {round($v * 200) / 200.0}]um" }

proc rect {layer x0 y0 x1 y1} {
    box values [um [expr {min($x0, $x1)}]] [um [expr {min($y0, $y1)}]] \
        [um [expr {max($x0, $x1)}]] [um [expr {max($y0, $y1)}]]
    paint $layer
}

set width(m1) 0.26
set width(m2) 0.3
set width(m3) 0.4
set width(m4) 0.6

proc hwire {layer y x0 x1} {
    set h [expr {$::width($layer) / 2}]
    rect $layer [expr {min($x0, $x1) - $h}] [expr {$y - $h}] [expr {max($x0, $x1) + $h}] [expr {$y + $h}]
}

proc vwire {layer x y0 y1} {
    set h [expr {$::width($layer) / 2}]
    rect $layer [expr {$x - $h}] [expr {min($y0, $y1)}] [expr {$x + $h}] [expr {max($y0, $y1)}]
}

proc cut {size x y} {
    set h [expr {$size / 2}]
    box values [um [expr {$x - $h}]] [um [expr {$y - $h}]] [um [expr {$x + $h}]] [um [expr {$y + $h}]]
}

# via stack from metal a up to metal b; inner layers get pads large enough for minimum area
proc via {x y a b} {
    for {set k $a} {$k < $b} {incr k} {
        switch $k {
            1 {
                cut 0.26 $x $y
                paint via1
                rect m1 [expr {$x - 0.13}] [expr {$y - 0.18}] [expr {$x + 0.13}] [expr {$y + 0.18}]
                rect m2 [expr {$x - 0.18}] [expr {$y - 0.13}] [expr {$x + 0.18}] [expr {$y + 0.13}]
            }
            2 { cut 0.28 $x $y; sky130::via2_draw }
            3 { cut 0.32 $x $y; sky130::via3_draw }
        }
        if {$k > $a} { rect m$k [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}] }
    }
    if {$a <= 3 && $b >= 3} { rect m3 [expr {$x - 0.25}] [expr {$y - 0.25}] [expr {$x + 0.25}] [expr {$y + 0.25}] }
}

proc mcon {x y} { cut 0.17 $x $y; sky130::mcon_draw }

proc label_port {name layer x y} {
    cut 0.2 $x $y
    label $name c $layer
    port make
}

# a horizontal strap on metal 2 at y, joined to vertical pins {x layer yfrom}
# that arrive on metal 1 or metal 3
proc strap {y pins} {
    set xs {}
    foreach pin $pins {
        lassign $pin x layer yfrom
        lappend xs $x
        vwire $layer $x $yfrom $y
        if {$layer eq "m1"} { via $x $y 1 2 } else { via $x $y 2 3 }
    }
    hwire m2 $y [tcl::mathfunc::min {*}$xs] [tcl::mathfunc::max {*}$xs]
}

# device cells, made once for each size
proc device {gen args} {
    set key "$gen $args"
    if {![info exists ::cells($key)]} {
        box values 0 0 0 0
        magic::gencell sky130::$gen scratch {*}$args
        select cell scratch
        set ::cells($key) [instance list celldef scratch]
        delete
    }
    return $::cells($key)
}

proc place {cell name x y} {
    box position [um $x] [um $y]
    set ::placed($name) [getcell $cell child 0 0]
}

# source and drain strip centres of a generated MOS, finger by finger
proc strips {l nf} {
    set xs {}
    for {set i 0} {$i <= $nf} {incr i} { lappend xs [expr {($i - $nf / 2.0) * ($l + 0.29)}] }
    return $xs
}

# substrate ring drawn on its centre line, contacts kept off the corners as the generators do
proc ring {x0 y0 x1 y1} {
    set h 0.085
    set c 0.48
    foreach layer {psubdiff locali} {
        rect $layer [expr {$x0 - $h}] [expr {$y0 - $h}] [expr {$x1 + $h}] [expr {$y0 + $h}]
        rect $layer [expr {$x0 - $h}] [expr {$y1 - $h}] [expr {$x1 + $h}] [expr {$y1 + $h}]
        rect $layer [expr {$x0 - $h}] [expr {$y0 - $h}] [expr {$x0 + $h}] [expr {$y1 + $h}]
        rect $layer [expr {$x1 - $h}] [expr {$y0 - $h}] [expr {$x1 + $h}] [expr {$y1 + $h}]
    }
    rect psubdiffcont [expr {$x0 - $h + $c}] [expr {$y0 - $h}] [expr {$x1 + $h - $c}] [expr {$y0 + $h}]
    rect psubdiffcont [expr {$x0 - $h + $c}] [expr {$y1 - $h}] [expr {$x1 + $h - $c}] [expr {$y1 + $h}]
    rect psubdiffcont [expr {$x0 - $h}] [expr {$y0 - $h + $c}] [expr {$x0 + $h}] [expr {$y1 + $h - $c}]
    rect psubdiffcont [expr {$x1 - $h}] [expr {$y0 - $h + $c}] [expr {$x1 + $h}] [expr {$y1 + $h - $c}]
}

# dummy MOS: bottom gate contacts and strip ends shorted to the ring at its left
proc tie_dummy {x y rx ry} {
    rect m1 [expr {$x - $rx - 0.13}] [expr {$y - $ry + 0.285}] [expr {$x + $rx - 0.36}] [expr {$y - $ry + 1.285}]
    mcon [expr {$x - $rx}] [expr {$y - $ry + 0.785}]
}

# first x from x0 to x1 at least 0.8 um from every vertical already in the channels
proc free_x {x0 x1} {
    for {set x $x0} {$x <= $x1 + 1e-6} {set x [expr {$x + 0.05}]} {
        set ok 1
        foreach t $::taken { if {abs($x - $t) < 0.8} { set ok 0; break } }
        if {$ok} { return [expr {round($x * 200) / 200.0}] }
    }
    return ""
}

# R-2R ladder at the upper left, under the switch row: one 21-column array, dummies at both ends
set ladder_x 12.74
set ladder_y 156.25
set ladder_pad 50.2975
set ladder_ring_y 51.945
place [device sky130_fd_pr__res_high_po_0p69 w 0.69 l 98.6 nx 21 guard 1] res_ladder $ladder_x $ladder_y

# unit resistors: each drawn as three 90.84 um segments in series, 48 segments and two dummies
# in one ring. Each resistor takes three neighbouring columns, mirrored about the centre.
set unit_l 90.84
set unit_pad [expr {$unit_l / 2 + 1.0}]
set unit_dx 3.33
set unit_ring [expr {$ladder_x + 13.28}]
set unit_x0 [expr {$unit_ring + 1.99}]
set unit_y 48.3
set unit_order {u6 u5 u4 u3 u2 u1 u0 mid root u0 u1 u2 u3 u4 u5 u6}
set segment [device sky130_fd_pr__res_high_po_2p85 w 2.85 l $unit_l guard 0]
proc unit_col {j} { expr {$::unit_x0 + $j * $::unit_dx} }
for {set j 0} {$j < 50} {incr j} {
    place $segment unit_$j [unit_col $j] $unit_y
}
set unit_top [expr {$unit_y + $unit_pad}]
set unit_bottom [expr {$unit_y - $unit_pad}]
ring $unit_ring [expr {$unit_y - $unit_l / 2 - 2.645}] [expr {[unit_col 49] + 1.99}] [expr {$unit_y + $unit_l / 2 + 2.645}]

# segments joined at the pads: VSS at a bottom, the source end at a top
set g 0
foreach owner $unit_order {
    set a [expr {3 * [incr g] - 2}]
    if {$g <= 8} {
        lassign [list $a [expr {$a + 1}] [expr {$a + 2}]] ground middle end
    } else {
        lassign [list [expr {$a + 2}] [expr {$a + 1}] $a] ground middle end
    }
    rect m1 [unit_col $ground] [expr {$unit_top - 0.5}] [unit_col $middle] [expr {$unit_top + 0.5}]
    rect m1 [unit_col $middle] [expr {$unit_bottom - 0.5}] [unit_col $end] [expr {$unit_bottom + 0.5}]
    via [unit_col $ground] $unit_bottom 1 2
    lappend unit_pin($owner) [list [unit_col $end] m1 $unit_top]
}

# dummies shorted along their bodies; VSS rail on metal 2 along the bottom pads
foreach j {0 49} {
    set x [unit_col $j]
    rect m1 [expr {$x - 0.5}] $unit_bottom [expr {$x + 0.5}] $unit_top
    via $x $unit_bottom 1 2
}
hwire m2 $unit_bottom $unit_ring [unit_col 49]
mcon $unit_ring $unit_bottom
via $unit_ring $unit_bottom 1 3

# half cells: 4 x 4 common-centroid array in one ring of dummies, rings shared
set half [device sky130_fd_pr__nfet_01v8 w 16 l 10 nf 2 guard 1]
set pitch_x 21.72
set pitch_y 17.57
set array_x 36.88
set array_y 105.62
set owners {
    {u2 u5 u3 u1}
    {u6 mid u0 u4}
    {u4 u0 root u6}
    {u1 u3 u5 u2}
}
set taken {}
for {set row -1} {$row <= 4} {incr row} {
    for {set col -1} {$col <= 4} {incr col} {
        set x [expr {$array_x + ($col + 1) * $pitch_x}]
        set y [expr {$array_y + ($row + 1) * $pitch_y}]
        if {$row < 0 || $row > 3 || $col < 0 || $col > 3} {
            place $half dummy_${row}_$col $x $y
            tie_dummy $x $y 10.86 8.785
            continue
        }
        set owner [lindex $owners $row $col]
        set n [incr count($owner)]
        place $half half_${owner}_$n $x $y

        # sources joined on metal 2, dropped on metal 3; drain raised on metal 3
        set ys [expr {$y - 4}]
        via [expr {$x - 10.29}] $ys 1 2
        via [expr {$x + 10.29}] $ys 1 2
        hwire m2 $ys [expr {$x - 10.29}] [expr {$x + 10.29}]
        set sx [expr {$x - 8 + 1.2 * $row}]
        via $sx $ys 2 3
        lappend source_pin($owner) [list $sx m3 $ys]

        set yd [expr {$y + 4}]
        set dx [expr {$x + 2 + 1.2 * $row}]
        via $x $yd 1 2
        hwire m2 $yd $x $dx
        via $dx $yd 2 3
        lappend drain_pin($owner) [list $dx m3 $yd]
        lappend taken $dx
    }
}

# VBN: bottom gate contacts joined along each row, rows joined right of the array
set vbn_x 156.58
for {set row 0} {$row <= 3} {incr row} {
    set y [expr {$array_y + ($row + 1) * $pitch_y - 8.275}]
    set x0 [expr {$array_x + $pitch_x}]
    set x3 [expr {$array_x + 4 * $pitch_x}]
    rect m1 [expr {$x0 - 10.125}] [expr {$y - 0.115}] [expr {$x3 + 10.125}] [expr {$y + 0.115}]
    via [expr {$x3 + 5}] $y 1 2
    hwire m2 $y [expr {$x3 + 5}] $vbn_x
    via $vbn_x $y 2 3
    lappend vbn_rows $y
}

# channel over the resistor bodies: resistor source ends to the half-cell sources
set track 92.6
foreach owner $unit_order {
    set n [incr used($owner)]
    strap $track [list [lindex $unit_pin($owner) [expr {$n - 1}]] [lindex $source_pin($owner) [expr {$n - 1}]]]
    set track [expr {$track - 0.6}]
}

# keep-alive sources right of the array: dummy KA KB KC dummy in one column, rings shared
set ka_x 165.97
set ka_y0 104.02
set ka_pitch 14.37
set ka_source [device sky130_fd_pr__nfet_01v8 w 12.8 l 4 nf 4 guard 1]
set ka_track(source) {171.0 171.6 172.2}
set ka_track(drain) {172.8 173.4 174.0}
for {set i 0} {$i < 5} {incr i} {
    set y [expr {$ka_y0 + $i * $ka_pitch}]
    place $ka_source ka_source_$i $ka_x $y
    if {$i == 0 || $i == 4} {
        tie_dummy $ka_x $y 9.15 7.185
        continue
    }
    set k [expr {$i - 1}]
    foreach sx [strips 4 4] parity {0 1 0 1 0} {
        via [expr {$ka_x + $sx}] [expr {$y + ($parity ? 3 : -3)}] 1 2
    }
    hwire m2 [expr {$y - 3}] [expr {$ka_x - 8.58}] [expr {$ka_x + 8.58}]
    hwire m2 [expr {$y + 3}] [expr {$ka_x - 4.29}] [expr {$ka_x + 4.29}]
    set sx [expr {$ka_x - 7.6 + 1.2 * $k}]
    set dx [expr {$ka_x - 3.0 + 1.2 * $k}]
    via $sx [expr {$y - 3}] 2 3
    via $dx [expr {$y + 3}] 2 3
    set ka_source_pin($k) [list $sx m3 [expr {$y - 3}]]
    set ka_drain_pin($k) [list $dx m3 [expr {$y + 3}]]
    lappend taken $sx $dx

    set yg [expr {$y - 6.675}]
    rect m1 [expr {$ka_x - 8.415}] [expr {$yg - 0.115}] [expr {$ka_x + 8.415}] [expr {$yg + 0.115}]
    via [expr {$ka_x - 8.0}] $yg 1 2
    hwire m2 $yg $vbn_x [expr {$ka_x - 8.0}]
    via $vbn_x $yg 2 3
    lappend vbn_rows $yg
}

# keep-alive resistors: one five-column array, dummies at both ends, bottoms on VSS
set kares_x 184.24
set kares_y 133.48
set kares_pad 35.0
place [device sky130_fd_pr__res_high_po_2p85 w 2.85 l 68 nx 5 guard 1] res_keepalive $kares_x $kares_y
set kares_bottom [expr {$kares_y - $kares_pad}]
set kares_top [expr {$kares_y + $kares_pad}]
rect m1 [expr {$kares_x - 8.65}] [expr {$kares_bottom - 0.5}] [expr {$kares_x + 8.65}] [expr {$kares_bottom + 0.5}]
mcon [expr {$kares_x - 8.65}] $kares_bottom
mcon [expr {$kares_x + 8.65}] $kares_bottom
foreach j {0 4} {
    set x [expr {$kares_x + ($j - 2) * 3.33}]
    rect m1 [expr {$x - 0.5}] $kares_bottom [expr {$x + 0.5}] $kares_top
}
for {set k 0} {$k < 3} {incr k} {
    set x [expr {$kares_x + ($k - 1) * 3.33}]
    strap [lindex $ka_track(source) $k] [list [list $x m1 $kares_top] $ka_source_pin($k)]
}

# bleed resistors above them, dummies at both ends
set bleed_x 190.98
set bleed_y 192.2
set bleed_pad 19.7475
place [device sky130_fd_pr__res_high_po_0p35 w 0.35 l 37.5 nx 4 guard 1] res_bleed $bleed_x $bleed_y
set bleed_bottom [expr {$bleed_y - $bleed_pad}]
rect m1 [expr {$bleed_x - 2.115}] [expr {$bleed_bottom - 0.3}] [expr {$bleed_x + 1.4}] [expr {$bleed_bottom + 0.3}]
mcon [expr {$bleed_x - 1.985}] $bleed_bottom
foreach j {0 3} {
    set x [expr {$bleed_x + ($j - 1.5) * 0.83}]
    rect m1 [expr {$x - 0.125}] $bleed_bottom [expr {$x + 0.125}] [expr {$bleed_y + $bleed_pad}]
}

# a MOS with its gates along gate_y; returns source strips, drain strips, mid height, strip bottom
proc mos {name x w nf l gate_y} {
    set cell [device sky130_fd_pr__nfet_01v8 w $w l $l nf $nf guard 1 botc 0]
    set y [expr {$gate_y - $w / 2.0 - 0.12}]
    place $cell $name $x $y
    set sources {}
    set drains {}
    set i 0
    foreach sx [strips $l $nf] {
        if {$i % 2 == 0} { lappend sources [expr {$x + $sx}] } else { lappend drains [expr {$x + $sx}] }
        incr i
    }
    list $sources $drains [expr {$y - 0.155}] [expr {$y - $w / 2.0 - 0.155}]
}

# bleed sources, gates on VBN
set bleed_gate 186.0
set bleed_track {ba 198.0 bb 198.6}
foreach owner {ba bb} x {162.9 174.78} {
    lassign [mos src_$owner $x 8 1 10 $bleed_gate] drains sources ymid
    set dx [lindex $drains 0]
    set sx [lindex $sources 0]
    via $dx $ymid 1 3
    via $sx $ymid 1 3
    set bleed_drain($owner) [list $dx m3 $ymid]
    set bleed_source($owner) [list $sx m3 $ymid]
    lappend taken $dx $sx
}
rect m1 [expr {$vbn_x - 0.13}] [expr {$bleed_gate - 0.115}] 180.18 [expr {$bleed_gate + 0.115}]
via $vbn_x $bleed_gate 1 3
vwire m3 $vbn_x [tcl::mathfunc::min {*}$vbn_rows] $bleed_gate
foreach j {1 2} owner {ba bb} y {199.2 199.8} {
    set x [expr {$bleed_x + ($j - 1.5) * 0.83}]
    strap $y [list [list $x m1 [expr {$bleed_y + $bleed_pad}]] $bleed_source($owner)]
}

# steering switches above the array's channels: B row then A row, each one n-well.
# Legs of 8 um and more are drawn as 4 um fingers so that both rows stay 6 um tall.
set y_sw 211.5
proc leg {W} {
    set w [expr {min($W, 4)}]
    list $w [expr {int(round($W / $w))}]
}

proc steer {side branch x W} {
    lassign [leg $W] w nf
    set y $::y_sw
    place [device sky130_fd_pr__pfet_01v8_lvt w $w l 0.35 nf $nf guard 1 botc 0] sw_${side}_$branch $x $y
    set drains {}
    set i 0
    foreach sx [strips 0.35 $nf] {
        if {$i % 2 == 0} {
            via [expr {$x + $sx}] [expr {$y - 0.18}] 1 4
            lappend ::well_via($side) [expr {$x + $sx}]
        } else {
            lappend drains [expr {$x + $sx}]
        }
        incr i
    }

    set gate [expr {$y + $w / 2.0 + 0.14}]
    set gx [expr {$nf > 1 ? $x - 0.32 : $x}]
    if {$nf > 1} {
        set reach [expr {$nf / 2.0 * 0.64 - 0.165}]
        rect m1 [expr {$x - $reach}] [expr {$gate - 0.115}] [expr {$x + $reach}] [expr {$gate + 0.115}]
    }
    via $gx $gate 1 2
    if {$branch ne "T"} { label_port SW_${side}_N$branch m2 $gx $gate }

    # drain dropped below the device onto metal 3
    set bottom [expr {$y - $w / 2.0 - 0.18}]
    set yt [expr {$y - $w / 2.0 - 1.3}]
    foreach dx $drains { vwire m1 $dx $bottom $yt }
    if {[llength $drains] > 1} { hwire m1 $yt [lindex $drains 0] [lindex $drains end] }
    set tx [lindex $drains 0]
    via $tx $yt 1 3
    return [list [list $tx m3 $yt] [list $gx $gate]]
}

set leg_widths {0.5 1 2 4 8 16 8 8 8 8 8 8 8 8}
set x 2.3
set edge ""
foreach side {B A} {
    set branches {0 1 2 3 4 5 6 7 8 9 10 11 12 13}
    if {$side eq "B"} { set branches [linsert $branches 0 T] }
    foreach branch $branches {
        set W [expr {$branch eq "T" ? 0.5 : [lindex $leg_widths $branch]}]
        set half_width [expr {[lindex [leg $W] 1] / 2.0 * 0.64 + 0.57}]
        if {$edge ne ""} { set x [expr {$edge + $half_width}] }
        lassign [steer $side $branch $x $W] pin gate
        set net [expr {$branch eq "T" ? "TT" : "T$branch"}]
        lappend switch_pin($net) $pin
        lappend taken [lindex $pin 0]
        if {$branch eq "T"} { set tt_gate $gate }
        set edge [expr {$x + $half_width}]
    }
    # well tie on the last ring, then a gap for the n-well spacing
    set well_tie($side) $edge
    mcon $edge [expr {$y_sw + 1.2}]
    via $edge [expr {$y_sw + 1.2}] 1 4
    vwire m4 $edge [expr {$y_sw - 0.18}] [expr {$y_sw + 1.2}]
    set edge [expr {$edge + 1.8}]
}
set well_end $edge

# termination gate to VSS on the ladder ring
lassign $tt_gate gx gy
hwire m2 $gy 0.9 $gx
vwire m2 0.9 [expr {$ladder_y + $ladder_ring_y}] $gy
mcon 0.9 [expr {$ladder_y + $ladder_ring_y}]
via 0.9 [expr {$ladder_y + $ladder_ring_y}] 1 2

# cascodes right of the switches, gates on VCN; rings shared where the widths agree
set gate_y 213.5
proc cascode_row {owners x routed_drains} {
    set last ""
    foreach {owner w nf} $owners {
        set half_width [expr {$nf / 2.0 * 1.29 + 0.57}]
        set base $x
        if {$last ne ""} {
            lassign $last lx lhalf lw
            set x [expr {$lx + $lhalf + $half_width + ($lw == $w ? 0 : 0.45)}]
            set base [expr {$lx + $lhalf + $half_width + 0.45}]
        }
        set step 0
        while 1 {
            set offsets [strips 1 $nf]
            set drain [expr {$x + [lindex $offsets 1]}]
            set first [expr {$x + [lindex $offsets 0]}]
            set final [expr {$x + [lindex $offsets [expr {$nf / 2 * 2}]]}]
            set fits [expr {!$routed_drains || [free_x $drain $drain] ne ""}]
            if {$fits} {
                lappend ::taken $drain
                set riser [free_x $first $final]
                if {$riser ne ""} break
                set ::taken [lrange $::taken 0 end-1]
            }
            # move clear of the channel verticals, keeping ring spacing
            incr step
            set x [expr {$base + 0.1 * $step}]
        }
        lappend ::taken $riser
        lassign [mos casc_$owner $x $w $nf 1 $::gate_y] sources drains ymid bottom
        set yb [expr {$bottom - 0.5}]
        foreach sx $sources { vwire m1 $sx $bottom $yb }
        hwire m1 $yb [lindex $sources 0] [lindex $sources end]
        via $riser $yb 1 3
        set ::cascode_source($owner) [list $riser m3 $yb]
        foreach dx $drains { via $dx $ymid 1 2 }
        if {[llength $drains] > 1} { hwire m2 $ymid [lindex $drains 0] [lindex $drains end] }
        via [lindex $drains 0] $ymid 2 3
        set ::cascode_drain($owner) [list [lindex $drains 0] m3 $ymid]
        set last [list $x $half_width $w]
    }
    return [expr {$x + $half_width}]
}
set first_cascode [expr {$well_end + 1.0 + 1.215}]
cascode_row {root 10 1 mid 10 1 u0 10 2 u1 10 2 u2 10 2 u3 10 2 u4 10 2 u5 10 2 u6 10 2} $first_cascode 1
set right_end [cascode_row {ka 10 4 kb 10 4 kc 10 4 ba 8 1 bb 8 1} 160.42 0]
rect m1 [expr {$first_cascode - 1.2}] [expr {$gate_y - 0.115}] $right_end [expr {$gate_y + 0.115}]

# keep-alive drains to their cascodes, bleed sources to theirs
foreach owner {ka kb kc} k {0 1 2} {
    strap [lindex $ka_track(drain) $k] [list $ka_drain_pin($k) $cascode_source($owner)]
}
foreach {owner y} $bleed_track {
    strap $y [list $bleed_drain($owner) $cascode_source($owner)]
}

# channel over the top dummy row: half-cell drains to the cascode sources
set track 187.0
foreach owner {u0 u1 u2 u3 u4 u5 u6 mid root} {
    strap $track [concat $drain_pin($owner) [list $cascode_source($owner)]]
    set track [expr {$track + 0.6}]
}

# ladder nets on straps over the resistor bodies; the leg tops and the root rise over the
# ladder on metal 3 to the switch channel
set ladder {
    {} {} T5 M5 L5 M5 L5 L4 M4 L4 M4 T4 L3 L4 T3 M3 L3 M3 L3 L2 M2 L2 M2 T2
    L1 L2 T1 M1 L1 M1 L1 L0 M0 L0 M0 T0 MT L0 MT TT {} {}
}
set top_nets {T5 L5 M4 L3 T3 M2 L1 T1 M0 MT}
set bottom_nets {M5 L4 T4 M3 L2 T2 M1 L0 T0 TT}
set ladder_top [expr {$ladder_y + $ladder_pad}]
set ladder_bottom [expr {$ladder_y - $ladder_pad}]
for {set j 0} {$j < 21} {incr j} {
    set x [expr {$ladder_x + ($j - 10) * 1.17}]
    lassign [lrange $ladder [expr {2 * $j}] [expr {2 * $j + 1}]] top bottom
    if {$top eq ""} {
        set ring_x [expr {$ladder_x + ($j < 10 ? -1 : 1) * 12.61}]
        rect m1 [expr {$x - 0.4}] $ladder_bottom [expr {$x + 0.4}] $ladder_top
        hwire m1 $ladder_bottom $x $ring_x
        mcon $ring_x $ladder_bottom
        continue
    }
    lappend ladder_pin($top) [list $x m1 $ladder_top]
    lappend ladder_pin($bottom) [list $x m1 $ladder_bottom]
}

set switch_nets {TT T0 T1 T2 T3 T4 T5 L5 T6 T7 T8 T9 T10 T11 T12 T13}
set track 192.6
foreach net $switch_nets {
    set switch_track($net) $track
    set track [expr {$track + 0.6}]
}
set corridor {}
set x 1.5
foreach net {L5 T5 T3 T1 T4 T2 T0 TT} {
    set x [free_x $x 24]
    lappend taken $x
    dict set corridor $net $x
}
foreach nets [list $top_nets $bottom_nets] y0 {191.0 108.1} step {-0.6 0.6} {
    set y $y0
    foreach net $nets {
        set pins $ladder_pin($net)
        if {[dict exists $corridor $net]} {
            lappend pins [list [dict get $corridor $net] m3 $switch_track($net)]
            set ladder_track($net) $y
        }
        strap $y $pins
        set y [expr {$y + $step}]
    }
}

# switch channel: each leg's source, its A and B switches
set branch_owner {T6 mid T7 u0 T8 u1 T9 u2 T10 u3 T11 u4 T12 u5 T13 u6 L5 root}
foreach net $switch_nets {
    set pins {}
    if {[dict exists $corridor $net]} {
        lappend pins [list [dict get $corridor $net] m3 $ladder_track($net)]
    }
    if {[dict exists $branch_owner $net]} {
        lappend pins $cascode_drain([dict get $branch_owner $net])
    }
    if {$net ne "L5"} { set pins [concat $pins $switch_pin($net)] }
    strap $switch_track($net) $pins
}

# NA along the A row to the A bleed; NB along the B row, then over the A row to the B bleed
set y_well [expr {$y_sw - 0.18}]
hwire m4 $y_well [lindex $well_via(B) 0] $well_tie(B)
set y_nb [expr {$y_sw + 2.3}]
vwire m4 $well_tie(B) $y_well $y_nb
lassign $cascode_drain(bb) x layer y
via $x $y 3 4
vwire m4 $x $y $y_nb
hwire m4 $y_nb $well_tie(B) $x
label_port NB m4 [expr {([lindex $well_via(B) 0] + $well_tie(B)) / 2}] $y_well

lassign $cascode_drain(ba) x layer y
via $x $y 3 4
vwire m4 $x $y $y_well
hwire m4 $y_well [lindex $well_via(A) 0] $x
label_port NA m4 [expr {([lindex $well_via(A) 0] + $well_tie(A)) / 2}] $y_well

# remaining ports
label_port VSS m3 $unit_ring $unit_bottom
label_port VBN m3 $vbn_x 150
label_port VCN m1 [expr {$first_cascode + 10}] $gate_y
foreach node {DA DB DC} owner {ka kb kc} {
    lassign $cascode_drain($owner) x layer y
    label_port $node m3 $x $y
}

select top cell
gds write $out/ikatrim_core.gds
