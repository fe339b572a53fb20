foreach library {spice limits} {
    source [file join [file dirname [file dirname [file normalize [info script]]]] engine $library.tcl]
}

namespace eval sampling {
    variable script [file normalize [info script]]
    variable root [file dirname [file dirname [file normalize [info script]]]]
    variable specification [file join $root spec adc_driver.tcl]
    variable limits [file join $root signoff adc_driver.limits.toml]
    variable prefix sampling_switch
    variable jobs 7
}

# the switch, load_pf and swing of the adc_driver specification
proc sampling::specification {{path ""}} {
    variable specification
    if {$path eq ""} {
        set path $specification
    }
    set spec [spice::specification $path sampling]
    foreach key {sampling_switch load_pf swing} {
        if {[catch {dict exists $spec $key} found] || !$found} {
            error "sampling: specification $path has no adc_driver $key"
        }
    }

    set switch [dict get $spec sampling_switch]
    if {[catch {dict size $switch}]} {
        error "sampling: garbled specification $path, sampling_switch is not a dict"
    }
    foreach key {rail nfet_w pfet_w l fingers tau_ns} {
        if {![dict exists $switch $key]} {
            error "sampling: specification $path has no sampling_switch $key"
        }
        set value [dict get $switch $key]
        if {![string is double -strict $value] || !($value > 0)} {
            error "sampling: specification $path has a sampling_switch $key of '$value', not a positive number"
        }
    }
    set fingers [dict get $switch fingers]
    if {![string is integer -strict $fingers]} {
        error "sampling: specification $path has a sampling_switch fingers of '$fingers', not a whole number"
    }

    set load [dict get $spec load_pf]
    if {![string is double -strict $load] || !($load > 0)} {
        error "sampling: specification $path has a load_pf of '$load', not a positive number"
    }
    set swing [dict get $spec swing]
    if {[catch {llength $swing} count] || $count != 2} {
        error "sampling: specification $path has a swing of '$swing', not a low and a high level"
    }
    lassign $swing low high
    if {![string is double -strict $low] || ![string is double -strict $high] || !($low < $high)} {
        error "sampling: specification $path has a swing of '$swing', not a low and a high level"
    }
    return [dict create switch $switch load_pf $load swing $swing]
}

# output levels over the swing, both ends included
proc sampling::levels {swing {step 0.05}} {
    lassign $swing low high
    set count [expr {int(floor(($high - $low) / $step + 1e-6))}]
    set levels {}
    for {set i 0} {$i <= $count} {incr i} {
        lappend levels [expr {round(($low + $i * $step) * 1e6) / 1e6}]
    }
    if {abs([lindex $levels end] - $high) > 1e-6} {
        lappend levels [expr {double($high)}]
    }
    return $levels
}

proc sampling::deck {switch corner levels} {
    variable prefix
    dict with switch {}
    set lines [list "* sampling switch at [dict get $corner name]" \
        ".lib [spice::library] [dict get $corner process]" \
        ".temp [dict get $corner temp]" \
        ".param level=[lindex $levels 0]" \
        "vrail rail 0 $rail" \
        "vlevel a 0 {level}" \
        "vstep a b 1m" \
        "xn a rail b 0 sky130_fd_pr__nfet_01v8 w=$nfet_w l=$l nf=$fingers" \
        "xp a 0 b rail sky130_fd_pr__pfet_01v8 w=$pfet_w l=$l nf=$fingers" \
        ".control" \
        "foreach value $levels" \
        "alterparam level=\$value" \
        "reset" \
        "op" \
        "let ohms = 1e-3 / abs(i(vstep))" \
        "echo \"$prefix \$value \$&ohms\""]

    # drop the plot and the figure after each level, so a failed op prints an empty figure instead of the last one
    lappend lines "destroy all" "unlet ohms" "end" ".endc" ".end"
    return "[join $lines \n]\n"
}

# the {level ohms} pairs of a run's log, in the order of levels
proc sampling::parse {log levels} {
    variable prefix
    set found [dict create]
    set number 0
    foreach line [split $log \n] {
        incr number
        set text [string trim $line]
        if {[lindex [split $text] 0] ne $prefix} {
            continue
        }
        if {![regexp "^$prefix (\\S+) (\\S+)\$" $text -> level ohms]} {
            error "sampling: garbled line $number of the log: $text"
        }
        if {![string is double -strict $level]} {
            error "sampling: level '$level' on line $number of the log is not a number"
        }
        set index [lsearch -exact [lmap wanted $levels {expr {abs($wanted - $level) < 1e-6}}] 1]
        if {$index < 0} {
            error "sampling: level $level on line $number of the log was not asked for"
        }
        if {[dict exists $found $index]} {
            error "sampling: level $level is in the log twice"
        }
        if {![string is double -strict $ohms] || [catch {expr {$ohms > 0 && $ohms < 1e30}} positive] || !$positive} {
            error "sampling: level $level has a resistance of '$ohms', not a positive number"
        }
        dict set found $index $ohms
    }

    set pairs {}
    set index 0
    foreach level $levels {
        if {![dict exists $found $index]} {
            error "sampling: level $level is missing from the log"
        }
        lappend pairs [list $level [dict get $found $index]]
        incr index
    }
    return $pairs
}

# the process sections of the kit's combined library
proc sampling::processes {} {
    set library [spice::library]
    set in [open $library]
    set text [read $in]
    close $in
    return [lmap {line name} [regexp -all -inline -lineanchor -- {^\.lib\s+(\S+)\s*$} $text] {set name}]
}

# on-resistance of the switch at one corner and every level, from one deck
proc sampling::resistances {switch corner levels folder} {
    if {![llength $levels]} {
        error "sampling: no level to simulate"
    }
    set process [dict get $corner process]
    if {$process ni [processes]} {
        error "sampling: corner [dict get $corner name] asks for process '$process', which [spice::library] lacks"
    }
    set name switch_[dict get $corner name]
    set log [spice::run $folder $name [deck $switch $corner $levels]]
    if {[catch {parse $log $levels} pairs]} {
        error "$pairs, in [file join $folder $name.log]"
    }
    return $pairs
}

# every corner as {corner level ohms}, up to jobs runs side by side, each in a child tclsh
# Each corner has its own folder because spice::run rewrites .spiceinit while a neighbour's ngspice may be reading it.
proc sampling::survey {switch corners levels folder} {
    variable script
    variable jobs
    set names [lmap corner $corners {dict get $corner name}]
    if {![llength $names]} {
        error "sampling: no corner to simulate"
    }
    if {[llength [lsort -unique $names]] != [llength $names]} {
        error "sampling: corner names repeat in '$names'"
    }

    set results {}
    set failures {}
    for {set first 0} {$first < [llength $corners]} {incr first $jobs} {
        set runs {}
        foreach corner [lrange $corners $first [expr {$first + $jobs - 1}]] {
            set child [join [list [list source $script] \
                [list set arguments [list $switch $corner $levels [file join $folder [dict get $corner name]]]] \
                {if {[catch {sampling::resistances {*}$arguments} result]} {puts $result; exit 1}} \
                {puts $result}] \n]
            lappend runs [dict get $corner name] [open |[list [info nameofexecutable] << $child 2>@1] r]
        }

        # read every pipe before giving up, so no child is left behind
        foreach {name pipe} $runs {
            set text [string trim [read $pipe]]
            if {[catch {close $pipe}]} {
                lappend failures "$name: $text"
                continue
            }
            if {[catch {llength $text}]} {
                lappend failures "$name: garbled answer '$text'"
                continue
            }
            foreach pair $text {
                lappend results [list $name {*}$pair]
            }
        }
    }
    if {[llength $failures]} {
        error "sampling: [join $failures "\nsampling: "]"
    }
    return $results
}

# the triple of the greatest resistance, the first of equals
proc sampling::worst {results} {
    if {![llength $results]} {
        error "sampling: no result to compare"
    }
    set found {}
    foreach triple $results {
        if {[llength $triple] != 3} {
            error "sampling: garbled result '$triple'"
        }
        set ohms [lindex $triple 2]
        if {![string is double -strict $ohms]} {
            error "sampling: result '$triple' has no number of ohms"
        }
        if {$found eq "" || $ohms > [lindex $found 2]} {
            set found $triple
        }
    }
    return $found
}

# the worst tau in ns, where it falls, and whether it is strictly under tau_ns
proc sampling::check {switch load_pf results} {
    lassign [worst $results] corner level ohms
    set tau [expr {$ohms * $load_pf * 1e-3}]
    set limit [dict get $switch tau_ns]
    return [dict create tau_ns $tau corner $corner level $level ohms $ohms limit_ns $limit under [expr {$tau < $limit}]]
}

proc sampling::report {verdict} {
    dict with verdict {}
    return [format "sampling switch: worst tau %.3f ns at %s, %.2f V, limit %g ns" $tau_ns $corner $level $limit_ns]
}

proc sampling::main {} {
    variable specification
    variable limits
    variable root
    set spec [specification $specification]
    set switch [dict get $spec switch]
    set load [dict get $spec load_pf]
    set corners [limits::corners $limits]
    set levels [levels [dict get $spec swing]]
    set results [survey $switch $corners $levels [file join $root build checks sampling_switch]]

    foreach corner $corners {
        set name [dict get $corner name]
        set verdict [check $switch $load [lmap triple $results {
            expr {[lindex $triple 0] eq $name ? $triple : [continue]}
        }]]
        puts [format "%-8s worst at %.2f V: %.0f ohm, tau %.3f ns" $name \
            [dict get $verdict level] [dict get $verdict ohms] [dict get $verdict tau_ns]]
    }

    set verdict [check $switch $load $results]
    puts [report $verdict]
    if {![dict get $verdict under]} {
        puts stderr [format "sampling switch: tau %.3f ns at %s, %.2f V is not under %g ns" \
            [dict get $verdict tau_ns] [dict get $verdict corner] [dict get $verdict level] [dict get $verdict limit_ns]]
        exit 1
    }
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {sampling::main} message]} {
        puts stderr $message
        exit 1
    }
}
