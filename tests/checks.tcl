# Counters and checks shared by the test drivers that source it
set npass 0; set nfail 0
proc pass {name} { incr ::npass; puts "PASS $name" }
proc miss {name why} { incr ::nfail; puts "FAIL $name: $why" }
proc near {name got want tolerance} {
    if {[string is double -strict $got] && abs($got - $want) <= $tolerance} {
        pass $name
    } else {
        miss $name "got '$got', expected $want within $tolerance"
    }
}
proc refused {name pattern body} {
    if {[catch {uplevel 1 $body} msg] && [string match -nocase *$pattern* $msg]} {
        pass $name
    } else {
        miss $name "expected an error with '$pattern', got '$msg'"
    }
}
