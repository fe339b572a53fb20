package require tcltest
tcltest::configure {*}$argv

set root [file normalize [file join [file dirname [info script]] ..]]
set scratch [file join $root build tests settle]
source [file join $root benches settle.tcl]
file delete -force $scratch
file mkdir $scratch

# times from start to end in s, spaced 0.05 to 0.5 ns apart in an irregular order
proc grid {start end} {
    set times {}
    set time $start
    set k 0
    while {$time < $end} {
        lappend times $time
        set fraction [expr {fmod($k * 0.6180339887, 1.0)}]
        set time [expr {$time + (0.05 + 0.45 * $fraction) * 1e-9}]
        incr k
    }
    lappend times $end
    return $times
}

# rows of a bench whose vcap follows each step with a time constant and whose vout ramps at a slew per side;
# taus in ns and slews in V/us by step name, extra a command that adds to vcap at a time.
# The step times are rows of their own, as the breakpoints of the source are in a simulation; without them the
# final value of a step would be interpolated across the jump of the next one.
proc synthetic {bench taus slews {extra ""} {end ""}} {
    set steps [dict get $bench steps]
    if {$end eq ""} {
        set end [expr {[dict get $bench record_us] * 1e-6}]
    }
    set rows {}
    set current -1
    set level [lindex $steps 0 2]
    set times [grid 0.0 $end]
    foreach step $steps {
        if {[lindex $step 1] * 1e-6 < $end} {
            lappend times [expr {[lindex $step 1] * 1e-6}]
        }
    }
    foreach time [lsort -real -unique $times] {
        while {$current + 1 < [llength $steps] && $time >= [lindex $steps $current+1 1] * 1e-6} {
            incr current
        }
        if {$current < 0} {
            set vcap $level
            set vout $level
        } else {
            lassign [lindex $steps $current] name start from to
            set elapsed [expr {$time - $start * 1e-6}]
            set tau [expr {[dict get $taus $name] * 1e-9}]
            set vcap [expr {$to - ($to - $from) * exp(-$elapsed / $tau)}]
            set moved [expr {min(abs($to - $from), 2 * [dict get $slews $name] * 1e6 * $elapsed)}]
            set vout [expr {$from + ($to > $from ? $moved : -$moved)}]
        }
        if {$extra ne ""} {
            set vcap [expr {$vcap + [{*}$extra $time]}]
        }
        lappend rows [list $time [expr {-$vout / 2}] $vout $vcap]
    }
    return $rows
}

proc write_record {path rows {header " time            vin             vout            vcap           "}} {
    set out [open $path w]
    puts $out $header
    foreach row $rows {
        puts $out " [join [lmap value $row {format %.8e $value}] {  }] "
    }
    close $out
}

proc near {measured expected {tolerance 0.01}} {
    return [expr {abs($measured / $expected - 1) <= $tolerance ? "within" : "measured $measured, expected $expected"}]
}

# a flat-topped bump of height on vcap from start to stop in ns after the step at 0.5 us, with 5 ns edges
proc plateau {height start stop time} {
    set t [expr {$time * 1e9 - 500.0}]
    if {$t <= $start - 5 || $t >= $stop + 5} {
        return 0.0
    }
    return [expr {$height * min(1.0, ($t - $start + 5) / 5.0, ($stop + 5 - $t) / 5.0)}]
}

proc gaussian {height centre width time} {
    set x [expr {($time * 1e9 - 500.0 - $centre) / $width}]
    return [expr {$height * exp(-$x * $x)}]
}

set single {edge_ns 1 final_us 1 record_us 2 steps {{rising 0.5 0.0 1.0}}}
set ln1000 [expr {log(1000.0)}]

tcltest::test settle-1.1 {a first-order step on an irregular grid settles in tau ln 1000 within 1 %} -body {
    set rows [synthetic $single {rising 10} {rising 300}]
    near [settle::settling $rows {rising 0.5 0.0 1.0} 0.001 1] [expr {10 * $ln1000}]
} -result within

tcltest::test settle-1.2 {a falling first-order step settles as the rising one does} -body {
    set bench {edge_ns 1 final_us 1 record_us 2 steps {{falling 0.5 0.5 -0.5}}}
    set rows [synthetic $bench {falling 10} {falling 300}]
    near [settle::settling $rows {falling 0.5 0.5 -0.5} 0.001 1] [expr {10 * $ln1000}]
} -result within

tcltest::test settle-1.3 {interpolation between rows, and nothing outside the record} -body {
    set rows {{0.0 0 0.0 0.0} {1e-9 0 1.0 3.0} {3e-9 0 2.0 4.0}}
    list [settle::at $rows vout 0.5e-9] [settle::at $rows vcap 2e-9] [settle::at $rows vcap 3e-9] \
        [settle::at $rows vcap 4e-9] [settle::at $rows vcap -1e-9]
} -result {0.5 3.5 4.0 {} {}}

tcltest::test settle-2.1 {a bump that leaves the band late in the window is measured at its last exit} -body {
    set rows [synthetic $single {rising 10} {rising 300} {gaussian 0.003 300.0 10.0}]
    set measured [settle::settling $rows {rising 0.5 0.0 1.0} 0.001 1]
    near $measured [expr {300.0 + 10.0 * sqrt(log(3.0))}]
} -result within

tcltest::test settle-2.2 {a bump below the final value counts as one above it does} -body {
    set rows [synthetic $single {rising 10} {rising 300} {gaussian -0.003 300.0 10.0}]
    near [settle::settling $rows {rising 0.5 0.0 1.0} 0.001 1] [expr {300.0 + 10.0 * sqrt(log(3.0))}]
} -result within

tcltest::test settle-3.1 {band just past: an excursion of the band and 1 uV counts, one of the band less 1 uV does not} -body {
    lmap height {0.001001 -0.001001 0.000999 -0.000999} {
        set rows [synthetic $single {rising 10} {rising 300} [list plateau $height 800.0 820.0]]
        set measured [settle::settling $rows {rising 0.5 0.0 1.0} 0.001 1]
        if {$measured > 800.0} {
            list late [near $measured [expr {825.0 - 5.0 * 0.001 / abs($height)}] 0.001]
        } else {
            list early [near $measured [expr {10 * $ln1000}]]
        }
    }
} -result {{late within} {late within} {early within} {early within}}

# the step layout of the specification, with distinct time constants so that the order shows
set layout {edge_ns 1 final_us 1 record_us 4 steps {{centred 0.5 -0.5 0.5} {setup 1.5 0.5 0.0} {rising 2.0 0.0 1.0} {falling 3.0 1.0 0.0}}}
set taus {centred 8 setup 10 rising 10 falling 12}

proc parsed {lines} {
    set names {}
    set values {}
    foreach line $lines {
        if {![regexp {^(\w+) = (-?[0-9]+\.[0-9]{3})$} $line -> name value]} {
            return "garbled line: $line"
        }
        lappend names $name
        lappend values $value
    }
    return [list $names $values]
}

tcltest::test settle-3.2 {unequal slews in both orders: the least per side is printed, settle_ns in the spec's order} -body {
    set result {}
    foreach slews {{centred 400 setup 400 rising 250 falling 300} {centred 400 setup 400 rising 300 falling 250}} {
        set rows [synthetic $layout $taus $slews]
        lassign [parsed [settle::lines [settle::figures $rows $layout 0.001]]] names values
        lappend result $names [lmap value $values expected [list [expr {8 * $ln1000}] [expr {10 * $ln1000}] \
            [expr {12 * $ln1000}] 250.0] {near $value $expected}]
    }
    set result
} -result [lrepeat 2 {settle_ns settle_ns settle_ns slew_v_us} {within within within within}]

tcltest::test settle-3.3 {the slew is taken between 20 % and 80 % of the step, differential and per side} -body {
    set rows [synthetic $single {rising 10} {rising 300}]
    set slew [settle::slew $rows {rising 0.5 0.0 1.0} 1]
    list [near [dict get $slew differential] 600.0] [near [dict get $slew side] 300.0] \
        [near [expr {[dict get $slew t20] - 0.5e-6}] [expr {0.2 / 600e6}]]
} -result {within within within}

# the post script as signoff runs it, at a point of tt, 27 C, 3.3 V that is live unless iq is given
proc post_run {run {iq ""} {errors run.err}} {
    global root env scratch
    set predicted [compare::prediction [file join $root build design adc_driver.predicted.tcl]]
    if {$iq eq ""} {
        set iq [live::expected $predicted tt 27 3.3]
    }
    set out [open [file join $run live.txt] w]
    puts $out "iq_ua = $iq"
    close $out
    array set env [list SIGNOFF_DIR $run SIGNOFF_CORNER tt SIGNOFF_TEMP 27 SIGNOFF_VDD 3.3]
    set status [catch {exec tclsh [file join $root benches settle.tcl] 2> [file join $scratch $errors]} output]
    unset env(SIGNOFF_DIR) env(SIGNOFF_CORNER) env(SIGNOFF_TEMP) env(SIGNOFF_VDD)
    return [list $status $output]
}

tcltest::test settle-3.4 {the script reads the specification and the run folder and prints four figures} -body {
    set spec [settle::specification $settle::specification]
    set bench [dict get $spec settle]
    set names [lmap step [dict get $bench steps] {lindex $step 0}]
    set rows [synthetic $bench [dict create {*}[concat {*}[lmap name $names {list $name 10}]]] \
        [dict create {*}[concat {*}[lmap name $names {list $name 300}]]]]
    set run [file join $scratch run]
    file mkdir $run
    write_record [file join $run settle.txt] $rows
    lassign [post_run $run] status output
    lassign [parsed [split $output \n]] printed values
    set measured [llength [settle::check $bench]]
    list $status [expr {$printed eq [concat [lrepeat $measured settle_ns] slew_v_us]}] \
        [near [lindex $values end] 300.0] [file size [file join $scratch run.err]]
} -result {0 1 within 0}

tcltest::test settle-4.1 {a record that ends before the final value fails} -body {
    set rows [synthetic $single {rising 10} {rising 300} "" 1.4e-6]
    settle::settling $rows {rising 0.5 0.0 1.0} 0.001 1
} -returnCodes error -result {settle: no final value for step rising, the record ends at 1.4000 us}

tcltest::test settle-4.2 {a missing record fails} -body {
    settle::record [file join $scratch none settle.txt]
} -returnCodes error -result "settle: no simulation record at [file join $scratch none settle.txt]"

tcltest::test settle-4.3 {a garbled line fails with its line number} -body {
    set path [file join $scratch garbled.txt]
    set out [open $path w]
    puts $out " time vin vout vcap \n 0.0e+00 0 0 0 \n 1.0e-09 0 nan 0 \n 2.0e-09 0 0 0 "
    close $out
    settle::record $path
} -returnCodes error -match glob -result {settle: garbled record */garbled.txt, line 3: *}

tcltest::test settle-4.4 {a header without vcap fails} -body {
    set path [file join $scratch no_vcap.txt]
    set out [open $path w]
    puts $out " time vin vout \n 0.0e+00 0 0 \n 1.0e-09 0 0 "
    close $out
    settle::record $path
} -returnCodes error -match glob -result {settle: garbled record */no_vcap.txt, line 1 is not the header time vin vout vcap}

tcltest::test settle-4.5 {time that does not rise and a single row fail} -body {
    set result {}
    foreach {name text} {
        still " time vin vout vcap \n 0.0e+00 0 0 0 \n 1.0e-09 0 0 0 \n 1.0e-09 0 0 0 "
        single " time vin vout vcap \n 0.0e+00 0 0 0 "
    } {
        set path [file join $scratch $name.txt]
        set out [open $path w]
        puts $out $text
        close $out
        catch {settle::record $path} message
        lappend result [string map [list $path RECORD] $message]
    }
    set result
} -result {{settle: time does not rise at line 4 of RECORD} {settle: record RECORD has 1 rows, two at least are needed}}

tcltest::test settle-4.6 {a record as written passes, read back to the rows} -body {
    set rows [synthetic $single {rising 10} {rising 300}]
    set path [file join $scratch written.txt]
    write_record $path $rows
    set back [settle::record $path]
    list [expr {[llength $back] == [llength $rows]}] [expr {[lindex $back end 0] == 2e-6}] \
        [near [settle::settling $back {rising 0.5 0.0 1.0} 0.001 1] [expr {10 * $ln1000}]]
} -result {1 1 within}

tcltest::test settle-4.7 {a missing or garbled specification fails} -body {
    set result {}
    set texts {
        "adc_driver \{step_vppd 1.0"
        "adc_driver {step_vppd 1.0 settle {edge_ns 1 final_us 1 record_us 4 steps {{rising 2.0 0.0 1.0}}}}"
        "adc_driver {step_vppd 1.0 settle_band 1m settle {}}"
        "adc_driver {step_vppd 1.0 settle_band 0.001}"
        "adc_driver {step_vppd 1.0 settle_band 0.001 settle {edge_ns 1 record_us 4 steps {{rising 2.0 0.0 1.0}}}}"
        "adc_driver {step_vppd 1.0 settle_band 0.001 settle {edge_ns 1 final_us 1 record_us 4 steps {{rising 2.0 0.0}}}}"
        "adc_driver {step_vppd 1.0 settle_band 0.001 settle {edge_ns 1 final_us 1 record_us 4 steps {{rising 2.0 0.0 1.0} {falling 2.5 1.0 0.0}}}}"
        "adc_driver {step_vppd 1.0 settle_band 0.001 settle {edge_ns 1 final_us 1 record_us 2.5 steps {{rising 2.0 0.0 1.0}}}}"
        "adc_driver {step_vppd 1.0 settle_band 0.001 settle {edge_ns 1 final_us 1 record_us 4 steps {{setup 2.0 0.0 1.0}}}}"
    }
    foreach text $texts {
        set path [file join $scratch garbled_spec.tcl]
        set out [open $path w]
        puts $out $text
        close $out
        catch {settle::specification $path} message
        lappend result [string map [list $path SPEC] $message]
    }
    catch {settle::specification [file join $scratch none.tcl]} message
    lappend result [string map [list $scratch SCRATCH] $message]
} -result {{settle: garbled specification SPEC, no adc_driver dict} {settle: garbled specification SPEC, adc_driver settle_band is not a positive number} {settle: garbled specification SPEC, adc_driver settle_band is not a positive number} {settle: garbled specification SPEC, no adc_driver settle dict} {settle: garbled specification SPEC, adc_driver settle: final_us is not a positive number} {settle: garbled specification SPEC, adc_driver settle: step {rising 2.0 0.0} is not {name time_us from to}} {settle: garbled specification SPEC, adc_driver settle: step falling starts inside the window of step rising} {settle: garbled specification SPEC, adc_driver settle: the window of step rising ends after the record} {settle: garbled specification SPEC, adc_driver settle: no step to measure} {settle: no specification at SCRATCH/none.tcl}}

tcltest::test settle-4.8 {the specification gives the band of 1 mV and the measured steps in order} -body {
    set spec [settle::specification $settle::specification]
    list [expr {abs([dict get $spec band] - 0.001) < 1e-12}] \
        [lmap step [settle::check [dict get $spec settle]] {lindex $step 0}]
} -result {1 {centred rising falling}}

tcltest::test settle-4.9 {a step that does not move fails} -body {
    set rows [lmap time [grid 0.0 2e-6] {list $time 0.0 0.0 0.0}]
    settle::settling $rows {rising 0.5 0.0 1.0} 0.001 1
} -returnCodes error -result {settle: step rising does not move}

tcltest::test settle-4.10 {an output that never reaches 80 % of its step fails} -body {
    set rows [synthetic $single {rising 10} {rising 300}]
    set rows [lmap row $rows {lset row 2 [expr {min([lindex $row 2], 0.7)}]}]
    settle::slew $rows {rising 0.5 0.0 1.0} 1
} -returnCodes error -result {settle: vout of step rising does not reach 0.800 V in its window}

tcltest::test settle-4.11 {the script fails with a message on stderr when the live run folder has no record} -body {
    set run [file join $scratch empty_run]
    file mkdir $run
    lassign [post_run $run "" empty.err] status output
    set in [open [file join $scratch empty.err]]
    set message [string trim [read $in]]
    close $in
    list $status $output [string map [list $run RUN] $message]
} -result {1 {child process exited abnormally} {settle: no simulation record at RUN/settle.txt}}

tcltest::test settle-4.12 {the script on a dead run names the point on stderr and prints no figure} -body {
    set run [file join $scratch dead_run]
    file mkdir $run
    lassign [post_run $run 1.0 dead.err] status output
    set in [open [file join $scratch dead.err]]
    set message [string trim [read $in]]
    close $in
    list $status $output [string match "live: the amplifier is dead at tt, 27 C, 3.3 V: *" $message]
} -result {1 {child process exited abnormally} 1}

# an RC of 1 kohm and 10 pF driven by ramps of 1 ns: after the ramp the error from a step of a is
# a tau / T (exp(T / tau) - 1) exp(-t / tau), so it falls into the band b at tau ln(a tau (exp(T / tau) - 1) / (T b))
set rc_bench {edge_ns 1 final_us 0.5 record_us 1.3 steps {{rising 0.1 0.0 1.0} {setup 0.6 1.0 0.5} {falling 0.8 0.5 -0.5}}}

proc rc_deck {bench} {
    set edge [expr {[dict get $bench edge_ns] * 1e-3}]
    set points {0 0}
    foreach step [dict get $bench steps] {
        lassign $step name time from to
        lappend points ${time}u $from [expr {$time + $edge}]u $to
    }
    return [join [list "rc settling cross-check" \
        "vsrc src 0 pwl([join $points])" "r1 src cap 1k" "c1 cap 0 10p" ".options reltol=1e-6" \
        ".control" "tran 0.1n [dict get $bench record_us]u 0 0.1n" \
        "let vin = -0.5 * v(src)" "let vout = v(src)" "let vcap = v(cap)" \
        "set wr_singlescale" "set wr_vecnames" "wrdata settle.txt vin vout vcap" ".endc" ".end"] \n]\n
}

tcltest::test settle-5.1 {an RC simulated by ngspice settles and slews as the closed form says, within 1 %} -body {
    set folder [file join $scratch rc]
    file mkdir $folder
    set out [open [file join $folder rc.spice] w]
    puts -nonewline $out [rc_deck $rc_bench]
    close $out
    set out [open [file join $folder .spiceinit] w]
    puts $out "set ngbehavior=hsa\nset num_threads=1"
    close $out
    exec sh -c "cd [list $folder] && ngspice -b rc.spice > rc.log 2>&1"
    set in [open [file join $folder rc.log]]
    set log [read $in]
    close $in
    if {[regexp -line {^(Error|.*fatal).*$} $log line]} {
        error "ngspice reported: $line"
    }
    set rows [settle::record [file join $folder settle.txt]]
    set figures [settle::figures $rows $rc_bench 0.001]
    set tau 10.0
    set edge 1.0
    set expected [expr {$tau * log($tau * (exp($edge / $tau) - 1) / ($edge * 0.001))}]
    concat [lmap value [dict get $figures settle_ns] {near $value $expected}] \
        [near [dict get $figures slew_v_us] 500.0]
} -result {within within within}

tcltest::cleanupTests
