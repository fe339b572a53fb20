foreach library {compare live} {
    source [file join [file dirname [file dirname [file normalize [info script]]]] engine $library.tcl]
}

namespace eval live {
    variable predicted [file join [file dirname [file dirname [file normalize [info script]]]] build design \
        adc_driver.predicted.tcl]
}

# the post script of a deck that prints figures: they are printed only where the run's active point is live
proc live::main {{figures 1}} {
    global env
    variable predicted
    if {![info exists env(SIGNOFF_DIR)]} {
        puts stderr "live: SIGNOFF_DIR is not set"
        exit 2
    }
    if {[catch {gate $env(SIGNOFF_DIR) [array get env] $predicted $figures} lines]} {
        puts stderr $lines
        exit 1
    }
    return $lines
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    puts [join [live::main] \n]
}
