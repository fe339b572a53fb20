# make bench-engine: the sizing engine on the amplifier against one loop bench simulation of its schematic at tt,
# 27 C, 3.0 V. Each runs three times, in turn, as a child process whose CPU seconds (user and system) bash counts;
# the medians give the engine's seconds per point, the simulation's seconds per point and their ratio. Outside CI.
set engine [file dirname [file normalize [info script]]]
set root [file dirname $engine]
source [file join $engine spice.tcl]

namespace eval benchmark {}

# the children's CPU seconds from the second line of bash's times, "0m4.120s 0m0.210s"
proc benchmark::seconds {text} {
    set lines [split [string trim $text] \n]
    if {[llength $lines] != 2 || ![regexp {^(\d+)m([0-9.]+)s (\d+)m([0-9.]+)s$} [lindex $lines 1] -> um us sm ss]} {
        error "benchmark: garbled times output '$text'"
    }
    return [expr {60 * $um + $us + 60 * $sm + $ss}]
}

# CPU seconds of one command run from the root with its output in log; a failed command fails
proc benchmark::run {command log} {
    global root
    set script "cd [list $root] && ( $command ) > [list $log] 2>&1 || exit 1; times"
    if {[catch {exec bash -c $script} text]} {
        error "benchmark: '$command' failed, see $log"
    }
    return [seconds $text]
}

proc benchmark::median {values} {
    if {![llength $values]} {
        error "benchmark: no values"
    }
    set sorted [lsort -real $values]
    set n [llength $sorted]
    if {$n % 2} {
        return [lindex $sorted [expr {$n / 2}]]
    }
    return [expr {([lindex $sorted [expr {$n / 2 - 1}]] + [lindex $sorted [expr {$n / 2}]]) / 2.0}]
}

# points of a predicted file
proc benchmark::points {path} {
    if {![file readable $path]} {
        error "benchmark: no predictions at $path"
    }
    set in [open $path]
    set text [read $in]
    close $in
    if {[catch {dict size [dict get $text points]} count] || $count < 1} {
        error "benchmark: garbled predictions $path"
    }
    return $count
}

proc benchmark::main {} {
    global root
    set folder [file join $root build bench-engine]
    file delete -force $folder
    file mkdir $folder
    set netlist [file join $root build netlist adc_driver.spice]
    if {![file readable $netlist]} {
        error "benchmark: no schematic netlist at $netlist (make schematics writes it)"
    }
    set header [file join $folder header.spice]
    set out [open $header w]
    puts $out ".lib [spice::library] tt\n.temp 27\n.param vdd=3.0"
    close $out

    set engine_runs {}
    set simulation_runs {}
    for {set round 1} {$round <= 3} {incr round} {
        lappend engine_runs [run "tclsh engine/rimfire.tcl size adc_driver --out [list [file join $folder engine]]" \
            [file join $folder engine.log]]
        set log [file join $folder loop.log]
        lappend simulation_runs [run "SIGNOFF_NETLIST=[list $netlist] SIGNOFF_HEADER=[list $header] \
            SIGNOFF_DIR=[list [file join $folder loop]] SIGNOFF_CORNER=tt SIGNOFF_TEMP=27 SIGNOFF_VDD=3.0 tclsh benches/loop.tcl" $log]
        set in [open $log]
        set printed [read $in]
        close $in
        if {![regexp -line {^pm_deg = } $printed]} {
            error "benchmark: the loop bench printed no pm_deg, see $log"
        }
        puts [format "round %d: engine %.2f s, loop simulation %.2f s" $round [lindex $engine_runs end] \
            [lindex $simulation_runs end]]
    }
    set points [points [file join $folder engine design adc_driver.predicted.tcl]]
    set engine [median $engine_runs]
    set simulation [median $simulation_runs]
    set per_point [expr {$engine / $points}]
    puts [format "engine: %.2f s for %d points, %.3f s a point (median of three)" $engine $points $per_point]
    puts [format "loop simulation at tt, 27 C, 3.0 V: %.2f s a point (median of three)" $simulation]
    puts [format "ratio: the engine is %.1f times faster per point" [expr {$simulation / $per_point}]]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch benchmark::main message]} {
        puts stderr $message
        exit 1
    }
}
