# Stock OpenROAD flow of ikatrim_logic, and its routed slack and violations
package require Tcl 8.6
package require json

namespace eval flow {
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable corners {slow fast}
    variable number {^-?\d+(\.\d+)?([eE][-+]?\d+)?$}
}

proc flow::read_file {path} {
    if {![file exists $path]} { error "$path: no such file" }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    if {[string trim $text] eq ""} { error "$path: empty file" }
    return $text
}

# Worst of setup and hold slack over both corners, from the lines
# "CORNER setup|hold SLACK" that flow/corner_slack.tcl writes
proc flow::worst_slack {path} {
    variable corners
    variable number
    set found [dict create]
    foreach line [split [string trim [read_file $path]] "\n"] {
        if {![regexp {^(\S+) (setup|hold) (\S+)$} [string trim $line] -> corner check slack]} {
            error "$path: unreadable line '$line'"
        }
        if {$corner ni $corners} { error "$path: unknown corner '$corner'" }
        if {![regexp $number $slack] || abs($slack) >= 1e6} {
            error "$path: $corner $check slack is not a number of ns: '$slack'"
        }
        if {[dict exists $found "$corner $check"]} { error "$path: $corner $check appears twice" }
        dict set found "$corner $check" $slack
    }
    set worst ""
    foreach corner $corners {
        foreach check {setup hold} {
            if {![dict exists $found "$corner $check"]} { error "$path: no $check slack at $corner" }
            set slack [dict get $found "$corner $check"]
            if {$worst eq "" || $slack < $worst} { set worst $slack }
        }
    }
    return $worst
}

# Violations left by the detailed router: its DRC count plus the nets that
# check_antennas finds, from the stage's metrics. check_antennas runs more than
# once in the stage and writes its key each time, and json2dict keeps the last,
# the check after the final route.
proc flow::violations {path} {
    if {[catch {json::json2dict [read_file $path]} metrics]} { error "$path: not JSON: $metrics" }
    set total 0
    foreach key {detailedroute__route__drc_errors detailedroute__antenna__violating__nets} {
        if {![dict exists $metrics $key]} { error "$path: no $key" }
        set count [dict get $metrics $key]
        if {![regexp {^\d+$} $count]} { error "$path: $key is not a count: '$count'" }
        incr total $count
    }
    return $total
}

proc flow::run {work minutes} {
    variable root
    if {![info exists ::env(FLOW_HOME)]} { error "FLOW_HOME is not set" }

    # A clean work folder, so every report is this run's
    foreach folder {logs objects reports results} { file delete -force [file join $work $folder] }
    file mkdir $work
    set log [file join $work flow.log]

    set command [list timeout --kill-after=30 [expr {$minutes * 60}] \
        make -C $work -f [file join $::env(FLOW_HOME) Makefile] \
        DESIGN_CONFIG=[file join $root flow config.mk] WORK_HOME=$work NUM_CORES=1 finish]
    if {[catch {exec {*}$command >& $log} message options]} {
        lassign [dict get $options -errorcode] kind pid status
        if {$kind eq "CHILDSTATUS" && $status == 124} {
            error "the flow timed out after $minutes minutes; see $log"
        }
        error "the flow failed ([string trim $message]); see $log"
    }
}

proc flow::main {arguments} {
    variable root
    set minutes 20
    set work [file join $root build flow]
    if {[llength $arguments] == 2 && [lindex $arguments 0] eq "--minutes"} {
        set minutes [lindex $arguments 1]
    } elseif {[llength $arguments]} {
        error "usage: tclsh scripts/flow.tcl ?--minutes N?"
    }
    if {![regexp {^[1-9]\d*$} $minutes]} { error "--minutes must be a whole number above 0" }

    set start [clock seconds]
    run $work $minutes
    set stage [file join sky130hd ikatrim_logic base]
    set slack [worst_slack [file join $work reports $stage 6_corner_slack.rpt]]
    set count [violations [file join $work logs $stage 5_2_route.json]]
    puts "worst_slack_ns = $slack"
    puts "violations = $count"
    puts stderr "flow: done in [expr {[clock seconds] - $start}] s, log in [file join $work flow.log]"
}

if {[info exists ::argv0] && [file normalize $::argv0] eq [file normalize [info script]]} {
    if {[catch {flow::main $::argv} message]} {
        puts stderr "flow: $message"
        exit 1
    }
}
