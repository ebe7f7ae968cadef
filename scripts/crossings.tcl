# Runs benches once at each corner of a crossings configuration and tabulates their figures
package require Tcl 8.6

namespace eval crossings {}

proc crossings::fail {msg} {
    return -code error -errorcode CROSSINGS $msg
}

# Corner names of the configuration itself; included files are left out, so the
# specification's own corners are not run again.
proc crossings::corners {config} {
    if {[catch {open $config r} fh]} { fail "$config: cannot open: $fh" }
    set text [read $fh]
    close $fh
    set names [regexp -all -inline -line {^\s*\[\[corner\]\]\s*\n\s*name\s*=\s*"([^"]+)"} $text]
    set out {}
    foreach {all name} $names { lappend out $name }
    if {![llength $out]} { fail "$config: no \[\[corner\]\] with a name as its first key" }
    return $out
}

# Figures printed as "name = number" in the logs of one run, in the order
# printed. ngspice's .meas adds "at= ..." after some of them.
proc crossings::figures {logs} {
    set out [dict create]
    set number {[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?}
    foreach log $logs {
        if {![file isfile $log]} continue
        set fh [open $log r]
        foreach line [split [read $fh] "\n"] {
            if {[regexp "^\\s*(\[A-Za-z_\]\[A-Za-z0-9_\]*)\\s*=\\s*($number)(?:\\s|\$)" $line -> name value]} {
                dict set out $name $value
            }
        }
        close $fh
    }
    return $out
}

# Run folders of one bench at one corner, as label and folder pairs. A row with its own
# settings (at = {vdd = 1.62}) runs in a folder named after the corner and the setting,
# and its figures are labelled bench@setting.
proc crossings::runs {spec bench corner} {
    set out {}
    foreach dir [lsort [glob -nocomplain -type d -directory [file join $spec $bench] *]] {
        set tail [file tail $dir]
        if {$tail eq $corner} {
            lappend out $bench $dir
        } elseif {[string first "${corner}_" $tail] == 0} {
            lappend out "$bench@[string range $tail [string length $corner]+1 end]" $dir
        }
    }
    return $out
}

# Long table: one line for each corner, bench and figure
proc crossings::write_csv {file results} {
    set fh [open $file w]
    puts $fh "corner,bench,figure,value"
    dict for {corner benches} $results {
        dict for {bench figures} $benches {
            dict for {name value} $figures { puts $fh "$corner,$bench,$name,$value" }
        }
    }
    close $fh
}

# Wide table: a row for each figure, a column for each corner
proc crossings::write_markdown {file corners results} {
    set rows {}
    foreach corner $corners {
        if {![dict exists $results $corner]} continue
        dict for {bench figures} [dict get $results $corner] {
            dict for {name value} $figures {
                if {"$bench.$name" ni $rows} { lappend rows "$bench.$name" }
            }
        }
    }
    set fh [open $file w]
    puts $fh "| figure | [join $corners { | }] |"
    puts $fh "|---[string repeat {|---} [llength $corners]]|"
    foreach row $rows {
        regexp {^(.*)\.([^.]+)$} $row -> bench name
        set cells {}
        foreach corner $corners {
            if {[dict exists $results $corner $bench $name]} {
                lappend cells [format %.5g [dict get $results $corner $bench $name]]
            } else {
                lappend cells ""
            }
        }
        puts $fh "| $row | [join $cells { | }] |"
    }
    close $fh
}

proc crossings::main {argv} {
    set usage "tclsh crossings.tcl CONFIG OUTDIR \[--corners A,B\] \[-j N\] BENCH ..."
    set only {}; set cores 2; set rest {}
    for {set i 0} {$i < [llength $argv]} {incr i} {
        set a [lindex $argv $i]
        switch -- $a {
            --corners { set only [split [lindex $argv [incr i]] ,] }
            -j { set cores [lindex $argv [incr i]] }
            default { lappend rest $a }
        }
    }
    if {[llength $rest] < 3} { fail "usage: $usage" }
    set benches [lassign $rest config outdir]
    if {![string is integer -strict $cores] || $cores < 1 || $cores > 2} {
        fail "-j $cores: one or two cores"
    }

    set corners [corners $config]
    foreach corner $only {
        if {$corner ni $corners} { fail "--corners: $corner is not a corner of $config ($corners)" }
    }
    if {[llength $only]} { set corners $only }

    file mkdir $outdir
    set results [dict create]; set missing {}
    foreach corner $corners {
        set out [file join $outdir $corner]
        puts "== $corner: [join $benches { }]"
        # A missed row is printed and does not stop the table; a bench without figures does.
        catch {exec signoff sim $config {*}$benches --corner $corner --samples 0 -j $cores --out $out >@ stdout 2>@ stderr}
        foreach bench $benches {
            set runs [runs [file join $out spec] $bench $corner]
            if {![llength $runs]} { lappend missing "$bench at $corner" }
            foreach {label run} $runs {
                set figures [figures [list [file join $run run.log] [file join $run post.log]]]
                if {![dict size $figures]} { lappend missing "$label at $corner" }
                dict set results $corner $label $figures
            }
        }
    }

    write_csv [file join $outdir figures.csv] $results
    write_markdown [file join $outdir figures.md] $corners $results
    puts "figures: [file join $outdir figures.csv], [file join $outdir figures.md]"
    if {[llength $missing]} { fail "no figures from [join $missing {, }]" }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {crossings::main $argv} msg opt]} {
        puts stderr "crossings.tcl: error: $msg"
        exit 1
    }
}
