namespace eval live {
    # a run whose quiescent output current is under this share of the engine's value is a dead amplifier
    variable fraction 0.1
}

proc live::number {value} {
    return [expr {[string is double -strict $value] && $value == $value && abs($value) < Inf}]
}

# the deck's active point: the quiescent output current is half the current of vddo, since no load current flows at
# DC; the figures go to figures.txt and only the post script prints them, after this point has been judged
proc live::control {} {
    return "op\nlet iq_ua = [quiescent] * 1e6\nprint iq_ua > live.txt"
}

# the start of every later DC solution from a ramp of the supplies: ngspice's transient from all nodes at zero with
# no Newton start, which reaches the state of a power-up rather than the state with every current off in which the
# unity-gain circuit can rest (finding M2); a reset clears it
proc live::powerup {} {
    return "optran 0 0 0 100n 300u 0"
}

# the active point taken from a power-up, for the loop bench's second start, whose circuit at DC is the unity-gain
# one; an analysis after it starts the same way. The operating point of optran is the transient's
# last step, whose supply current still holds the charging of the devices' body networks (0.85 % under the DC
# point's at tt, 27 C, 3.3 V in the loop bench of tests/loop.test, loop-5.2, on the sizes of finding M1's repair,
# 24 December 2026), so the current is read at the end of a further 100 us, where a start from all nodes at zero
# has settled
proc live::control_powerup {} {
    return "[powerup]\ntran 1u 100u\nlet iq = [quiescent]\nlet iq_ua = iq\[length(iq) - 1\] * 1e6\nprint iq_ua > live.txt"
}

# the quiescent output current in A, as ngspice's control language reads it at an operating point
proc live::quiescent {} {
    return "-i(vddo) / 2"
}

# the engine's quiescent output current at a corner, temperature and supply, in uA
proc live::expected {predicted corner temp vdd} {
    set label [compare::label [dict get $predicted points] $corner $temp $vdd]
    if {$label eq ""} {
        error "live: the engine has no point at $corner, $temp C, $vdd V"
    }
    set value [dict get $predicted figures $label quiescent_current]
    if {$value <= 0} {
        error "live: the engine's quiescent output current at $corner, $temp C, $vdd V is $value uA"
    }
    return $value
}

# the name = number lines of a file that a deck printed, as a dict
proc live::printed {path} {
    if {![file readable $path]} {
        error "live: no [file tail $path] in [file dirname $path], the deck did not reach it"
    }
    set in [open $path]
    set text [string trim [read $in]]
    close $in
    set values [dict create]
    foreach line [split $text \n] {
        if {![regexp {^(\w+) = (\S+)$} [string trim $line] -> name value] || ![number $value]} {
            error "live: garbled line in $path: $line"
        }
        if {[dict exists $values $name]} {
            dict lappend values $name $value
        } else {
            dict set values $name [list $value]
        }
    }
    if {![dict size $values]} {
        error "live: nothing in $path"
    }
    return $values
}

# the quiescent output current of live.txt, in uA
proc live::current {path} {
    set values [printed $path]
    if {[dict keys $values] ne "iq_ua" || [llength [dict get $values iq_ua]] != 1} {
        error "live: $path must hold one iq_ua line, it holds [join [dict keys $values] {, }]"
    }
    return [dict get $values iq_ua]
}

# an error naming the point where the measured current is under the share of the engine's
proc live::judge {measured expected point} {
    variable fraction
    foreach value [list $measured $expected] {
        if {![number $value]} {
            error "live: '$value' is not a current"
        }
    }
    if {$measured < $fraction * $expected} {
        error [format "live: the amplifier is dead at %s: quiescent output current %.4g uA, under %g %% of the engine's %.4g uA, so no figure is printed" \
            $point $measured [expr {100 * $fraction}] $expected]
    }
    return $measured
}

# the point of a run as signoff names it in the environment
proc live::point {environment} {
    foreach name {SIGNOFF_CORNER SIGNOFF_TEMP SIGNOFF_VDD} {
        if {![dict exists $environment $name]} {
            error "live: $name is not set"
        }
    }
    set point [format "%s, %s C, %s V" [dict get $environment SIGNOFF_CORNER] [dict get $environment SIGNOFF_TEMP] \
        [dict get $environment SIGNOFF_VDD]]
    if {[dict exists $environment SIGNOFF_SEED] && [dict get $environment SIGNOFF_SEED] ne ""} {
        append point ", seed [dict get $environment SIGNOFF_SEED]"
    }
    return $point
}

# judges the run folder's live.txt at the point of the environment against the predicted file; returns the figure
# lines of figures.txt, which a deck that prints figures must have written
proc live::gate {folder environment predicted_path {figures 1}} {
    set predicted [compare::prediction $predicted_path]
    set point [point $environment]
    set expected [expected $predicted [dict get $environment SIGNOFF_CORNER] [dict get $environment SIGNOFF_TEMP] \
        [dict get $environment SIGNOFF_VDD]]
    judge [current [file join $folder live.txt]] $expected $point
    if {!$figures} {
        return {}
    }
    set lines {}
    dict for {name values} [printed [file join $folder figures.txt]] {
        foreach value $values {
            lappend lines "$name = $value"
        }
    }
    return $lines
}
