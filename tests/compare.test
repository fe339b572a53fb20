package require tcltest
tcltest::configure {*}$argv

set root [file normalize [file join [file dirname [info script]] ..]]
set cases [file join $root tests cases compare]
set scratch [file join $root build tests compare]
foreach library {limits compare} {
    source [file join $root engine $library.tcl]
}
source [file join $root benches montecarlo.tcl]
file delete -force $scratch
file mkdir $scratch

# run folders in the scratch tree; the run logs are kept as text because the ignore list drops *.log
proc runs {name source} {
    global cases scratch
    set folder [file join $scratch $name]
    file mkdir $folder
    foreach log [glob -nocomplain -directory [file join $cases $source] *.txt] {
        set run [file join $folder op [file rootname [file tail $log]]]
        file mkdir $run
        file copy $log [file join $run post.log]
    }
    return $folder
}

set limits [limits::read [file join $cases limits.toml]]
set corners [limits::corners [file join $cases limits.toml]]
set predicted [compare::prediction [file join $cases predicted.tcl]]
set rows [concat [compare::values [file join $cases values.csv]] [compare::runs [runs good op] $corners schematic]]

# thirty offset bench samples beside the runs, their common-mode errors +20 and -20 mV in turn (sigma 20.34 mV)
for {set sample 1} {$sample <= 30} {incr sample} {
    set run [file join $scratch good offset tt_sample_$sample]
    file mkdir $run
    set out [open [file join $run post.log] w]
    puts $out "vos_mv = 0.1\ncm_err_mv = [expr {$sample % 2 ? 20 : -20}]\niq_ua = 350"
    close $out
}

proc compared {predicted rows {listed {}}} {
    global limits corners
    return [compare::table $limits $corners $predicted $rows schematic $listed]
}

# predicted, simulated, where and verdict of one printed point
proc shown {result figure point} {
    foreach entry [dict get $result entries] {
        if {[dict get $entry figure] eq $figure && [dict get $entry point] eq $point} {
            return [list [dict get $entry predicted] [dict get $entry simulated] [dict get $entry where] [dict get $entry verdict]]
        }
    }
    error "no $point line for $figure"
}

proc predicting {predicted args} {
    foreach {label figure value} $args {
        if {![dict exists $predicted figures $label $figure]} {
            error "no $figure at $label"
        }
        dict set predicted figures $label $figure $value
    }
    return $predicted
}

proc simulating {rows args} {
    foreach {figure where value} $args {
        set index [lsearch -exact $rows [lindex [lmap row $rows {
            expr {[lindex $row 0] eq $figure && [lindex $row 1] eq $where && [lindex $row 4] eq "schematic" ? $row : [continue]}
        }] 0]]
        if {$index < 0} {
            error "no $figure at $where"
        }
        lset rows $index 2 $value
    }
    return $rows
}

proc moving {rows figure where place} {
    set index [lsearch -exact $rows [lindex [lmap row $rows {
        expr {[lindex $row 0] eq $figure && [lindex $row 1] eq $where ? $row : [continue]}
    }] 0]]
    if {$index < 0} {
        error "no $figure at $where"
    }
    lset rows $index 1 $place
    return $rows
}

# tolerances

tcltest::test compare-1.0 {whole numbers are divided as real ones} -body {
    list [compare::agree ratio 95 66] [compare::agree ratio 66 95] [compare::agree ratio 92 66]
} -result {0 0 1}

tcltest::test compare-1.1 {ratio just past 1.4 disagrees, just inside agrees, predicted above and below} -body {
    list [compare::agree ratio 1.41 1.0] [compare::agree ratio 1.39 1.0] \
        [compare::agree ratio 1.0 1.41] [compare::agree ratio 1.0 1.39]
} -result {0 1 0 1}

tcltest::test compare-1.2 {4 dB for gains and SFDR, predicted above and below} -body {
    list [compare::agree decibels 84.1 80] [compare::agree decibels 83.9 80] \
        [compare::agree decibels 75.9 80] [compare::agree decibels 76.1 80]
} -result {0 1 0 1}

tcltest::test compare-1.3 {12 deg for phase margins, predicted above and below} -body {
    list [compare::agree degrees 72.1 60] [compare::agree degrees 71.9 60] \
        [compare::agree degrees 47.9 60] [compare::agree degrees 48.1 60]
} -result {0 1 0 1}

tcltest::test compare-1.4 {tolerance kinds follow the unit} -body {
    list [compare::kind dB] [compare::kind deg] [compare::kind mA] [compare::kind %] [compare::kind uA]
} -result {decibels degrees ratio ratio ratio}

tcltest::test compare-1.5 {an absolute tolerance of 5: just past disagrees, just inside agrees, predicted above and below} -body {
    list [compare::agree absolute 15.01 10 5.0] [compare::agree absolute 14.99 10 5.0] \
        [compare::agree absolute 4.99 10 5.0] [compare::agree absolute 5.01 10 5.0]
} -result {0 1 0 1}

tcltest::test compare-1.6 {an absolute tolerance that is missing or no positive number fails} -body {
    list [catch {compare::agree absolute 1 2} one] $one [catch {compare::agree absolute 1 2 x} two] $two
} -result {1 {compare: an absolute tolerance of ''} 1 {compare: an absolute tolerance of 'x'}}

# the output common-mode error, by its difference at every point

tcltest::test compare-9.1 {the common-mode error agrees by difference where a ratio would not (2.0 against 0.8 mV)} -body {
    list [shown [compared $predicted $rows] cm_error tt] [compare::agree ratio 2.0 0.8]
} -result {{2 0.8 {tt temp=27 vdd=3.0} agree} 0}

tcltest::test compare-9.2 {a point 5 mV off is found at every point: just past disagrees, just inside agrees, both ways} -body {
    set result {}
    # predicted 5 mV there
    foreach value {10.01 9.99 -0.01 0.01} {
        set one [compared $predicted [simulating $rows cm_error {tt temp=27 vdd=3.6} $value]]
        lappend result [lrange [shown $one cm_error {every point}] 2 3] [dict get $one misses]
    }
    set result
} -result {{{tt temp=27 vdd=3.6} disagree} {{cm_error every point}} {{tt temp=27 vdd=3.6} agree} {} {{tt temp=27 vdd=3.6} disagree} {{cm_error every point}} {{tt temp=27 vdd=3.6} agree} {}}

tcltest::test compare-9.3 {the every-point line is the point of the greatest difference, in both orders} -body {
    set one [simulating $rows cm_error {tt temp=125 vdd=3.0} 11 cm_error {ss_hot temp=27 vdd=3.0} 6]
    set two [simulating $rows cm_error {tt temp=125 vdd=3.0} 10 cm_error {ss_hot temp=27 vdd=3.0} 7]
    list [lindex [shown [compared $predicted $one] cm_error {every point}] 2] \
        [lindex [shown [compared $predicted $two] cm_error {every point}] 2]
} -result {{tt temp=125 vdd=3.0} {ss_hot temp=27 vdd=3.0}}

tcltest::test compare-9.4 {a common-mode error missing at one simulated point fails} -body {
    set index [lsearch -exact $rows {cm_error {tt temp=27 vdd=3.6} 6 mV schematic}]
    compared $predicted [lreplace $rows $index $index]
} -returnCodes error -result {compare: cm_error has no simulated value at tt temp=27 vdd=3.6, where sign-off holds it}

# the engine's predictions against a fixture of its own

tcltest::test compare-10.1 {a margin, a gain and a linear figure just past and just inside their bounds, both ways} -body {
    set result {}
    foreach {figure base steps} {phase_margin 80 {80.11 80.09 79.89 79.91} dc_gain 84 {84.11 84.09 83.89 83.91}
            settling 56 {56.0561 56.0559 55.9439 55.9441}} {
        foreach value $steps {
            lappend result [llength [compare::moved $limits $predicted [predicting $predicted tt_27_3v0 $figure $value]]]
        }
    }
    set result
} -result {1 0 1 0 1 0 1 0 1 0 1 0}

tcltest::test compare-10.2 {a moved figure is named with its point and both values} -body {
    compare::moved $limits $predicted [predicting $predicted ss_hot_125_3v6 sfdr 92]
} -result {{ss_hot_125_3v6 sfdr 93 92}}

tcltest::test compare-10.3 {a point or a figure missing on either side fails} -body {
    set fewer $predicted
    dict unset fewer figures tt_27_3v3
    set less $predicted
    dict unset less figures tt_27_3v0 sfdr
    list [catch {compare::moved $limits $fewer $predicted} one] $one [catch {compare::moved $limits $predicted $less} two] $two
} -result {1 {compare: the fixture and the predictions hold other points} 1 {compare: the fixture and the predictions hold other figures at tt_27_3v0}}

# inputs

tcltest::test compare-2.1 {a missing values file fails} -body {
    compare::values [file join $cases no_such_values.csv]
} -returnCodes error -match glob -result {compare: no values file at *}

tcltest::test compare-2.2 {a values file with a garbled header fails} -body {
    compare::values [file join $cases header_garbled.csv]
} -returnCodes error -match glob -result {compare: garbled values file *header_garbled.csv, line 1 is not the header}

tcltest::test compare-2.3 {a values file with a garbled value fails} -body {
    compare::values [file join $cases line_garbled.csv]
} -returnCodes error -match glob -result {compare: garbled values file *line_garbled.csv, line 3}

tcltest::test compare-2.4 {a missing predicted file fails} -body {
    compare::prediction [file join $cases no_such_predicted.tcl]
} -returnCodes error -match glob -result {compare: no predicted file at *}

tcltest::test compare-2.5 {a predicted file that is no dict fails} -body {
    compare::prediction [file join $cases predicted_garbled.tcl]
} -returnCodes error -match glob -result {compare: garbled predicted file *predicted_garbled.tcl}

tcltest::test compare-2.6 {a predicted file without points fails} -body {
    compare::prediction [file join $cases predicted_no_points.tcl]
} -returnCodes error -match glob -result {compare: the predicted file *predicted_no_points.tcl has no points}

tcltest::test compare-2.7 {a predicted file without figures fails} -body {
    compare::prediction [file join $cases predicted_no_figures.tcl]
} -returnCodes error -match glob -result {compare: the predicted file *predicted_no_figures.tcl has no figures}

tcltest::test compare-2.8 {a figure missing at a point fails} -body {
    compare::prediction [file join $cases predicted_figure_missing.tcl]
} -returnCodes error -match glob -result {compare: settling is missing at tt_27_3v3 in *}

tcltest::test compare-2.9 {run folders: corner names with underscores, negative temperatures and a corner alone} -body {
    list [compare::folder ss_hot_temp_-40_vdd_3.6 $corners] [compare::folder tt_temp_27_vdd_3.0 $corners] \
        [compare::folder ss_hot $corners]
} -result {{ss_hot temp=-40 vdd=3.6} {tt temp=27 vdd=3.0} ss_hot}

tcltest::test compare-2.10 {a run folder named by neither form fails} -body {
    compare::folder tt_temp_warm_vdd_3.0 $corners
} -returnCodes error -result {compare: run folder tt_temp_warm_vdd_3.0 is neither CORNER_temp_T_vdd_V nor a corner}

tcltest::test compare-2.11 {the quiescent current is read from every op run as a row of the schematic} -body {
    set found [compare::runs [file join $scratch good] $corners schematic]
    list [llength $found] [lsearch -inline -index 1 $found {ss_hot temp=125 vdd=3.0}]
} -result {8 {quiescent_current {ss_hot temp=125 vdd=3.0} 3.06e+02 uA schematic}}

tcltest::test compare-2.12 {op runs in a misnamed folder fail} -body {
    compare::runs [runs misnamed op_misnamed] $corners schematic
} -returnCodes error -result {compare: run folder tt_27_3v0 is neither CORNER_temp_T_vdd_V nor a corner}

tcltest::test compare-2.13 {an op run log without iq_ua fails} -body {
    compare::runs [runs without_iq op_without_iq] $corners schematic
} -returnCodes error -match glob -result {compare: 0 iq_ua lines in *tt_temp_27_vdd_3.0/post.log, one expected}

tcltest::test compare-2.14 {an op run log with iq_ua twice fails} -body {
    compare::runs [runs twice op_twice] $corners schematic
} -returnCodes error -match glob -result {compare: 2 iq_ua lines in *, one expected}

tcltest::test compare-2.15 {a garbled iq_ua fails} -body {
    compare::runs [runs garbled op_garbled] $corners schematic
} -returnCodes error -match glob -result {compare: garbled iq_ua '3.40e+02 uA' in *}

tcltest::test compare-2.16 {an op run without its log fails} -body {
    file mkdir [file join $scratch no_log op tt_temp_27_vdd_3.0]
    compare::runs [file join $scratch no_log] $corners schematic
} -returnCodes error -match glob -result {compare: no op run log at *no_log/op/tt_temp_27_vdd_3.0/post.log}

tcltest::test compare-2.17 {no runs of a bench are no rows, a missing runs folder fails} -body {
    file mkdir [file join $scratch empty]
    list [compare::runs [file join $scratch empty] $corners schematic] \
        [catch {compare::runs [file join $scratch no_such_runs] $corners schematic} message] $message
} -match glob -result {{} 1 {compare: no runs folder at *no_such_runs}}

tcltest::test compare-2.18 {the pending list gives the listed figures, each with its reason} -body {
    list [compare::listed [file join $cases pending]] \
        [catch {compare::listed [file join $cases pending_no_reason]} message] $message
} -match glob -result {slew_rate 1 {compare: rimfire:compare:slew_rate in *pending_no_reason gives no reason}}

tcltest::test compare-2.19 {a place of the values file that is garbled or names no corner fails} -body {
    list [catch {compare::place {tt temp=warm vdd=3.0} $corners} message] $message \
        [catch {compare::place ff_cold $corners} message] $message [compare::place ss_hot $corners]
} -result {1 {compare: garbled place 'tt temp=warm vdd=3.0'} 1 {compare: ff_cold is no corner of the limits file} {ss_hot 125 3.0}}

# the table

tcltest::test compare-3.1 {every figure at its points, all agreeing, with the slew rate not simulated and failing} -body {
    set result [compared $predicted $rows]
    set lines [lmap entry [dict get $result entries] {
        join [lmap key {figure point where verdict} {dict get $entry $key}] " | "
    }]
    lappend lines "misses: [dict get $result misses]" "unsimulated: [dict get $result unsimulated]" "open: [dict get $result open]"
    join $lines \n
} -result {dc_gain | tt | tt temp=27 vdd=3.0 | agree
dc_gain | worst simulated | ss_hot temp=125 vdd=3.0 | agree
dc_gain | worst predicted | ss_hot temp=125 vdd=3.6 | agree
supply_current | tt | tt temp=27 vdd=3.0 | agree
supply_current | worst simulated | tt temp=125 vdd=3.0 | agree
supply_current | worst predicted | tt temp=125 vdd=3.6 | agree
phase_margin | tt | tt temp=27 vdd=3.0 | agree
phase_margin | worst simulated | ss_hot temp=125 vdd=3.0 | agree
phase_margin | worst predicted | ss_hot temp=125 vdd=3.6 | agree
sfdr | tt | tt | agree
sfdr | worst simulated | tt | agree
sfdr | worst predicted | ss_hot | agree
sfdr | worst of all points | ss_hot temp=125 vdd=3.6 | not simulated, not held
settling | tt | tt | agree
settling | worst simulated | ss_hot | agree
settling | worst predicted | ss_hot | agree
settling | worst of all points | ss_hot temp=125 vdd=3.6 | not simulated, not held
quiescent_current | tt | tt temp=27 vdd=3.0 | agree
quiescent_current | worst simulated | ss_hot temp=27 vdd=3.6 | agree
quiescent_current | worst predicted | ss_hot temp=125 vdd=3.0 | agree
slew_rate | tt | tt | not simulated
slew_rate | worst predicted | ss_hot | not simulated
slew_rate | worst of all points | ss_hot | not simulated
cm_error | tt | tt temp=27 vdd=3.0 | agree
cm_error | worst simulated | ss_hot temp=125 vdd=3.6 | agree
cm_error | worst predicted | ss_hot temp=125 vdd=3.6 | agree
cm_error | every point | ss_hot temp=125 vdd=3.6 | agree
misses: 
unsimulated: slew_rate
open: }

tcltest::test compare-3.2 {the printed lines} -body {
    lrange [compare::lines [dict get [compared $predicted $rows] entries]] 0 3
} -result [list \
    {figure             point                 predicted  simulated unit  where                      verdict} \
    {dc_gain            tt                           84       85.8 dB    tt temp=27 vdd=3.0         agree} \
    {dc_gain            worst simulated              79       80.5 dB    ss_hot temp=125 vdd=3.0    agree} \
    {dc_gain            worst predicted              78         81 dB    ss_hot temp=125 vdd=3.6    agree}]

tcltest::test compare-3.3 {a figure not simulated passes when listed} -body {
    set result [compared $predicted $rows slew_rate]
    list [lindex [shown $result slew_rate tt] 3] [dict get $result unsimulated] [dict get $result open] \
        [compare::stale slew_rate [dict get $result open]]
} -result {{not simulated, listed} {} slew_rate {}}

tcltest::test compare-3.4 {a listed figure that agrees is reported} -body {
    set result [compared $predicted $rows {dc_gain slew_rate}]
    list [dict get $result misses] [dict get $result open] [compare::stale {dc_gain slew_rate} [dict get $result open]]
} -result {{} slew_rate dc_gain}

tcltest::test compare-3.5 {a listed disagreement is printed and is not a miss} -body {
    set result [compared [predicting $predicted tt_27_3v0 dc_gain 95] $rows {dc_gain slew_rate}]
    list [lindex [shown $result dc_gain tt] 3] [dict get $result misses] [dict get $result open] \
        [compare::stale {dc_gain slew_rate} [dict get $result open]]
} -result {{disagree, listed} {} {dc_gain slew_rate} {}}

tcltest::test compare-3.6 {the same disagreement not listed is a miss} -body {
    dict get [compared [predicting $predicted tt_27_3v0 dc_gain 95] $rows slew_rate] misses
} -result {{dc_gain tt}}

tcltest::test compare-3.7 {labels are mapped through the points and never read} -body {
    set renamed [dict create points {} figures {}]
    set number 0
    foreach label [lreverse [dict keys [dict get $predicted points]]] {
        incr number
        dict set renamed points point$number [dict get $predicted points $label]
        dict set renamed figures point$number [dict get $predicted figures $label]
    }
    set one [lmap entry [dict get [compared $predicted $rows] entries] {dict remove $entry label}]
    set two [lmap entry [dict get [compared $renamed $rows] entries] {dict remove $entry label}]
    expr {$one eq $two}
} -result 1

tcltest::test compare-3.8 {the worst of all points of a corner-only row is printed as not simulated} -body {
    set result [compared $predicted $rows]
    list [shown $result sfdr {worst of all points}] [shown $result settling {worst of all points}]
} -result {{93 {} {ss_hot temp=125 vdd=3.6} {not simulated, not held}} {72 {} {ss_hot temp=125 vdd=3.6} {not simulated, not held}}}

tcltest::test compare-3.9 {the worst of all points at a corner's own point is judged against its simulated value} -body {
    set result [compared [predicting $predicted ss_hot_125_3v0 settling 80] $rows]
    set low [compared [predicting $predicted ss_hot_125_3v0 settling 95] $rows]
    list [shown $result settling {worst of all points}] [lindex [shown $low settling {worst of all points}] 3]
} -result {{80 66 ss_hot agree} disagree}

tcltest::test compare-3.10 {the op runs stand for the netlist compared} -body {
    set extracted [compare::runs [file join $scratch good] $corners extracted]
    lsort -unique [lmap row $extracted {lindex $row 4}]
} -result extracted

# worst picks

tcltest::test compare-4.1 {the simulation's worst of a minimum row is its least value, in both orders} -body {
    set one [compared $predicted [simulating $rows dc_gain {tt temp=125 vdd=3.6} 78 dc_gain {ss_hot temp=125 vdd=3.0} 78.5]]
    set two [compared $predicted [simulating $rows dc_gain {tt temp=125 vdd=3.6} 78.5 dc_gain {ss_hot temp=125 vdd=3.0} 78]]
    list [shown $one dc_gain {worst simulated}] [shown $two dc_gain {worst simulated}]
} -result {{81 78 {tt temp=125 vdd=3.6} agree} {79 78 {ss_hot temp=125 vdd=3.0} agree}}

tcltest::test compare-4.2 {the simulation's worst of a maximum row is its greatest value, in both orders} -body {
    set one [compared $predicted [simulating $rows supply_current {tt temp=27 vdd=3.6} 1.5 supply_current {ss_hot temp=125 vdd=3.6} 1.45]]
    set two [compared $predicted [simulating $rows supply_current {tt temp=27 vdd=3.6} 1.45 supply_current {ss_hot temp=125 vdd=3.6} 1.5]]
    list [shown $one supply_current {worst simulated}] [shown $two supply_current {worst simulated}]
} -result {{1.27 1.5 {tt temp=27 vdd=3.6} agree} {1.18 1.5 {ss_hot temp=125 vdd=3.6} agree}}

tcltest::test compare-4.3 {the engine's worst of a minimum row is its least value, in both orders} -body {
    set one [compared [predicting $predicted tt_27_3v6 dc_gain 77 ss_hot_27_3v0 dc_gain 77.5] $rows]
    set two [compared [predicting $predicted tt_27_3v6 dc_gain 77.5 ss_hot_27_3v0 dc_gain 77] $rows]
    list [lrange [shown $one dc_gain {worst predicted}] 0 2] [lrange [shown $two dc_gain {worst predicted}] 0 2]
} -result {{77 87 {tt temp=27 vdd=3.6}} {77 84 {ss_hot temp=27 vdd=3.0}}}

tcltest::test compare-4.4 {the engine's worst of a maximum row is its greatest value, in both orders} -body {
    set one [compared [predicting $predicted tt_27_3v6 supply_current 1.4 ss_hot_27_3v0 supply_current 1.35] $rows]
    set two [compared [predicting $predicted tt_27_3v6 supply_current 1.35 ss_hot_27_3v0 supply_current 1.4] $rows]
    list [shown $one supply_current {worst predicted}] [shown $two supply_current {worst predicted}]
} -result {{1.4 1.29 {tt temp=27 vdd=3.6} agree} {1.4 1.12 {ss_hot temp=27 vdd=3.0} agree}}

tcltest::test compare-4.5 {the engine's worst of a corner-only row is taken among the corners alone, in both orders} -body {
    set one [compared [predicting $predicted tt_27_3v3 settling 71] $rows]
    set two [compared [predicting $predicted tt_27_3v3 settling 69] $rows]
    set three [compared $predicted $rows]
    set four [compared [predicting $predicted tt_27_3v3 sfdr 94.5] $rows]
    list [lrange [shown $one settling {worst predicted}] 0 2] [lrange [shown $two settling {worst predicted}] 0 2] \
        [lindex [shown $one settling {worst of all points}] 2] \
        [lrange [shown $three sfdr {worst predicted}] 0 2] [lrange [shown $four sfdr {worst predicted}] 0 2]
} -result {{71 50 tt} {70 66 ss_hot} {ss_hot temp=125 vdd=3.6} {95 96 ss_hot} {94.5 94 tt}}

tcltest::test compare-4.6 {the simulation's worst of a corner-only row, in both orders} -body {
    set one [compared $predicted $rows]
    set two [compared $predicted [simulating $rows sfdr tt 96 sfdr ss_hot 94]]
    list [lrange [shown $one sfdr {worst simulated}] 1 2] [lrange [shown $two sfdr {worst simulated}] 1 2]
} -result {{94 tt} {94 ss_hot}}

tcltest::test compare-4.7 {the engine's worst of all points of a minimum row, in both orders} -body {
    set one [compared [predicting $predicted tt_125_3v0 sfdr 92.5] $rows]
    set two [compared [predicting $predicted tt_125_3v0 sfdr 93.5] $rows]
    list [shown $one sfdr {worst of all points}] [shown $two sfdr {worst of all points}]
} -result {{92.5 {} {tt temp=125 vdd=3.0} {not simulated, not held}} {93 {} {ss_hot temp=125 vdd=3.6} {not simulated, not held}}}

tcltest::test compare-4.8 {of equal values the first point in order is the worst} -body {
    list [compare::worst {a b c} {a 2 b 1 c 1} min] [compare::worst {c b a} {a 2 b 1 c 1} min] \
        [compare::worst {a b c} {a 1 b 2 c 2} max]
} -result {b c b}

# each tolerance at each point

# verdicts just past and just inside the tolerance with the predicted value above and below the simulated one;
# at the engine's worst the simulated value is moved, so that the point stays the engine's worst
proc bounds {figure point kind} {
    global predicted rows
    set base [compared $predicted $rows]
    set label [lindex [lmap entry [dict get $base entries] {
        expr {[dict get $entry figure] eq $figure && [dict get $entry point] eq $point ? [dict get $entry label] : [continue]}
    }] 0]
    lassign [shown $base $figure $point] engine simulated where
    set steps [dict get {ratio {1.41 1.39} decibels {4.1 3.9} degrees {12.1 11.9}} $kind]
    set verdicts {}
    foreach direction {1 -1} {
        foreach step $steps {
            if {$point eq "worst predicted"} {
                set value [expr {$kind eq "ratio" ? $engine * $step ** -$direction : $engine - $direction * $step}]
                set result [compared $predicted [simulating $rows $figure $where $value]]
            } else {
                set value [expr {$kind eq "ratio" ? $simulated * $step ** $direction : $simulated + $direction * $step}]
                set result [compared [predicting $predicted $label $figure $value] $rows]
            }
            set verdict [lindex [shown $result $figure $point] 3]
            if {$verdict eq "disagree" && "$figure $point" ni [dict get $result misses]} {
                error "$figure $point disagrees but is no miss"
            }
            lappend verdicts $verdict
        }
    }
    return $verdicts
}

set number 0
foreach {figure kind} {dc_gain decibels supply_current ratio phase_margin degrees sfdr decibels} {
    foreach point {tt {worst simulated} {worst predicted}} {
        tcltest::test compare-5.[incr number] "$figure at $point: just past the tolerance disagrees, just inside agrees, predicted above and below" -body {
            bounds $figure $point $kind
        } -result {disagree agree disagree agree}
    }
}

# held points against simulated ones

tcltest::test compare-6.1 {a simulated point that maps to no engine point fails} -body {
    compared $predicted [moving $rows dc_gain {ss_hot temp=125 vdd=3.6} {ss_hot temp=85 vdd=3.6}]
} -returnCodes error -result {compare: dc_gain is simulated at ss_hot temp=85 vdd=3.6, which maps to no point of the predicted file}

tcltest::test compare-6.2 {a simulated point where sign-off does not hold the row fails} -body {
    compared $predicted [moving $rows dc_gain {ss_hot temp=125 vdd=3.6} tt]
} -returnCodes error -result {compare: dc_gain is simulated at tt, where sign-off does not hold it}

tcltest::test compare-6.3 {an engine point without a simulated value where sign-off holds the row fails} -body {
    compared $predicted [lsearch -all -inline -not -exact $rows {supply_current {ss_hot temp=27 vdd=3.6} 1.14 mA schematic}]
} -returnCodes error -result {compare: supply_current has no simulated value at ss_hot temp=27 vdd=3.6, where sign-off holds it}

tcltest::test compare-6.4 {a figure printed more than once at a point is compared at its worst, in both orders} -body {
    set result {}
    foreach extra {{settling tt 71 ns schematic} {settling tt 49 ns schematic}} {
        foreach order {before after} {
            set more [expr {$order eq "before" ? [linsert $rows 0 $extra] : [concat $rows [list $extra]]}]
            lappend result [lindex [shown [compared $predicted $more] settling tt] 1]
        }
    }
    set result
} -result {71 71 50 50}

tcltest::test compare-6.5 {a point where sign-off holds a row that the engine does not predict at fails} -body {
    set trimmed $predicted
    dict unset trimmed points ss_hot_125_3v6
    dict unset trimmed figures ss_hot_125_3v6
    compared $trimmed $rows
} -returnCodes error -result {compare: sign-off holds dc_gain at ss_hot temp=125 vdd=3.6, which is no point of the predicted file}

tcltest::test compare-6.6 {a predicted figure that is neither a row nor a bench figure fails} -body {
    set noisy $predicted
    foreach label [dict keys [dict get $predicted points]] {
        dict set noisy figures $label noise 4.2
    }
    compared $noisy $rows
} -returnCodes error -result {compare: the engine predicts noise, which is neither a row of the limits file nor a bench figure}

# probe against ac

tcltest::test compare-7.1 {probe against ac: a ratio just past 1.1 disagrees, just inside agrees, both ways} -body {
    list [compare::probe_against_ac 55.1 50.0] [compare::probe_against_ac 54.9 50.0] \
        [compare::probe_against_ac 50.0 55.1] [compare::probe_against_ac 50.0 54.9] \
        [compare::probe_against_ac 45.4 50.0] [compare::probe_against_ac 45.5 50.0]
} -result {0 1 0 1 0 1}

tcltest::test compare-7.2 {the ac crossover is read from the run log} -body {
    compare::ac_ugf [file join $cases ac_run.txt]
} -result 6.1331880000e+01

tcltest::test compare-7.3 {a run log without ugf_mhz fails} -body {
    compare::ac_ugf [file join $cases ac_no_ugf.txt]
} -returnCodes error -match glob -result {compare: 0 ugf_mhz lines in *ac_no_ugf.txt, one expected}

tcltest::test compare-7.4 {a garbled ugf_mhz fails} -body {
    compare::ac_ugf [file join $cases ac_garbled.txt]
} -returnCodes error -match glob -result {compare: garbled ugf_mhz 'sixty' in *}

tcltest::test compare-7.5 {a missing run log fails} -body {
    compare::ac_ugf [file join $cases no_such_run.txt]
} -returnCodes error -match glob -result {compare: no ac run log at *}

# the command

proc command {pending {fft fft_post.txt} {predicted ""}} {
    global root cases scratch
    if {$predicted eq ""} {
        set predicted [file join $cases predicted.tcl]
    }
    set status [catch {exec [info nameofexecutable] [file join $root engine rimfire.tcl] compare adc_driver \
        --limits [file join $cases limits.toml] --predicted $predicted \
        --values [file join $cases values.csv] --runs [file join $scratch good] \
        --pending [file join $cases $pending] --ac-log [file join $cases ac_run.txt] \
        --fft-log [file join $cases $fft] --netlist schematic 2>@1} output]
    return [list $status [regsub {\nchild process exited abnormally$} $output ""]]
}

tcltest::test compare-8.1 {the command fails on a figure not simulated and not listed} -body {
    lassign [command pending_none] status output
    list $status [lindex [split $output \n] end]
} -match glob -result {1 {compare: not simulated and not listed in *pending_none: slew_rate}}

tcltest::test compare-8.2 {the command passes with the unsimulated figure listed} -body {
    lassign [command pending] status output
    list $status [lindex [split $output \n] 0] [lindex [split $output \n] end]
} -result {0 {predicted beside simulated, schematic netlist} {output common-mode error sigma at tt, 30 samples: engine 20 mV, samples 20.34 mV, agree}}

tcltest::test compare-8.3 {the command fails on a listed figure that agrees} -body {
    lassign [command pending_stale] status output
    list $status [lindex [split $output \n] end]
} -match glob -result {1 {compare: listed in *pending_stale, but nothing fails under it: rimfire:compare:dc_gain}}

tcltest::test compare-8.4 {the command fails on a listed figure without its reason} -body {
    command pending_no_reason
} -match glob -result {1 {rimfire: compare: rimfire:compare:slew_rate in *pending_no_reason gives no reason}}

tcltest::test compare-8.6 {the command fails where the fft and the DFT are 1.2 dB apart} -body {
    lassign [command pending fft_post_far.txt] status output
    list $status [lsearch -inline [split $output \n] {sfdr at tt*}] [lindex [split $output \n] end]
} -result {1 {sfdr at tt: ngspice fft 94 dB, Tcl DFT 95.2 dB, disagree} {compare: predicted and simulated disagree: sfdr fft against dft}}

tcltest::test compare-8.5 {the usage names the limits file and the runs folder} -body {
    catch {exec [info nameofexecutable] [file join $root engine rimfire.tcl] compare adc_driver --no-such-option x} output
    list [string match "*--limits FILE*" $output] [string match "*--runs FOLDER*" $output]
} -result {1 1}

# ngspice's fft against the Tcl DFT

tcltest::test compare-11.1 {fft against DFT: just past 1 dB disagrees and just inside agrees, in both directions} -body {
    list [compare::fft_against_dft 95.01 94.0] [compare::fft_against_dft 94.99 94.0] \
        [compare::fft_against_dft 94.0 95.01] [compare::fft_against_dft 94.0 94.99]
} -result {0 1 0 1}

tcltest::test compare-11.2 {the DFT's figure is read from the post log; a garbled or missing log fails} -body {
    list [compare::dft_sfdr [file join $cases fft_post.txt]] \
        [catch {compare::dft_sfdr [file join $cases fft_post_garbled.txt]} one] $one \
        [catch {compare::dft_sfdr [file join $cases no_post.txt]} two] [string match "compare: no fft run log at *" $two]
} -match glob -result {94.300 1 {compare: garbled sfdr_dft_db 'ninety' in *} 1 1}

tcltest::test compare-11.3 {a number that is not one fails the fft against DFT} -body {
    compare::fft_against_dft 94.0 nan
} -returnCodes error -result {compare: 'nan' is not a number of decibels}

# values of a sampled row, and the slew rate from the settle bench's post log

tcltest::test compare-12.1 {csv fields: a quoted comma and a doubled quote are one field; an open quote fails} -body {
    list [compare::fields {offset_sigma,"tt, sigma of 30 samples",1.2,mV,schematic}] \
        [compare::fields {a,"say ""x""",3}] [catch {compare::fields {a,"open,3}}]
} -result {{offset_sigma {tt, sigma of 30 samples} 1.2 mV schematic} {a {say "x"} 3} 1}

tcltest::test compare-12.2 {a sampled row's place is its corner at the corner's own temperature and supply} -body {
    compare::place "tt, sigma of 30 samples" $corners
} -result {tt 27 3.3}

tcltest::test compare-12.3 {a row with samples is held at the tt corner alone} -body {
    list [compare::rule $limits offset_sigma] [compare::sites $limits $corners typical]
} -result {{sense max unit mV held typical} {{tt tt 27 3.3}}}

tcltest::test compare-12.4 {a garbled samples count fails the limits file} -body {
    set path [file join $scratch limits_samples.toml]
    set out [open $path w]
    puts $out "\[\[spec\]\]\nname = \"offset_sigma\"\nfigure = \"offset.vos_mv\"\nmax = 2\nsamples = \"thirty\""
    close $out
    limits::read $path
} -returnCodes error -match glob -result {limits: row offset_sigma of * has samples = 'thirty'}

tcltest::test compare-12.5 {the slew rate is read from each settle run's post log} -body {
    set folder [file join $scratch settle_runs]
    foreach {corner value} {tt 21.5 ss_hot 17.9} {
        file mkdir [file join $folder settle $corner]
        set out [open [file join $folder settle $corner post.log] w]
        puts $out "settle_ns = 70.1\nsettle_ns = 70.2\nsettle_ns = 70.3\nslew_v_us = $value"
        close $out
    }
    lmap row [compare::runs $folder $corners schematic] {
        expr {[lindex $row 0] eq "slew_rate" ? [lrange $row 0 2] : [continue]}
    }
} -result {{slew_rate ss_hot 17.9} {slew_rate tt 21.5}}

# offset bench samples under a runs folder, each post log with its signed common-mode error
proc cm_samples {name values} {
    global scratch
    set folder [file join $scratch $name offset]
    set sample 0
    foreach value $values {
        incr sample
        file mkdir [file join $folder tt_sample_$sample]
        set out [open [file join $folder tt_sample_$sample post.log] w]
        puts $out "vos_mv = 0.1\ncm_err_mv = $value\niq_ua = 350"
        close $out
    }
    return $folder
}

tcltest::test cmsigma-1.1 {the samples' sigma of -20, 0 and 20 mV is 20 mV, held against the engine within 1.4 both ways} -body {
    set sigma [compare::sampled_cm_sigma [cm_samples three {-20 0 20}] 3]
    list $sigma [compare::agree ratio 27.9 $sigma] [compare::agree ratio 28.1 $sigma] \
        [compare::agree ratio 14.3 $sigma] [compare::agree ratio 14.2 $sigma]
} -result {20.0 1 0 1 0}

tcltest::test cmsigma-1.2 {a missing sample, a sample without cm_err_mv and a garbled one fail} -body {
    set short [cm_samples short {1 2}]
    set garbled [cm_samples garbled {1 nan 3}]
    set none [file join $scratch none offset tt_sample_1]
    file mkdir $none
    set out [open [file join $none post.log] w]
    puts $out "vos_mv = 0.1"
    close $out
    list [catch {compare::sampled_cm_sigma $short 3} one] $one \
        [catch {compare::sampled_cm_sigma $garbled 3} two] $two \
        [catch {compare::sampled_cm_sigma [file dirname $none] 1} three] $three
} -match glob -result {1 {montecarlo: 2 samples in *short/offset, 3 expected} 1 {montecarlo: garbled cm_err_mv 'nan' in sample 2} 1 {montecarlo: 0 cm_err_mv lines in sample 1, one expected}}

tcltest::test cmsigma-1.3 {the engine's sigma at its point; a missing or garbled one fails} -body {
    set good {mismatch {at tt_27_3v3 cm_sigma_mv {tt_27_3v3 8.0 ss_hot_125_3v0 7.5}}}
    list [compare::predicted_cm_sigma $good] \
        [catch {compare::predicted_cm_sigma {figures {}}} one] $one \
        [catch {compare::predicted_cm_sigma {mismatch {at tt_27_3v3 cm_sigma_mv {ss_hot_125_3v0 7.5}}}} two] $two \
        [catch {compare::predicted_cm_sigma {mismatch {at tt_27_3v3 cm_sigma_mv {tt_27_3v3 -1}}}} three] $three
} -result {8.0 1 {compare: the predicted file has no output common-mode error sigma} 1 {compare: the predicted file has no output common-mode error sigma at tt_27_3v3} 1 {compare: garbled output common-mode error sigma '-1' at tt_27_3v3}}

tcltest::test cmsigma-2.1 {the command fails where the engine's common-mode error sigma is 1.5 times the samples'} -body {
    set copy [file join $scratch predicted_far.tcl]
    set in [open [file join $cases predicted.tcl]]
    set text [read $in]
    close $in
    set out [open $copy w]
    puts -nonewline $out [string map {{tt_27_3v3 20.0 ss_hot} {tt_27_3v3 30.5 ss_hot}} $text]
    close $out
    lassign [command pending fft_post.txt $copy] status output
    list $status [lrange [split $output \n] end-1 end]
} -result {1 {{output common-mode error sigma at tt, 30 samples: engine 30.5 mV, samples 20.34 mV, disagree} {compare: predicted and simulated disagree: cm_error_sigma engine against samples}}}

tcltest::cleanupTests
