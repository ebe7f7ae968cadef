#!/usr/bin/env tclsh
# Decoder and code register tests, run from anywhere with tclsh tests/decode.tcl

set root [file dirname [file dirname [file normalize [info script]]]]
set build $root/build/logic
set passed 0
set failed 0

proc report {name reason} {
    global passed failed
    if {$reason eq ""} {
        puts "PASS $name"
        incr passed
    } else {
        puts "FAIL $name: $reason"
        incr failed
    }
}

proc slurp {name} {
    set f [open $name]
    set text [read $f]
    close $f
    return $text
}

# Output and exit status of a command, killed after five minutes
proc run {args} {
    set status [catch {exec -ignorestderr timeout 300 {*}$args 2>@1} output options]
    if {$status && [lindex [dict get $options -errorcode] 0] ne "CHILDSTATUS"} {
        return [list 127 $output]
    }
    regsub {\n?child process exited abnormally$} $output {} output
    return [list [expr {$status ? [lindex [dict get $options -errorcode] 2] : 0}] $output]
}

# Blocks: SPICE ports as name, width and direction, their bench and its summary
set blocks {
    ikatrim_decode {
        ports {D 10 input SW_A_N 14 output SW_B_N 14 output}
        bench tb_ikatrim_decode.sv
        summary "decode: 1024 passed, 0 failed"
    }
    ikatrim_ctrl {
        ports {CLK 1 input RST_N 1 input LOAD 1 input EN 1 input D 10 input CODE 10 output
            PWR 1 output PWR_N 1 output}
        bench tb_ikatrim_ctrl.sv
        summary "ctrl: 6001 passed, 0 failed"
    }
}

# Icarus run of a block's bench against the given sources
proc bench {block name sources {defines {}}} {
    global build blocks root
    set bench $root/tests/decode/[dict get $blocks $block bench]
    set summary [dict get $blocks $block summary]
    lassign [run iverilog -g2012 {*}$defines -o $build/$name.vvp {*}$sources $bench] status output
    if {$status != 0} {
        return "iverilog failed: [lindex [split $output \n] 0]"
    }
    lassign [run vvp -n $build/$name.vvp] status output
    set prefix [lindex [split $summary :] 0]
    set printed [lindex [regexp -all -inline -line "^$prefix: .*\$" $output] end]
    if {$status != 0 || $printed ne $summary} {
        return "exit $status, [expr {$printed eq "" ? "no summary" : $printed}]"
    }
    return ""
}

# Kit pin order and output pins
proc kit_cells {kit} {
    set pins [dict create]
    foreach line [split [regsub -all {\n\+} [slurp $kit/spice/sky130_fd_sc_hd.spice] { }] \n] {
        if {[string match -nocase ".subckt *" $line]} {
            dict set pins [lindex $line 1] [lrange $line 2 end]
        }
    }
    set outputs [dict create]
    foreach line [split [slurp $kit/verilog/sky130_fd_sc_hd__blackbox.v] \n] {
        if {[regexp {^module\s+(\w+)} $line -> module]} {
            dict set outputs $module {}
        } elseif {[regexp {^\s*output\s+(\w+)} $line -> pin]} {
            dict lappend outputs $module $pin
        }
    }
    return [list $pins $outputs]
}

# SPICE port names of a port list, with buses split as the synthesis names
# them (D[3] is D3) and the supplies last
proc spice_ports {ports} {
    set names {}
    foreach {name width direction} $ports {
        if {$width == 1} {
            lappend names $name
        } else {
            for {set i 0} {$i < $width} {incr i} {lappend names $name$i}
        }
    }
    return [concat $names VDD VSS]
}

proc spice_directions {ports} {
    set directions [dict create]
    foreach {name width direction} $ports {
        foreach port [lrange [spice_ports [list $name $width $direction]] 0 end-2] {
            dict set directions $port $direction
        }
    }
    return $directions
}

# SPICE netlist check, returns the instances or raises the reason
proc check_spice {file block ports pins outputs} {
    set text [slurp $file]
    if {![regexp -nocase {^\*[^\n]*generated} $text]} {
        error "first line does not say the netlist is generated"
    }
    set spice_ports {}
    set instances {}
    set state before
    foreach line [split [regsub -all {\n\+} $text { }] \n] {
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "*"} continue
        set word [string tolower [lindex $line 0]]
        if {$word eq ".subckt"} {
            if {$state ne "before"} {
                error "second subcircuit [lindex $line 1], cell definitions must not be included"
            }
            if {[lindex $line 1] ne $block} {
                error "subcircuit is [lindex $line 1], not $block"
            }
            set spice_ports [lrange $line 2 end]
            set state inside
        } elseif {$word eq ".ends" && $state eq "inside"} {
            set state after
        } elseif {[string index $word 0] eq "x" && $state eq "inside"} {
            lappend instances [lindex $line 0] [lindex $line end] [lrange $line 1 end-1]
        } else {
            error "unexpected line: $line"
        }
    }
    if {$state ne "after"} {
        error "no complete .subckt $block ... .ends"
    }
    set expected [spice_ports $ports]
    if {$spice_ports ne $expected} {
        error "port list is not $expected"
    }
    set directions [spice_directions $ports]

    set drivers [dict create]
    set loads [dict create]
    foreach {name type nodes} $instances {
        if {![dict exists $pins $type]} {
            error "$name uses $type, which is not a kit cell"
        }
        if {[llength $nodes] != [llength [dict get $pins $type]]} {
            error "$name has [llength $nodes] nodes, $type has [llength [dict get $pins $type]] pins"
        }
        foreach pin [dict get $pins $type] node $nodes {
            if {[dict exists {VGND 1 VNB 1 VPWR 1 VPB 1} $pin]} {
                set supply [dict get {VGND VSS VNB VSS VPWR VDD VPB VDD} $pin]
                if {$node ne $supply} {
                    error "$name pin $pin is on $node, not $supply"
                }
            } elseif {$node in {VDD VSS}} {
                error "$name pin $pin is tied to $node"
            } elseif {$pin in [dict get $outputs $type]} {
                dict lappend drivers $node $name
            } else {
                dict lappend loads $node $name
            }
        }
    }
    dict for {port direction} $directions {
        set count [llength [expr {[dict exists $drivers $port] ? [dict get $drivers $port] : {}}]]
        if {$direction eq "input" && $count != 0} {
            error "input $port is driven by a cell"
        } elseif {$direction eq "output" && $count != 1} {
            error "output $port has $count cell drivers"
        }
    }
    dict for {node names} $loads {
        if {!([dict exists $directions $node] && [dict get $directions $node] eq "input")
                && ![dict exists $drivers $node]} {
            error "net $node has no driver"
        }
    }
    dict for {node names} $drivers {
        if {[llength $names] > 1} {
            error "net $node has drivers [join $names]"
        }
    }
    return $instances
}

# Verilog twin of the SPICE netlist for the kit models. Scalar ports keep
# their name as the net, and each bus bit is tied to its SPICE net.
proc spice_to_verilog {instances block ports pins file} {
    set declarations {}
    set scalars {}
    set assigns {}
    foreach {name width direction} $ports {
        if {$width == 1} {
            lappend declarations "$direction $name"
            lappend scalars $name
            continue
        }
        lappend declarations "$direction \[[expr {$width - 1}]:0\] $name"
        for {set i 0} {$i < $width} {incr i} {
            if {$direction eq "input"} {
                lappend assigns "  assign $name$i = $name\[$i\];"
            } else {
                lappend assigns "  assign $name\[$i\] = $name$i;"
            }
        }
    }
    set lines [list "module $block\([join $declarations {, }]\);"]
    set nets [dict create]
    foreach {name type nodes} $instances {
        foreach node $nodes {dict set nets $node 1}
    }
    foreach node [dict keys $nets] {
        if {$node ni [concat VDD VSS $scalars]} {lappend lines "  wire $node;"}
    }
    lappend lines {*}$assigns
    foreach {name type nodes} $instances {
        set connections {}
        foreach pin [dict get $pins $type] node $nodes {
            if {$pin ni {VGND VNB VPWR VPB}} {lappend connections ".$pin\($node\)"}
        }
        lappend lines "  $type $name ([join $connections {, }]);"
    }
    lappend lines endmodule
    set out [open $file w]
    puts $out [join $lines \n]
    close $out
}

# Synthesis, when a netlist is missing or older than its sources
if {![info exists env(PDK_ROOT)]} {
    report setup "PDK_ROOT is not set"
    puts "decode: $passed passed, $failed failed"
    exit 1
}
set kit $env(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
set script $root/scripts/synth_logic.tcl
set sources [list $root/rtl/ikatrim_decode.sv $root/rtl/ikatrim_ctrl.sv $script \
    $root/scripts/spice_from_json.tcl]
set stale 0
foreach block [dict keys $blocks] {
    foreach output [list $build/$block.v $build/$block.spice] {
        foreach source $sources {
            if {![file exists $output] || ![file exists $source]
                    || [file mtime $source] > [file mtime $output]} {
                set stale 1
            }
        }
    }
}
if {$stale} {
    set env(TMPDIR) /tmp
    lassign [run yosys -q -c $script] status output
    set error [lindex [regexp -inline -line {^.*ERROR.*$} $output] 0]
    report synth [expr {$status == 0 ? "" : "yosys exit $status, $error"}]
} else {
    report synth ""
}
file mkdir $build

# Benches of the RTL, the gate netlist and the SPICE netlist's twin
set models [list $kit/verilog/primitives.v $kit/verilog/sky130_fd_sc_hd.v]
set gate_defines {-DFUNCTIONAL -DUNIT_DELAY=#1}
lassign [kit_cells $kit] pins outputs
foreach block [dict keys $blocks] {
    set short [lindex [split $block _] end]
    set ports [dict get $blocks $block ports]
    report ${short}_rtl [bench $block ${short}_rtl [list $root/rtl/$block.sv]]
    report ${short}_gate [bench $block ${short}_gate [concat $models $build/$block.v] $gate_defines]
    if {[catch {check_spice $build/$block.spice $block $ports $pins $outputs} instances]} {
        report ${short}_spice $instances
        report ${short}_spice_function "netlist did not pass the check"
    } else {
        report ${short}_spice ""
        spice_to_verilog $instances $block $ports $pins $build/${block}_spice.v
        report ${short}_spice_function [bench $block ${short}_spice \
            [concat $models $build/${block}_spice.v] $gate_defines]
    }
}

# Checker must reject a wrong port order
set bad $root/tests/cases/decode_bad_ports.spice
if {![file exists $bad]} {
    report spice_bad_ports "$bad is missing"
} elseif {![catch {check_spice $bad ikatrim_decode [dict get $blocks ikatrim_decode ports] \
        $pins $outputs} reason]} {
    report spice_bad_ports "checker accepted it"
} elseif {![string match "port list*" $reason]} {
    report spice_bad_ports "rejected for another reason: $reason"
} else {
    report spice_bad_ports ""
}

puts "decode: $passed passed, $failed failed"
exit [expr {$failed != 0}]
