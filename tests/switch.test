package require tcltest
tcltest::configure {*}$argv

set root [file normalize [file join [file dirname [info script]] ..]]
set scratch [file join $root build tests switch]
source [file join $root checks sampling_switch.tcl]
file delete -force $scratch
file mkdir $scratch

set spec [sampling::specification]
set switch [dict get $spec switch]
set load [dict get $spec load_pf]
set levels [sampling::levels [dict get $spec swing]]
set corners [limits::corners [file join $root signoff adc_driver.limits.toml]]

proc corner {name} {
    global corners
    foreach corner $corners {
        if {[dict get $corner name] eq $name} {
            return $corner
        }
    }
    error "no corner $name in the limits file"
}

# the specification's switch over every corner, run once for the cases that read it
proc survey {} {
    global switch corners levels scratch survey
    if {![info exists survey]} {
        set survey [sampling::survey $switch $corners $levels [file join $scratch survey]]
    }
    return $survey
}

proc as_triples {name pairs} {
    return [lmap pair $pairs {list $name {*}$pair}]
}

proc log_of {pairs} {
    set lines {"Circuit: * sampling switch at tt" "No. of Data Rows : 1"}
    foreach pair $pairs {
        lappend lines "sampling_switch [lindex $pair 0] [lindex $pair 1]"
    }
    return [join $lines \n]\n
}

proc write_spec {path spec} {
    set out [open $path w]
    puts $out [list adc_driver $spec]
    close $out
}

set in [open [file join $root spec adc_driver.tcl]]
set specification_text [dict get [read $in] adc_driver]
close $in

# levels and the specification

tcltest::test switch-1.1 {the levels run from the low to the high end of the swing in steps of 0.05 V} -body {
    list [llength $levels] [lindex $levels 0] [lindex $levels end] [lindex $levels 12]
} -result {21 0.4 1.4 1.0}

tcltest::test switch-1.2 {the specification's switch is under tau_ns at every corner of the limits file} -body {
    set results [survey]
    set verdict [sampling::check $switch $load $results]
    puts [sampling::report $verdict]
    set counts [lsort -unique [lmap corner $corners {
        llength [lsearch -all -index 0 -exact $results [dict get $corner name]]
    }]]
    list $counts [llength $corners] [dict get $verdict under]
} -result {21 7 1}

# switches past the limit

tcltest::test switch-2.1 {the switch at 0.9 of both widths is over tau_ns at ss_cold} -body {
    set narrow [dict replace $switch nfet_w [expr {0.9 * [dict get $switch nfet_w]}] \
        pfet_w [expr {0.9 * [dict get $switch pfet_w]}]]
    set pairs [sampling::resistances $narrow [corner ss_cold] $levels [file join $scratch narrow]]
    set verdict [sampling::check $narrow $load [as_triples ss_cold $pairs]]
    puts "0.9 of the widths: [sampling::report $verdict]"
    list [dict get $verdict under] [expr {[dict get $verdict tau_ns] > [dict get $switch tau_ns]}]
} -result {0 1}

tcltest::test switch-2.2 {the typical-corner switch is over tau_ns at ss_cold, with hundreds of ohms from 1.0 to 1.1 V} -body {
    set small [dict replace $switch nfet_w 10 pfet_w 5 fingers 1]
    set pairs [sampling::resistances $small [corner ss_cold] $levels [file join $scratch small]]
    set verdict [sampling::check $small $load [as_triples ss_cold $pairs]]
    puts "nfet 10 um, pfet 5 um: [sampling::report $verdict]"
    set middle [lmap pair $pairs {
        expr {[lindex $pair 0] >= 1.0 - 1e-6 && [lindex $pair 0] <= 1.1 + 1e-6 ? [lindex $pair 1] : [continue]}
    }]
    list [dict get $verdict under] [llength $middle] [lsort -unique [lmap ohms $middle {expr {$ohms >= 100}}]]
} -result {0 3 1}

# the worst point

tcltest::test switch-3.1 {the greatest resistance wins in either order} -body {
    set low {tt 0.4 10.0}
    set high {ss_cold 1.0 458.0}
    list [sampling::worst [list $low $high]] [sampling::worst [list $high $low]]
} -result {{ss_cold 1.0 458.0} {ss_cold 1.0 458.0}}

tcltest::test switch-3.2 {of equal resistances the first wins} -body {
    sampling::worst {{tt 0.4 20.0} {ss_cold 1.0 20.0} {ff_hot 1.1 5.0}}
} -result {tt 0.4 20.0}

tcltest::test switch-3.3 {no result or a garbled one fails} -body {
    list [catch {sampling::worst {}}] [catch {sampling::worst {{tt 0.4}}}] [catch {sampling::worst {{tt 0.4 many}}}]
} -result {1 1 1}

# the verdict against tau_ns, 2 pF

tcltest::test switch-4.1 {a tau just inside tau_ns passes} -body {
    set verdict [sampling::check $switch 2 {{tt 0.4 10.0} {ss_cold 1.0 499.5} {ff_hot 1.1 20.0}}]
    list [format %.4f [dict get $verdict tau_ns]] [dict get $verdict corner] [dict get $verdict level] [dict get $verdict under]
} -result {0.9990 ss_cold 1.0 1}

tcltest::test switch-4.2 {a tau just past tau_ns fails} -body {
    set verdict [sampling::check $switch 2 {{tt 0.4 10.0} {ss_cold 1.05 500.5}}]
    list [format %.4f [dict get $verdict tau_ns]] [dict get $verdict corner] [dict get $verdict level] [dict get $verdict under]
} -result {1.0010 ss_cold 1.05 0}

tcltest::test switch-4.3 {a tau of exactly tau_ns is not under it} -body {
    dict get [sampling::check $switch 2 {{ss_cold 1.0 500.0}}] under
} -result 0

# what cannot be read fails

tcltest::test switch-5.1 {a missing specification fails} -body {
    sampling::specification [file join $scratch none.tcl]
} -returnCodes error -match glob -result {sampling: no specification at *}

tcltest::test switch-5.2 {a switch without pfet_w fails} -body {
    set path [file join $scratch no_pfet.tcl]
    write_spec $path [dict replace $specification_text sampling_switch \
        [dict remove [dict get $specification_text sampling_switch] pfet_w]]
    sampling::specification $path
} -returnCodes error -match glob -result {sampling: specification * has no sampling_switch pfet_w}

tcltest::test switch-5.3 {a width that is not a number fails} -body {
    set path [file join $scratch wide.tcl]
    write_spec $path [dict replace $specification_text sampling_switch \
        [dict replace [dict get $specification_text sampling_switch] nfet_w wide]]
    sampling::specification $path
} -returnCodes error -match glob -result {*sampling_switch nfet_w of 'wide', not a positive number}

tcltest::test switch-5.4 {a specification without a swing fails} -body {
    set path [file join $scratch no_swing.tcl]
    write_spec $path [dict remove $specification_text swing]
    sampling::specification $path
} -returnCodes error -match glob -result {sampling: specification * has no adc_driver swing}

tcltest::test switch-5.5 {a clean log reads back in the order of the levels} -body {
    sampling::parse [log_of {{0.45 3.3} {0.4 3.1} {0.5 3.7}}] {0.4 0.45 0.5}
} -result {{0.4 3.1} {0.45 3.3} {0.5 3.7}}

tcltest::test switch-5.6 {a log with a level missing fails} -body {
    sampling::parse [log_of {{0.4 3.1} {0.5 3.7}}] {0.4 0.45 0.5}
} -returnCodes error -result {sampling: level 0.45 is missing from the log}

tcltest::test switch-5.7 {a resistance that is not a number fails} -body {
    sampling::parse [log_of {{0.4 3.1} {0.45 nan} {0.5 3.7}}] {0.4 0.45 0.5}
} -returnCodes error -result {sampling: level 0.45 has a resistance of 'nan', not a positive number}

tcltest::test switch-5.8 {an empty figure after a failed op fails} -body {
    sampling::parse "[log_of {{0.4 3.1}}]sampling_switch 0.45 \n" {0.4 0.45}
} -returnCodes error -match glob -result {sampling: garbled line * of the log: sampling_switch 0.45}

tcltest::test switch-5.9 {a level twice, or one not asked for, fails} -body {
    list [catch {sampling::parse [log_of {{0.4 3.1} {0.4 3.1}}] {0.4}} first] $first \
        [catch {sampling::parse [log_of {{0.4 3.1} {0.6 4.7}}] {0.4}} second] $second
} -result {1 {sampling: level 0.4 is in the log twice} 1 {sampling: level 0.6 on line 4 of the log was not asked for}}

tcltest::test switch-5.10 {a negative or zero resistance fails} -body {
    list [catch {sampling::parse [log_of {{0.4 -3.1}}] {0.4}}] [catch {sampling::parse [log_of {{0.4 0}}] {0.4}}]
} -result {1 1}

tcltest::test switch-5.11 {a corner of a process the kit lacks fails, alone and in a survey} -body {
    set corner [dict replace [corner tt] name wrong process nokit]
    list [catch {sampling::resistances $switch $corner $levels [file join $scratch nokit]} alone] $alone \
        [catch {sampling::survey $switch [list $corner] $levels [file join $scratch nokit_survey]} together] $together
} -match glob -result {1 {sampling: corner wrong asks for process 'nokit'*} 1 {sampling: wrong: sampling: corner wrong asks for process 'nokit'*}}

# a second method: the slope of a .dc sweep of the 1 mV source across +-1 mV at tt, 27 C, 0.4 V

proc swept {switch corner level folder} {
    dict with switch {}
    set deck [join [list "* sampling switch, swept" \
        ".lib [spice::library] [dict get $corner process]" \
        ".temp [dict get $corner temp]" \
        "vrail rail 0 $rail" \
        "vlevel a 0 $level" \
        "vstep a b 0" \
        "xn a rail b 0 sky130_fd_pr__nfet_01v8 w=$nfet_w l=$l nf=$fingers" \
        "xp a 0 b rail sky130_fd_pr__pfet_01v8 w=$pfet_w l=$l nf=$fingers" \
        ".control" "dc vstep -1m 1m 0.1m" "wrdata sweep.txt i(vstep)" ".endc" ".end"] \n]
    file delete [file join $folder sweep.txt]
    spice::run $folder swept $deck
    set in [open [file join $folder sweep.txt]]
    set rows [split [string trim [read $in]] \n]
    close $in
    if {[llength $rows] != 21} {
        error "the sweep has [llength $rows] rows, not 21"
    }

    # least-squares slope of the current against the source
    set points [lmap row $rows {
        if {[llength $row] != 2 || ![string is double -strict [lindex $row 0]] || ![string is double -strict [lindex $row 1]]} {
            error "garbled sweep row: $row"
        }
        set row
    }]
    set count [llength $points]
    set mean_v [expr {[tcl::mathop::+ {*}[lmap point $points {lindex $point 0}]] / $count}]
    set mean_i [expr {[tcl::mathop::+ {*}[lmap point $points {lindex $point 1}]] / $count}]
    set covariance 0.0
    set variance 0.0
    foreach point $points {
        lassign $point v i
        set covariance [expr {$covariance + ($v - $mean_v) * ($i - $mean_i)}]
        set variance [expr {$variance + ($v - $mean_v) ** 2}]
    }
    return [expr {abs($variance / $covariance)}]
}

tcltest::test switch-6.1 {the op figure at tt, 0.4 V agrees with the slope of a .dc sweep within 1 %} -body {
    set triple [lsearch -inline -exact -index 0 [lsearch -all -inline -index 1 -real [survey] 0.4] tt]
    set op [lindex $triple 2]
    set slope [swept $switch [corner tt] 0.4 [file join $scratch swept]]
    set error [expr {abs($op / $slope - 1)}]
    puts [format "tt, 27 C, 0.4 V: %.4f ohm by op, %.4f ohm by the sweep, %.2f %% apart" $op $slope [expr {100 * $error}]]
    expr {$error < 0.01}
} -result 1

tcltest::cleanupTests
