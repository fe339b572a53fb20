set root [file dirname [file dirname [file normalize [info script]]]]
set suites [lsort [glob -nocomplain -directory [file join $root tests] *.test]]
if {[llength $argv]} {
    set suites [lmap suite $suites {
        expr {[file rootname [file tail $suite]] in $argv ? $suite : [continue]}
    }]
}
if {![llength $suites]} {
    puts stderr "no test suite found"
    exit 1
}

set passed 0
set failed 0
foreach suite $suites {
    set name [file tail $suite]
    set start [clock milliseconds]
    set status [catch {exec [info nameofexecutable] $suite 2>@1} output]
    puts $output
    set seconds [format %.1f [expr {([clock milliseconds] - $start) / 1000.0}]]

    # a suite that crashed before its summary counts as one failure
    if {[regexp {Total\s+(\d+)\s+Passed\s+(\d+)\s+Skipped\s+(\d+)\s+Failed\s+(\d+)} $output -> total pass skip fail]} {
        # a skipped case is a case not run, so it counts as failed
        incr passed $pass
        incr failed [expr {$fail + $skip}]
        if {$status && !$fail} {
            incr failed
        }
    } else {
        incr failed
        puts "$name: no tcltest summary"
    }
    puts "time $name: $seconds s"
}

puts "tests: $passed passed, $failed failed"
exit [expr {$failed > 0}]
