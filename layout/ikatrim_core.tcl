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

# half cells: 4 x 7 common-centroid array of nfets, one ring of dummies
set half [device sky130_fd_pr__nfet_01v8 w 16 l 10 nf 2 guard 1]
set pitch_x 22.54
set pitch_y 18.39
set array_x 71.07
set array_y 310.5
set owners {
    {kc ka u3 u2 u4 ka kc}
    {kb u5 u0 mid u1 u6 kb}
    {kb u6 u1 root u0 u5 kb}
    {kc ka u4 u2 u3 ka kc}
}

for {set row -1} {$row <= 4} {incr row} {
    for {set col -1} {$col <= 7} {incr col} {
        set x [expr {$array_x + ($col + 1) * $pitch_x}]
        set y [expr {$array_y + ($row + 1) * $pitch_y}]
        if {$row < 0 || $row > 3 || $col < 0 || $col > 6} {
            # dummy: gate, source and drain on the ring, so on VSS
            place $half dummy_${row}_$col $x $y
            rect m1 [expr {$x - 10.95}] [expr {$y - 8.5}] [expr {$x + 10.5}] [expr {$y + 8.5}]
            mcon [expr {$x - 10.86}] $y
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
    }
}

# VBN: bottom gate contacts joined along each row, rows joined at the right
set vbn_x 265
for {set row 0} {$row <= 3} {incr row} {
    set y [expr {$array_y + ($row + 1) * $pitch_y - 8.275}]
    set x0 [expr {$array_x + $pitch_x - 10.125}]
    set x6 [expr {$array_x + 7 * $pitch_x}]
    rect m1 $x0 [expr {$y - 0.115}] [expr {$x6 + 10.125}] [expr {$y + 0.115}]
    via [expr {$x6 + 5}] $y 1 2
    hwire m2 $y [expr {$x6 + 5}] $vbn_x
    via $vbn_x $y 2 3
    lappend vbn_rows $y
}

# unit resistors: 30 columns, each in its own ring, dummies at both ends
set res_x 133.8
set res_y 137.25
set res_dx 4.8
set res_pad 137.2475
set res_order {dummy kc kb ka kc kb ka u6 u5 u4 u3 u2 u1 u0 mid root u0 u1 u2 u3 u4 u5 u6 ka kb kc ka kb kc dummy}
set unit_res [device sky130_fd_pr__res_high_po_2p85 w 2.85 l 272.5 guard 1]
for {set j 0} {$j < 30} {incr j} {
    place $unit_res res_$j [expr {$res_x + ($j - 14.5) * $res_dx}] $res_y
}

# bleed resistors, dummies at both ends
set bleed_x 211
set bleed_y 19.75
set bleed_pad 19.7475
place [device sky130_fd_pr__res_high_po_0p35 w 0.35 l 37.5 nx 4 guard 1] res_bleed $bleed_x $bleed_y

# bottom ends on VSS; resistor dummies shorted along their bodies
set vss_y [expr {$res_y - $res_pad}]
set ring_left [expr {$res_x - 14.5 * $res_dx - 1.99}]
rect m1 57.3 [expr {$vss_y - 0.5}] [expr {$bleed_x + 1.2}] [expr {$vss_y + 0.5}]
mcon $ring_left $vss_y
foreach j {0 29} {
    set x [expr {$res_x + ($j - 14.5) * $res_dx}]
    rect m1 [expr {$x - 0.5}] $vss_y [expr {$x + 0.5}] [expr {$res_y + $res_pad}]
}
foreach j {0 3} {
    set x [expr {$bleed_x + ($j - 1.5) * 0.83}]
    rect m1 [expr {$x - 0.125}] [expr {$bleed_y - $bleed_pad}] [expr {$x + 0.125}] [expr {$bleed_y + $bleed_pad}]
}

# channel between resistor tops and the half-cell sources
set track 277
set top_y [expr {$res_y + $res_pad}]
for {set j 1} {$j <= 28} {incr j} {
    set owner [lindex $res_order $j]
    set n [incr used($owner)]
    set x [expr {$res_x + ($j - 14.5) * $res_dx}]
    strap $track [list [list $x m1 $top_y] [lindex $source_pin($owner) [expr {$n - 1}]]]
    set track [expr {$track + 0.8}]
}

# cascode row: gates top-aligned on VCN, sources dropped on metal 1 to the channel below
set gate_y 436
proc cascode {name x w nf l} {
    set cell [device sky130_fd_pr__nfet_01v8 w $w l $l nf $nf guard 1 botc 0]
    set y [expr {$::gate_y - $w / 2.0 - 0.12}]
    place $cell $name $x $y
    set bottom [expr {$y - $w / 2.0 - 0.155}]
    set sources {}
    set drains {}
    set i 0
    foreach sx [strips $l $nf] {
        if {$i % 2 == 0} {
            lappend sources [list [expr {$x + $sx}] m1 $bottom]
        } else {
            lappend drains [expr {$x + $sx}]
        }
        incr i
    }
    list $sources $drains [expr {$y - 0.155}]
}

set cascodes {
    root 64 10 1 L5
    ka 72 10 4 DA
    kb 82 10 4 DB
    kc 92 10 4 DC
    mid 112 10 1 T6
    u0 124 10 2 T7
    u1 136 10 2 T8
    u2 148 10 2 T9
    u3 160 10 2 T10
    u4 172 10 2 T11
    u5 184 10 2 T12
    u6 196 10 2 T13
    ba 210 8 1 NA
    bb 220 8 1 NB
}
foreach {owner x w nf top} $cascodes {
    lassign [cascode casc_$owner $x $w $nf 1] sources drains ymid
    set cascode_source($owner) $sources
    foreach dx $drains { via $dx $ymid 1 2 }
    if {[llength $drains] > 1} { hwire m2 $ymid [lindex $drains 0] [lindex $drains end] }
    via [lindex $drains 0] $ymid 2 3
    set cascode_drain($top) [list [lindex $drains 0] m3 $ymid]
}
rect m1 62.5 [expr {$gate_y - 0.115}] 221.5 [expr {$gate_y + 0.115}]

# bleed sources, gates on VBN
set bleed_src {ba 272 bb 286}
foreach {owner x} $bleed_src {
    lassign [cascode src_$owner $x 8 1 10] drains sources ymid
    set sx [lindex $sources 0]
    via $sx $ymid 1 3
    lappend source_pin($owner) [list $sx m3 $ymid]
    lappend drain_pin($owner) [lindex $drains 0]
}
rect m1 [expr {$vbn_x - 0.3}] [expr {$gate_y - 0.115}] 292 [expr {$gate_y + 0.115}]
via $vbn_x $gate_y 1 3
vwire m3 $vbn_x [lindex $vbn_rows 0] $gate_y

# bleed resistor tops to the bleed sources, in the channel above the unit resistors
foreach j {1 2} owner {ba bb} {
    set x [expr {$bleed_x + ($j - 1.5) * 0.83}]
    strap $track [list [list $x m1 [expr {$bleed_y + $bleed_pad}]] [lindex $source_pin($owner) 0]]
    set track [expr {$track + 0.8}]
}

# channel between the half-cell drains and the cascode sources
set track 413
foreach owner {u0 u1 u2 u3 u4 u5 u6 mid root ka kb kc ba bb} {
    strap $track [concat $drain_pin($owner) $cascode_source($owner)]
    set track [expr {$track + 0.8}]
}

# steering switches: A row in the NA well, B row in the NB well above it
set row_a 456.5
set row_b 478.5
proc steer {side branch x w} {
    set y [expr {$side eq "A" ? $::row_a : $::row_b}]
    place [device sky130_fd_pr__pfet_01v8_lvt w $w l 0.35 nf 1 guard 1 botc 0] sw_${side}_$branch $x $y
    via [expr {$x - 0.32}] [expr {$y - 0.18}] 1 4
    set gate [expr {$y + $w / 2.0 + 0.14}]
    via $x $gate 1 2
    if {$branch ne "T"} { label_port SW_${side}_N$branch m2 $x $gate }
    set bottom [expr {$y - $w / 2.0 - 0.18}]
    set drain [expr {$x + 0.32}]
    if {$side eq "A"} { return [list $drain m1 $bottom] }

    # B drains drop on metal 3 between the A switches
    set yv [expr {$::row_b - 9.6}]
    vwire m1 $drain $bottom $yv
    via $drain $yv 1 3
    return [list $drain m3 $yv]
}

set ladder_widths {0.5 1 2 4 8 16}
for {set k 0} {$k < 6} {incr k} {
    set x [expr {70 + 6 * $k}]
    set w [lindex $ladder_widths $k]
    set switch_pin(T$k) [list [steer A $k $x $w] [steer B $k [expr {$x + 3}] $w]]
}
set switch_pin(TT) [list [steer B T 67 0.5]]
foreach {owner x w nf top} $cascodes {
    if {![regexp {^T(\d+)$} $top -> k] || $k < 6} continue
    set switch_pin($top) [list [steer A $k [expr {$x - 2}] 8] [steer B $k [expr {$x + 2}] 8]]
}

# wells: one rectangle per row, tied to its node beside the first switch
rect nwell 68.845 [expr {$row_a - 8.92}] 197.155 [expr {$row_a + 8.92}]
rect nwell 65.845 [expr {$row_b - 8.92}] 199.155 [expr {$row_b + 8.92}]
foreach {x y} [list 70.89 [expr {$row_a - 0.18}] 67.89 [expr {$row_b - 0.18}]] {
    mcon $x $y
    via $x $y 1 4
}

# NA and NB on metal 4 along the rows, fed by the bleed cascodes
foreach {node y x0} [list NA [expr {$row_a - 0.18}] 69.4 NB [expr {$row_b - 0.18}] 66.4] {
    lassign $cascode_drain($node) x layer ymid
    vwire m3 $x $ymid $y
    via $x $y 3 4
    hwire m4 $y $x0 $x
    label_port $node m4 150 $y
}

# branch outputs: each unit and the middle branch straight up to its pair
foreach {owner x w nf top} $cascodes {
    if {![regexp {^T(\d+)$} $top]} continue
    strap 439 [concat [list $cascode_drain($top)] $switch_pin($top)]
}

# R-2R ladder: one 21-column array, dummies at both ends
set ladder_x 22
set ladder_y 102.35
set ladder_pad 102.3475
place [device sky130_fd_pr__res_high_po_1p41 w 1.41 l 202.7 nx 21 guard 1] res_ladder $ladder_x $ladder_y
set ladder {
    {} {} T5 M5 L5 M5 L5 L4 M4 L4 M4 T4 L3 L4 T3 M3 L3 M3 L3 L2 M2 L2 M2 T2
    L1 L2 T1 M1 L1 M1 L1 L0 M0 L0 M0 T0 MT L0 MT TT {} {}
}
set top_nets {T5 L5 M4 L3 T3 M2 L1 T1 M0 MT}
set bottom_nets {M5 L4 T4 M3 L2 T2 M1 L0 T0 TT}
set ladder_top [expr {$ladder_y + $ladder_pad}]
set ladder_bottom [expr {$ladder_y - $ladder_pad}]
for {set j 0} {$j < 21} {incr j} {
    set x [expr {$ladder_x + ($j - 10) * 1.89}]
    lassign [lrange $ladder [expr {2 * $j}] [expr {2 * $j + 1}]] top bottom
    if {$top eq ""} {
        set ring [expr {$ladder_x + ($j < 10 ? -1 : 1) * 20.17}]
        rect m1 [expr {$x - 0.6}] $ladder_bottom [expr {$x + 0.6}] $ladder_top
        hwire m1 $ladder_bottom $x $ring
        mcon $ring $ladder_bottom
        continue
    }
    lappend ladder_pin($top) [list $x m1 $ladder_top]
    lappend ladder_pin($bottom) [list $x m1 $ladder_bottom]
}

# ladder nets to its two channels; outputs rise in a corridor to the switch channel
set corridor {L5 47.0 T5 48.2 T3 49.4 T1 50.6 T4 51.8 T2 53.0 T0 54.2 TT 55.4}
set switch_track {L5 440 T0 440.8 T1 441.6 T2 442.4 T3 443.2 T4 444.0 T5 444.8 TT 445.6}
foreach nets [list $top_nets $bottom_nets] y0 {207 -2} step {0.8 -0.8} {
    set y $y0
    foreach net $nets {
        set pins $ladder_pin($net)
        if {[dict exists $corridor $net]} {
            lappend pins [list [dict get $corridor $net] m3 [dict get $switch_track $net]]
            set ladder_track($net) $y
        }
        strap $y $pins
        set y [expr {$y + $step}]
    }
}
foreach {net x} $corridor {
    set pins [list [list $x m3 $ladder_track($net)]]
    if {$net eq "L5"} {
        lappend pins $cascode_drain(L5)
    } else {
        set pins [concat $pins $switch_pin($net)]
    }
    strap [dict get $switch_track $net] $pins
}

# VSS up the left side to the termination switch gate
set vss_x 57.5
via $vss_x $vss_y 1 3
set tt_gate [expr {$row_b + 0.39}]
vwire m3 $vss_x $vss_y $tt_gate
hwire m2 $tt_gate $vss_x 67
via $vss_x $tt_gate 2 3

# remaining ports
label_port VSS m3 $vss_x 100
label_port VBN m3 $vbn_x 350
label_port VCN m1 105 $gate_y
foreach node {DA DB DC} {
    lassign $cascode_drain($node) x layer y
    label_port $node m3 $x $y
}

select top cell
gds write $out/ikatrim_core.gds
