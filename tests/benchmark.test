package require tcltest
tcltest::configure {*}$argv

set root [file normalize [file join [file dirname [info script]] ..]]
set scratch [file join $root build tests benchmark]
source [file join $root engine benchmark.tcl]
file delete -force $scratch
file mkdir $scratch

tcltest::test benchmark-1.1 {the children's user and system seconds of bash's times are added} -body {
    benchmark::seconds "0m0.004s 0m0.001s\n1m4.120s 0m1.210s"
} -result 65.33

tcltest::test benchmark-1.2 {a garbled or missing times line fails} -body {
    list [catch {benchmark::seconds "0m0.004s 0m0.001s"}] [catch {benchmark::seconds "0m0.004s 0m0.001s\n4.1s 0.2s"}]
} -result {1 1}

tcltest::test benchmark-1.3 {the median of unequal values in both orders, and of an even count} -body {
    list [benchmark::median {5.0 1.0 3.0}] [benchmark::median {1.0 3.0 5.0}] [benchmark::median {4.0 1.0}]
} -result {3.0 3.0 2.5}

tcltest::test benchmark-1.4 {a missing or garbled predictions file fails} -body {
    set garbled [file join $scratch garbled.tcl]
    set out [open $garbled w]
    puts $out "points \{"
    close $out
    list [catch {benchmark::points [file join $scratch none.tcl]}] [catch {benchmark::points $garbled}]
} -result {1 1}

tcltest::test benchmark-1.5 {a failed command fails} -body {
    benchmark::run "exit 3" [file join $scratch failed.log]
} -returnCodes error -match glob -result {benchmark: 'exit 3' failed*}

# a child that spends about 0.3 s of CPU and prints its own user and system time from /proc, in clock ticks of 1/100 s
tcltest::test benchmark-2.1 {the CPU seconds of a run agree with the child's own count in /proc within 0.05 s} -body {
    set script [file join $scratch busy.tcl]
    set out [open $script w]
    puts $out {set start [clock milliseconds]
while {[clock milliseconds] - $start < 300} {}
set in [open /proc/self/stat]
set fields [split [lindex [split [read $in] )] 1]]
close $in
puts [expr {([lindex $fields 12] + [lindex $fields 13]) / 100.0}]}
    close $out
    set log [file join $scratch busy.log]
    set measured [benchmark::run "tclsh [list $script]" $log]
    set in [open $log]
    set own [string trim [read $in]]
    close $in
    expr {abs($measured - $own) < 0.05 ? "agree" : "measured $measured s, the child counts $own s"}
} -result agree

tcltest::cleanupTests
