namespace eval compare {
    # tolerances that catch a factor of 2
    variable ratio 1.4
    variable decibels 4.0
    variable degrees 12.0

    variable probe_ratio 1.1

    # ngspice's fft against the Tcl DFT of the same samples, in dB
    variable dft_decibels 1.0

    # figures held by their difference in their own unit rather than by a ratio, and at every point where sign-off
    # simulates them: the output common-mode error sits near zero, where a ratio means nothing
    variable absolute {cm_error 5.0}

    # where tt is compared for a row held at combinations
    variable nominal {corner tt temp 27 vdd 3.0}

    # predicted figures that are not rows of the specification, with the bench figure each is compared with and the
    # log of each run that prints it (a post script's figures go to post.log)
    variable benches {
        quiescent_current {bench op name iq_ua unit uA sense min held combinations log post.log}
        slew_rate {bench settle name slew_v_us unit V/us sense min held corners log post.log}
    }
}

# signoff's values.csv as a list of {row where value unit netlist}
proc compare::values {path} {
    if {![file readable $path]} {
        error "compare: no values file at $path"
    }
    set in [open $path]
    set lines [split [string trim [read $in]] \n]
    close $in
    if {[lindex $lines 0] ne "row,where,value,unit,netlist"} {
        error "compare: garbled values file $path, line 1 is not the header"
    }
    set rows {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        if {[catch {fields $line} fields] || [llength $fields] != 5 || ![string is double -strict [lindex $fields 2]]} {
            error "compare: garbled values file $path, line $number"
        }
        lappend rows $fields
    }
    return $rows
}

# the fields of one csv line, where a quoted field may hold commas and doubled quotes
proc compare::fields {line} {
    set fields {}
    while 1 {
        if {[regexp {^"((?:[^"]|"")*)"(,|$)(.*)$} $line -> field separator rest]} {
            lappend fields [string map {{""} {"}} $field]
        } elseif {[regexp {^([^",]*)(,|$)(.*)$} $line -> field separator rest]} {
            lappend fields $field
        } else {
            error "compare: garbled csv line '$line'"
        }
        if {$separator eq ""} {
            return $fields
        }
        set line $rest
    }
}

# the engine's predicted file, with a number for every figure at every point
proc compare::prediction {path} {
    if {![file readable $path]} {
        error "compare: no predicted file at $path"
    }
    set in [open $path]
    set text [read $in]
    close $in
    if {[catch {dict size $text}]} {
        error "compare: garbled predicted file $path"
    }
    foreach key {points figures} {
        if {![dict exists $text $key] || [catch {dict size [dict get $text $key]} size] || !$size} {
            error "compare: the predicted file $path has no $key"
        }
    }
    set points [dict get $text points]
    set figures [dict get $text figures]

    # points
    set seen [dict create]
    dict for {label point} $points {
        if {[catch {dict size $point}] || ![dict exists $point corner] || ![dict exists $point temp]
                || ![dict exists $point vdd] || ![string is double -strict [dict get $point temp]]
                || ![string is double -strict [dict get $point vdd]]} {
            error "compare: garbled point $label in $path"
        }
        set key [list [dict get $point corner] [expr {double([dict get $point temp])}] [expr {double([dict get $point vdd])}]]
        if {[dict exists $seen $key]} {
            error "compare: points [dict get $seen $key] and $label of $path are the same point"
        }
        dict set seen $key $label
        if {![dict exists $figures $label]} {
            error "compare: point $label of $path has no figures"
        }
    }

    # figures
    set names {}
    dict for {label values} $figures {
        if {![dict exists $points $label]} {
            error "compare: $path has figures at $label, which is not a point"
        }
        if {[catch {dict keys $values} keys]} {
            error "compare: garbled figures at $label in $path"
        }
        foreach name $keys {
            if {$name ni $names} {
                lappend names $name
            }
        }
    }
    dict for {label values} $figures {
        foreach name $names {
            if {![dict exists $values $name]} {
                error "compare: $name is missing at $label in $path"
            }
            if {![string is double -strict [dict get $values $name]]} {
                error "compare: $name at $label in $path is '[dict get $values $name]', not a number"
            }
        }
    }
    return $text
}

# the label of the engine's point at a corner, temperature and supply, empty where there is none
proc compare::label {points corner temp vdd} {
    dict for {label point} $points {
        if {[dict get $point corner] eq $corner && [dict get $point temp] == $temp && [dict get $point vdd] == $vdd} {
            return $label
        }
    }
    return ""
}

# a place of the values file as {corner temp vdd}
# A corner named alone stands at its own temperature and supply.
proc compare::place {where corners} {
    if {[regexp {^(\S+) temp=(\S+) vdd=(\S+)$} $where -> corner temp vdd]} {
        if {[string is double -strict $temp] && [string is double -strict $vdd]} {
            return [list $corner $temp $vdd]
        }
    } elseif {[regexp {^(\S+), \S+ of \d+ samples$} $where -> where] || [regexp {^\S+$} $where]} {
        foreach corner $corners {
            if {[dict get $corner name] eq $where} {
                return [list $where [dict get $corner temp] [dict get $corner vdd]]
            }
        }
        error "compare: $where is no corner of the limits file"
    }
    error "compare: garbled place '$where'"
}

# the place named by a run folder, CORNER_temp_T_vdd_V or a corner alone
proc compare::folder {name corners} {
    if {[regexp {^(.+)_temp_([^_]+)_vdd_([^_]+)$} $name -> corner temp vdd]
            && [string is double -strict $temp] && [string is double -strict $vdd]} {
        return "$corner temp=$temp vdd=$vdd"
    }
    if {$name in [lmap corner $corners {dict get $corner name}]} {
        return $name
    }
    error "compare: run folder $name is neither CORNER_temp_T_vdd_V nor a corner"
}

# one figure as a bench printed it in one run's log
proc compare::logged {path name bench} {
    if {![file readable $path]} {
        error "compare: no $bench run log at $path"
    }
    set in [open $path]
    set text [read $in]
    close $in
    set found [regexp -all -inline -line "^$name\\s*=(.*)\$" $text]
    if {[llength $found] != 2} {
        error "compare: [expr {[llength $found] / 2}] $name lines in $path, one expected"
    }
    set value [string trim [lindex $found 1]]
    if {![number $value]} {
        error "compare: garbled $name '$value' in $path"
    }
    return $value
}

# bench figures of every run, as rows of the values file
proc compare::runs {folder corners netlist} {
    variable benches
    if {![file isdirectory $folder]} {
        error "compare: no runs folder at $folder"
    }
    set rows {}
    dict for {figure bench} $benches {
        set runs [glob -nocomplain -type d -directory [file join $folder [dict get $bench bench]] *]
        foreach run [lsort $runs] {
            set where [folder [file tail $run] $corners]
            set value [logged [file join $run [dict get $bench log]] [dict get $bench name] [dict get $bench bench]]

            # the run logs name no netlist, so they are taken as runs of the netlist compared
            lappend rows [list $figure $where $value [dict get $bench unit] $netlist]
        }
    }
    return $rows
}

# sense, unit and holding of a predicted figure, from its row of the limits file or the bench table
proc compare::rule {limits figure} {
    variable benches
    if {[dict exists $limits $figure]} {
        set row [dict get $limits $figure]
        if {[dict get $row samples]} {
            set held typical
        } else {
            set held [expr {[dict get $row at] eq "" ? "corners" : "combinations"}]
        }
        return [dict create sense [dict get $row bound] unit [dict get $row unit] held $held]
    }
    if {[dict exists $benches $figure]} {
        return [dict filter [dict get $benches $figure] key sense unit held]
    }
    error "compare: the engine predicts $figure, which is neither a row of the limits file nor a bench figure"
}

# the places where sign-off holds a figure, as {where corner temp vdd}
proc compare::sites {limits corners held} {
    variable nominal
    set places {}
    if {$held eq "typical"} {
        foreach corner $corners {
            set name [dict get $corner name]
            if {$name eq [dict get $nominal corner]} {
                return [list [list $name $name [dict get $corner temp] [dict get $corner vdd]]]
            }
        }
        error "compare: the limits file has no [dict get $nominal corner] corner"
    }
    if {$held eq "corners"} {
        foreach corner $corners {
            set name [dict get $corner name]
            lappend places [list $name $name [dict get $corner temp] [dict get $corner vdd]]
        }
        return $places
    }
    set at [limits::combinations $limits]
    foreach corner $corners {
        set name [dict get $corner name]
        foreach temp [dict get $at temp] {
            foreach vdd [dict get $at vdd] {
                lappend places [list "$name temp=$temp vdd=$vdd" $name $temp $vdd]
            }
        }
    }
    return $places
}

# the label among labels whose value is worst, the first of equals
proc compare::worst {labels values sense} {
    set found ""
    foreach label $labels {
        set value [dict get $values $label]
        if {$found eq "" || ($sense eq "min" ? $value < $worst : $value > $worst)} {
            set found $label
            set worst $value
        }
    }
    return $found
}

# the kind of a figure's tolerance, from its unit
proc compare::kind {unit} {
    switch -- $unit {
        dB { return decibels }
        deg { return degrees }
        default { return ratio }
    }
}

# whether predicted and simulated agree within the tolerance of their kind; the kind absolute takes its tolerance
proc compare::agree {kind predicted simulated {tolerance ""}} {
    variable ratio
    variable decibels
    variable degrees
    foreach value [list $predicted $simulated] {
        if {![string is double -strict $value]} {
            error "compare: '$value' is not a number"
        }
    }
    switch -- $kind {
        absolute {
            if {![string is double -strict $tolerance] || $tolerance <= 0} {
                error "compare: an absolute tolerance of '$tolerance'"
            }
            return [expr {abs($predicted - $simulated) <= $tolerance}]
        }
        decibels { return [expr {abs($predicted - $simulated) <= $decibels}] }
        degrees { return [expr {abs($predicted - $simulated) <= $degrees}] }
        ratio {
            if {$predicted <= 0 || $simulated <= 0} {
                return [expr {$predicted == $simulated}]
            }
            return [expr {max(double($predicted) / $simulated, double($simulated) / $predicted) <= $ratio}]
        }
    }
    error "compare: no tolerance of kind $kind"
}

# the label among labels where predicted and simulated differ most; of equal differences the first
proc compare::farthest {labels engine simulated} {
    set found ""
    foreach label $labels {
        set difference [expr {abs([dict get $engine $label] - [dict get $simulated $label])}]
        if {$found eq "" || $difference > $most} {
            set found $label
            set most $difference
        }
    }
    return $found
}

# every predicted figure beside the simulated one at tt, at the simulation's worst and at the engine's worst;
# a figure held by its difference is also shown at the point of every simulated one where the two differ most;
# returns a dict of entries, misses (disagreements not listed), unsimulated (figures neither simulated nor
# listed) and open (listed figures under which something fails)
proc compare::table {limits corners predicted rows netlist listed} {
    variable nominal
    variable absolute
    set points [dict get $predicted points]
    set figures [dict get $predicted figures]
    set entries {}
    set misses {}
    set unsimulated {}
    set open {}
    foreach figure [dict keys [lindex $figures 1]] {
        set rule [rule $limits $figure]
        set sense [dict get $rule sense]
        set engine [dict map {label values} $figures {dict get $values $figure}]

        # engine points where sign-off holds the figure
        set held [dict create]
        foreach site [sites $limits $corners [dict get $rule held]] {
            lassign $site where corner temp vdd
            set label [label $points $corner $temp $vdd]
            if {$label eq ""} {
                error "compare: sign-off holds $figure at $where, which is no point of the predicted file"
            }
            dict set held $label $where
        }

        # simulated values by engine point
        set simulated [dict create]
        set simulated_at [dict create]
        foreach row $rows {
            lassign $row name where value - kind
            if {$name ne $figure || $kind ne $netlist} {
                continue
            }
            set label [label $points {*}[place $where $corners]]
            if {$label eq ""} {
                error "compare: $figure is simulated at $where, which maps to no point of the predicted file"
            }
            if {![dict exists $held $label]} {
                error "compare: $figure is simulated at $where, where sign-off does not hold it"
            }
            # a bench may print a figure more than once in a run (the settle bench's three steps); the row takes
            # the worst
            if {[dict exists $simulated $label]} {
                set kept [dict get $simulated $label]
                if {$sense eq "min" ? $value >= $kept : $value <= $kept} {
                    continue
                }
            }
            dict set simulated $label $value
            dict set simulated_at $label $where
        }
        if {[dict size $simulated]} {
            dict for {label where} $held {
                if {![dict exists $simulated $label]} {
                    error "compare: $figure has no simulated value at $where, where sign-off holds it"
                }
            }
        }

        # the points shown
        if {[dict get $rule held] eq "combinations"} {
            set tt [label $points {*}[dict values $nominal]]
        } else {
            set tt [label $points {*}[place [dict get $nominal corner] $corners]]
        }
        if {![dict exists $held $tt]} {
            error "compare: sign-off does not hold $figure at tt"
        }
        set shown [list tt $tt]
        if {[dict size $simulated]} {
            lappend shown "worst simulated" [worst [dict keys $held] $simulated $sense]
        }
        lappend shown "worst predicted" [worst [dict keys $held] $engine $sense]
        if {[dict get $rule held] in {corners typical}} {
            lappend shown "worst of all points" [worst [dict keys $points] $engine $sense]
        }
        set kind [kind [dict get $rule unit]]
        set tolerance ""
        if {[dict exists $absolute $figure]} {
            set kind absolute
            set tolerance [dict get $absolute $figure]
            if {[dict size $simulated]} {
                lappend shown "every point" [farthest [dict keys $simulated] $engine $simulated]
            }
        }

        # verdicts
        set listed_miss 0
        foreach {point label} $shown {
            if {[dict exists $simulated_at $label]} {
                set where [dict get $simulated_at $label]
            } elseif {[dict exists $held $label]} {
                set where [dict get $held $label]
            } else {
                set at [dict get $points $label]
                set where "[dict get $at corner] temp=[dict get $at temp] vdd=[dict get $at vdd]"
            }
            set entry [dict create figure $figure point $point label $label predicted [dict get $engine $label] \
                simulated "" unit [dict get $rule unit] where $where]
            if {![dict size $simulated]} {
                set verdict [expr {$figure in $listed ? "not simulated, listed" : "not simulated"}]
            } elseif {![dict exists $simulated $label]} {
                set verdict "not simulated, not held"
            } else {
                dict set entry simulated [dict get $simulated $label]
                if {[agree $kind [dict get $engine $label] [dict get $simulated $label] $tolerance]} {
                    set verdict agree
                } elseif {$figure in $listed} {
                    set verdict "disagree, listed"
                    set listed_miss 1
                } else {
                    set verdict disagree
                    lappend misses "$figure $point"
                }
            }
            dict set entry verdict $verdict
            lappend entries $entry
        }
        if {![dict size $simulated]} {
            if {$figure in $listed} {
                lappend open $figure
            } else {
                lappend unsimulated $figure
            }
        } elseif {$listed_miss} {
            lappend open $figure
        }
    }
    return [dict create entries $entries misses $misses unsimulated $unsimulated open $open]
}

# figures that moved from a fixture of the engine's own predictions by more than 0.1 deg (margins), 0.1 dB (gains and
# SFDR) or 0.1 % (the rest), as {label figure fixture predicted}; both must hold the same points and figures
proc compare::moved {limits fixture predicted} {
    set old [dict get $fixture figures]
    set new [dict get $predicted figures]
    if {[lsort [dict keys $old]] ne [lsort [dict keys $new]]} {
        error "compare: the fixture and the predictions hold other points"
    }
    set moves {}
    dict for {label values} $old {
        set now [dict get $new $label]
        if {[lsort [dict keys $values]] ne [lsort [dict keys $now]]} {
            error "compare: the fixture and the predictions hold other figures at $label"
        }
        dict for {figure value} $values {
            set current [dict get $now $figure]
            if {[kind [dict get [rule $limits $figure] unit]] in {degrees decibels}} {
                set apart [expr {abs($current - $value) > 0.1}]
            } else {
                set apart [expr {abs($current - $value) > 1e-3 * abs($value)}]
            }
            if {$apart} {
                lappend moves [list $label $figure $value $current]
            }
        }
    }
    return $moves
}

# the entries of a table as printed lines under a heading
proc compare::lines {entries} {
    set layout "%-18s %-20s %10s %10s %-5s %-26s %s"
    set lines [list [format $layout figure point predicted simulated unit where verdict]]
    foreach entry $entries {
        set simulated [dict get $entry simulated]
        lappend lines [format $layout [dict get $entry figure] [dict get $entry point] \
            [format %.4g [dict get $entry predicted]] [expr {$simulated eq "" ? "-" : [format %.4g $simulated]}] \
            [dict get $entry unit] [dict get $entry where] [dict get $entry verdict]]
    }
    return $lines
}

# figures whose disagreement is a listed miss, from rows rimfire:compare:FIGURE of the pending list
proc compare::listed {path} {
    if {![file readable $path]} {
        error "compare: no pending list at $path"
    }
    set in [open $path]
    set text [read $in]
    close $in
    set names {}
    foreach line [split $text \n] {
        if {[regexp {^rimfire:compare:(\S+)(.*)$} $line -> name reason]} {
            if {[string trim $reason] eq ""} {
                error "compare: rimfire:compare:$name in $path gives no reason"
            }
            lappend names $name
        }
    }
    return $names
}

# listed names under which nothing fails any more
proc compare::stale {listed open} {
    return [lmap name $listed {expr {$name in $open ? [continue] : $name}}]
}

# ugf_mhz as the ac bench printed it in one run's log
proc compare::ac_ugf {path} {
    set value [logged $path ugf_mhz ac]
    if {$value <= 0} {
        error "compare: garbled ugf_mhz '$value' in $path"
    }
    return $value
}

# the probe's crossover against the open-loop ac bench, within a ratio of 1.1 either way
proc compare::probe_against_ac {probe ac} {
    variable probe_ratio
    foreach value [list $probe $ac] {
        if {![string is double -strict $value] || $value <= 0} {
            error "compare: '$value' is not a positive frequency"
        }
    }
    return [expr {max(double($probe) / $ac, double($ac) / $probe) <= $probe_ratio}]
}

# a plain decimal number, which nan and inf are not
proc compare::number {value} {
    return [regexp {^[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?$} $value]
}

# sfdr_dft_db as the fft bench's post printed it in one run's log
proc compare::dft_sfdr {path} {
    return [logged $path sfdr_dft_db fft]
}

# ngspice's fft against the Tcl DFT of the same samples, within 1 dB either way
proc compare::fft_against_dft {fft dft} {
    variable dft_decibels
    foreach value [list $fft $dft] {
        if {![number $value]} {
            error "compare: '$value' is not a number of decibels"
        }
    }
    return [expr {abs($fft - $dft) <= $dft_decibels}]
}

# the engine's output common-mode error sigma at the point where the offset bench runs its samples, in mV
proc compare::predicted_cm_sigma {predicted} {
    if {![dict exists $predicted mismatch at] || ![dict exists $predicted mismatch cm_sigma_mv]} {
        error "compare: the predicted file has no output common-mode error sigma"
    }
    set label [dict get $predicted mismatch at]
    if {![dict exists $predicted mismatch cm_sigma_mv $label]} {
        error "compare: the predicted file has no output common-mode error sigma at $label"
    }
    set value [dict get $predicted mismatch cm_sigma_mv $label]
    if {![number $value] || $value <= 0} {
        error "compare: garbled output common-mode error sigma '$value' at $label"
    }
    return $value
}

# the sigma (n - 1) of the signed cm_err_mv of the offset bench's samples at tt, read from the samples themselves
# since sign-off keeps only the rows' statistics; a missing or garbled sample fails
proc compare::sampled_cm_sigma {folder count} {
    return [dict get [montecarlo::statistics [montecarlo::samples $folder $count cm_err_mv]] sigma]
}
