source [file join [file dirname [file dirname [file normalize [info script]]]] engine spice.tcl]
source [file join [file dirname [file normalize [info script]]] live.tcl]

namespace eval settle {
    variable specification [file join [file dirname [file dirname [file normalize [info script]]]] spec adc_driver.tcl]
    variable columns {time 0 vin 1 vout 2 vcap 3}
}

proc settle::number {value} {
    return [expr {[string is double -strict $value] && $value == $value && abs($value) < Inf}]
}

# the band in V and the settle dict of the adc_driver specification, checked
proc settle::specification {path} {
    set spec [spice::specification $path settle]
    foreach key {step_vppd settle_band} {
        if {[catch {dict get $spec $key} value] || ![number $value] || $value <= 0} {
            error "settle: garbled specification $path, adc_driver $key is not a positive number"
        }
    }
    if {[catch {dict get $spec settle} bench] || [catch {dict size $bench}]} {
        error "settle: garbled specification $path, no adc_driver settle dict"
    }
    if {[catch {check $bench} message]} {
        error "settle: garbled specification $path, adc_driver settle: $message"
    }
    return [dict create band [expr {[dict get $spec settle_band] * [dict get $spec step_vppd]}] settle $bench]
}

# the steps that are measured, after checking the whole settle dict
proc settle::check {bench} {
    foreach key {edge_ns final_us record_us} {
        if {[catch {dict get $bench $key} value] || ![number $value] || $value <= 0} {
            error "$key is not a positive number"
        }
    }
    if {[catch {dict get $bench steps} steps] || ![llength $steps]} {
        error "no steps"
    }
    set final [dict get $bench final_us]
    set previous ""
    set measured {}
    foreach step $steps {
        if {[llength $step] != 4} {
            error "step {$step} is not {name time_us from to}"
        }
        lassign $step name time from to
        foreach value [list $time $from $to] {
            if {![number $value]} {
                error "step $name has $value for a number"
            }
        }
        if {$from == $to} {
            error "step $name goes nowhere, from $from to $to V"
        }
        if {$time < 0} {
            error "step $name starts before 0 us"
        }
        if {$previous ne ""} {
            lassign $previous before start
            if {$time <= $start} {
                error "step $name does not follow step $before in time"
            }
            if {$before ne "setup" && $time < $start + $final} {
                error "step $name starts inside the window of step $before"
            }
        }
        if {$name ne "setup"} {
            if {$time + $final > [dict get $bench record_us]} {
                error "the window of step $name ends after the record"
            }
            lappend measured $step
        }
        set previous $step
    }
    if {![llength $measured]} {
        error "no step to measure"
    }
    return $measured
}

# the wrdata file of the bench as rows of {time vin vout vcap}
proc settle::record {path} {
    if {![file readable $path]} {
        error "settle: no simulation record at $path"
    }
    set in [open $path]
    set lines [split [string trimright [read $in]] \n]
    close $in
    if {[regexp -all -inline {\S+} [lindex $lines 0]] ne {time vin vout vcap}} {
        error "settle: garbled record $path, line 1 is not the header time vin vout vcap"
    }
    set rows {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 4} {
            error "settle: garbled record $path, line $number: $line"
        }
        foreach field $fields {
            if {![number $field]} {
                error "settle: garbled record $path, line $number: $line"
            }
        }
        if {[llength $rows] && [lindex $fields 0] <= [lindex $rows end 0]} {
            error "settle: time does not rise at line $number of $path"
        }
        lappend rows $fields
    }
    if {[llength $rows] < 2} {
        error "settle: record $path has [llength $rows] rows, two at least are needed"
    }
    return $rows
}

# the index of the last row at or before time, -1 before the first
proc settle::before {rows time} {
    set low -1
    set high [llength $rows]
    while {$high - $low > 1} {
        set middle [expr {($low + $high) / 2}]
        if {[lindex $rows $middle 0] <= $time} {
            set low $middle
        } else {
            set high $middle
        }
    }
    return $low
}

# a column at a time, linear between rows; empty outside the record
# Window ends are sums of microsecond figures and can miss the record's last time by a rounding, so a time within
# a millionth of a picosecond of either end is taken as that end.
proc settle::at {rows column time} {
    variable columns
    set index [dict get $columns $column]
    set first [lindex $rows 0 0]
    set last [lindex $rows end 0]
    if {$time < $first - 1e-18 || $time > $last + 1e-18} {
        return ""
    }
    set time [expr {min(max($time, $first), $last)}]
    set i [before $rows $time]
    if {$i >= [llength $rows] - 1} {
        return [lindex $rows end $index]
    }
    lassign [lindex $rows $i] ta
    lassign [lindex $rows $i+1] tb
    set va [lindex $rows $i $index]
    set vb [lindex $rows $i+1 $index]
    return [expr {$va + ($vb - $va) * ($time - $ta) / ($tb - $ta)}]
}

# the time and value of a column at the ends of a window and at every row inside it
proc settle::window {rows column start end} {
    variable columns
    set index [dict get $columns $column]
    set points [list [list $start [at $rows $column $start]]]
    for {set i [expr {[before $rows $start] + 1}]} {$i < [llength $rows]} {incr i} {
        set time [lindex $rows $i 0]
        if {$time >= $end} {
            break
        }
        if {$time > $start} {
            lappend points [list $time [lindex $rows $i $index]]
        }
    }
    lappend points [list $end [at $rows $column $end]]
    return $points
}

# the window of a step and its final value from vcap
proc settle::final {rows step final_us} {
    lassign $step name time
    set start [expr {$time * 1e-6}]
    set end [expr {($time + $final_us) * 1e-6}]
    set final [at $rows vcap $end]
    if {$final eq ""} {
        error "settle: no final value for step $name, the record ends at [format %.4f [expr {[lindex $rows end 0] * 1e6}]] us"
    }
    if {[at $rows vcap $start] eq ""} {
        error "settle: step $name starts before the record"
    }
    return [list $start $end $final]
}

# ns from the step until vcap stays inside the band around its final value
proc settle::settling {rows step band final_us} {
    set name [lindex $step 0]
    lassign [final $rows $step $final_us] start end final
    set points [window $rows vcap $start $end]

    # last point outside the band
    set last -1
    for {set i [expr {[llength $points] - 1}]} {$i >= 0} {incr i -1} {
        if {abs([lindex $points $i 1] - $final) > $band} {
            set last $i
            break
        }
    }
    if {$last < 0} {
        error "settle: step $name does not move"
    }
    if {$last == [llength $points] - 1} {
        error "settle: step $name is outside the band at the end of its window"
    }

    # its exit crossing
    lassign [lindex $points $last] ta va
    lassign [lindex $points $last+1] tb vb
    set ea [expr {$va - $final}]
    set eb [expr {$vb - $final}]
    set edge [expr {$ea > 0 ? $band : -$band}]
    set exit [expr {$ta + ($tb - $ta) * ($ea - $edge) / ($ea - $eb)}]
    return [expr {($exit - $start) * 1e9}]
}

# the first time in the window that vout reaches a level, coming from the side of the step's start
proc settle::reaching {points step level} {
    lassign $step name time from to
    set sense [expr {$to > $from ? 1.0 : -1.0}]
    lassign [lindex $points 0] ta va
    if {($va - $level) * $sense >= 0} {
        error "settle: vout of step $name is already past [format %.3f $level] V at its start"
    }
    foreach point [lrange $points 1 end] {
        lassign $point tb vb
        if {($vb - $level) * $sense >= 0} {
            return [expr {$ta + ($tb - $ta) * ($level - $va) / ($vb - $va)}]
        }
        lassign $point ta va
    }
    error "settle: vout of step $name does not reach [format %.3f $level] V in its window"
}

# the slew of vout between 20 % and 80 % of the step, differential and per side, in V/us
proc settle::slew {rows step final_us} {
    lassign $step name time from to
    lassign [final $rows $step $final_us] start end
    set points [window $rows vout $start $end]
    set low [reaching $points $step [expr {$from + 0.2 * ($to - $from)}]]
    set high [reaching $points $step [expr {$from + 0.8 * ($to - $from)}]]
    if {$high <= $low} {
        error "settle: vout of step $name reaches 80 % no later than 20 %"
    }
    set differential [expr {0.6 * abs($to - $from) / ($high - $low) * 1e-6}]
    return [dict create t20 $low t80 $high differential $differential side [expr {$differential / 2}]]
}

# settle_ns of every measured step in order, and the least slew per side
proc settle::figures {rows bench band} {
    set settling {}
    set slews {}
    if {[catch {check $bench} steps]} {
        error "settle: garbled settle dict, $steps"
    }
    foreach step $steps {
        lappend settling [settling $rows $step $band [dict get $bench final_us]]
        lappend slews [dict get [slew $rows $step [dict get $bench final_us]] side]
    }
    return [dict create settle_ns $settling slew_v_us [tcl::mathfunc::min {*}$slews]]
}

proc settle::lines {figures} {
    set lines {}
    foreach value [dict get $figures settle_ns] {
        lappend lines [format "settle_ns = %.3f" $value]
    }
    lappend lines [format "slew_v_us = %.3f" [dict get $figures slew_v_us]]
    return $lines
}

proc settle::main {} {
    global env
    variable specification
    if {![info exists env(SIGNOFF_DIR)]} {
        puts stderr "settle: SIGNOFF_DIR is not set"
        exit 2
    }
    live::main 0
    if {[catch {
        set spec [specification $specification]
        set rows [record [file join $env(SIGNOFF_DIR) settle.txt]]
        set lines [lines [figures $rows [dict get $spec settle] [dict get $spec band]]]
    } message]} {
        puts stderr $message
        exit 1
    }
    puts [join $lines \n]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    settle::main
}
