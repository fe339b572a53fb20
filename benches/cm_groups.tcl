# The output common-mode error of the offset bench's samples with the mismatch of one group of devices at a time, the
# mismatch of every other kit device silenced (mult = 1e12 beside an unchanged m, since the kit scales mismatch by
# 1/sqrt(mult)); the same seeds as the whole run's samples, so that the groups' errors of one sample add up to the
# error with all on. Outside CI: make cm-groups, after a whole sign-off run.
#
# usage: tclsh benches/cm_groups.tcl SAMPLES_FOLDER COUNT PREDICTED OUT_FOLDER JOBS
set here [file dirname [file normalize [info script]]]
source [file join [file dirname $here] engine mismatch.tcl]
source [file join $here montecarlo.tcl]

namespace eval groups {}

# the text of a netlist with the mismatch of every kit device outside keep silenced: its mult becomes 1e12, its m
# stays; a kit transistor or resistor line without mult fails (the MIM capacitors carry MF, and no mismatch)
proc groups::silence {text keep} {
    set out {}
    foreach line [split $text \n] {
        if {[regexp -nocase {^x(\S+)\s.*\ssky130_fd_pr__(nfet|pfet|res)} $line -> name]} {
            if {![regexp {\smult=\S+} $line]} {
                error "cm_groups: kit device X$name has no mult"
            }
            if {[string tolower $name] ni $keep} {
                regsub {\smult=\S+} $line { mult=1e12} line
            }
        }
        lappend out $line
    }
    return [join $out \n]
}

# the run of one sample of one group: the whole run's deck at the sample's seed, its netlists silenced outside keep
proc groups::write {template out keep seed} {
    file mkdir $out
    foreach name {run.sp cells.spice} {
        set in [open [file join $template $name]]
        set text [read $in]
        close $in
        if {$name eq "run.sp"} {
            if {![regsub {\.option seed=\d+} $text ".option seed=$seed" text]} {
                error "cm_groups: the deck in $template sets no seed"
            }
        }
        set text [silence $text $keep]
        set file [open [file join $out $name] w]
        puts -nonewline $file $text
        close $file
    }
}

# cm_err_mv of one run, after its active point: the quiescent output current must be at least a tenth of expected
proc groups::figure {run expected} {
    foreach {name file} {iq_ua live.txt cm_err_mv figures.txt} {
        set path [file join $run $file]
        if {![file readable $path]} {
            error "cm_groups: no $file in $run"
        }
        set in [open $path]
        set text [read $in]
        close $in
        if {![regexp -line "^$name\\s*=\\s*(\\S+)\\s*\$" $text -> value($name)] || ![regexp $montecarlo::number $value($name)]} {
            error "cm_groups: no $name in $path"
        }
    }
    if {$value(iq_ua) < 0.1 * $expected} {
        error "cm_groups: the run in $run is dead ($value(iq_ua) uA against $expected uA expected)"
    }
    return $value(cm_err_mv)
}

# sigma (n - 1) of a list, as make mc500 takes it
proc groups::sigma {values} {
    set index 0
    return [dict get [montecarlo::statistics [lmap value $values {list [incr index] $value}]] sigma]
}

# the share of the variance with all on that the groups' variances explain, and the sigma of what the groups' errors
# of each sample leave of its error with all on: {share residual}; by sample, all and each group's list in one order,
# none the error with every mismatch silenced
proc groups::explained {all by_group none} {
    set total [expr {[sigma $all] ** 2}]
    set sum 0.0
    dict for {group values} $by_group {
        if {[llength $values] != [llength $all]} {
            error "cm_groups: group $group has [llength $values] samples against [llength $all]"
        }
        set sum [expr {$sum + [sigma $values] ** 2}]
    }
    set residuals {}
    for {set k 0} {$k < [llength $all]} {incr k} {
        set rest [lindex $all $k]
        dict for {group values} $by_group {
            set rest [expr {$rest - ([lindex $values $k] - $none)}]
        }
        lappend residuals [expr {$rest - $none}]
    }
    return [list [expr {$sum / $total}] [sigma $residuals]]
}

proc groups::main {arguments} {
    if {[llength $arguments] != 5} {
        error "usage: tclsh benches/cm_groups.tcl SAMPLES_FOLDER COUNT PREDICTED OUT_FOLDER JOBS"
    }
    lassign $arguments folder count predicted_path out jobs
    set template [file join $folder tt_sample_1]
    if {![file isdirectory $template]} {
        error "cm_groups: no sample run at $template, run a whole sign-off first"
    }
    set in [open $predicted_path]
    set predicted [read $in]
    close $in
    set at [dict get $predicted mismatch at]
    set expected [dict get $predicted figures $at quiescent_current]
    set engine [dict get $predicted mismatch groups_mv]
    file delete -force $out
    set runs {}
    set none_run [file join $out none]
    write $template $none_run {} 1
    lappend runs $none_run
    dict for {group members} $amplifier::mismatch_groups {
        for {set seed 1} {$seed <= $count} {incr seed} {
            set run [file join $out $group sample_$seed]
            write $template $run $members $seed
            lappend runs $run
        }
    }
    set list [open [file join $out runs.txt] w]
    puts $list [join $runs \n]
    close $list
    # one ngspice thread a run, jobs runs at once
    exec xargs -P $jobs -I RUN sh -c {cd RUN && ngspice -b run.sp > run.log 2>&1} < [file join $out runs.txt]
    set all [lmap entry [montecarlo::samples $folder $count cm_err_mv] {lindex $entry 1}]
    set none [figure $none_run $expected]
    set by_group [dict create]
    puts [format "%-10s %12s %12s" group simulated engine]
    dict for {group members} $amplifier::mismatch_groups {
        set values {}
        for {set seed 1} {$seed <= $count} {incr seed} {
            lappend values [figure [file join $out $group sample_$seed] $expected]
        }
        dict set by_group $group $values
        puts [format "%-10s %9.2f mV %9.2f mV" $group [sigma $values] [dict get $engine $group]]
    }
    lassign [explained $all $by_group $none] share residual
    puts [format "all on: sigma %.2f mV over seeds 1 to %d; the groups' variances are %.1f %% of it; what the groups leave of each sample has a sigma of %.2f mV; with every mismatch silenced the error is %.2f mV" \
        [sigma $all] $count [expr {100 * $share}] $residual $none]
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    if {[catch {groups::main $argv} message]} {
        puts stderr $message
        exit 1
    }
}
