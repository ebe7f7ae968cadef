# Runs every test driver and adds up their counts
set root [file dirname [file dirname [file normalize [info script]]]]
set passed 0
set failed 0

foreach driver {decode logic measure crossings flow model records zero_code contributions plot_tables} {
    set status [catch {exec tclsh [file join $root tests $driver.tcl] 2>@1} output]
    puts $output
    if {![regexp -line {^\w+: (\d+) passed, (\d+) failed$} $output -> good bad]} {
        puts "FAIL $driver: no summary line"
        incr failed
        continue
    }
    incr passed $good
    incr failed $bad
    if {$status && $bad == 0} {
        puts "FAIL $driver: exited with an error"
        incr failed
    }
}

puts "$passed passed, $failed failed"
exit [expr {$failed > 0}]
