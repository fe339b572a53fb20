namespace eval montecarlo {
    variable number {^[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?$}
}

# one figure (vos_mv or cm_err_mv) of every sample run under folder, as {sample value}; the folders are
# CORNER_sample_N, one value each in the post log, which prints the figures of a live run
proc montecarlo::samples {folder count {name vos_mv}} {
    variable number
    if {![file isdirectory $folder]} {
        error "montecarlo: no runs folder at $folder"
    }
    set found {}
    foreach run [glob -nocomplain -type d -directory $folder *] {
        if {![regexp {_sample_([0-9]+)$} [file tail $run] -> sample]} {
            error "montecarlo: [file tail $run] in $folder is not a sample run"
        }
        set log [file join $run post.log]
        if {![file readable $log]} {
            error "montecarlo: sample $sample has no post log"
        }
        set in [open $log]
        set text [read $in]
        close $in
        set values [regexp -all -inline -line "^$name\\s*=\\s*(\\S+)\\s*\$" $text]
        if {[llength $values] != 2} {
            error "montecarlo: [expr {[llength $values] / 2}] $name lines in sample $sample, one expected"
        }
        set value [lindex $values 1]
        if {![regexp $number $value]} {
            error "montecarlo: garbled $name '$value' in sample $sample"
        }
        lappend found [list [scan $sample %d] $value]
    }
    if {[llength $found] != $count} {
        error "montecarlo: [llength $found] samples in $folder, $count expected"
    }
    set found [lsort -integer -index 0 $found]
    for {set index 0} {$index < $count} {incr index} {
        if {[lindex $found $index 0] != $index + 1} {
            error "montecarlo: the samples in $folder are not numbered 1 to $count"
        }
    }
    return $found
}

# mean, sigma (n - 1) and the sample of the greatest magnitude, the first of equals
proc montecarlo::statistics {samples} {
    set count [llength $samples]
    if {$count < 2} {
        error "montecarlo: $count samples, at least two are needed"
    }
    set sum 0.0
    foreach entry $samples {
        set sum [expr {$sum + [lindex $entry 1]}]
    }
    set mean [expr {$sum / $count}]
    set squares 0.0
    set worst [lindex $samples 0]
    foreach entry $samples {
        set value [lindex $entry 1]
        set squares [expr {$squares + ($value - $mean) ** 2}]
        if {abs($value) > abs([lindex $worst 1])} {
            set worst $entry
        }
    }
    return [dict create count $count mean $mean sigma [expr {sqrt($squares / ($count - 1))}] worst $worst]
}

proc montecarlo::main {arguments} {
    if {[llength $arguments] != 2 || ![string is digit -strict [lindex $arguments 1]]} {
        error "usage: tclsh benches/montecarlo.tcl RUNS_FOLDER SAMPLES"
    }
    lassign $arguments folder count
    foreach name {vos_mv cm_err_mv} title {offset "output common-mode error"} {
        set result [statistics [samples $folder $count $name]]
        lassign [dict get $result worst] sample value
        puts [format "%s over %d samples (seeds 1 to %d): mean %.4f mV, sigma %.4f mV, worst %.4f mV (sample %d)" \
            $title $count $count [dict get $result mean] [dict get $result sigma] $value $sample]
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {montecarlo::main $argv} message]} {
        puts stderr $message
        exit 1
    }
}
