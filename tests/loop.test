package require tcltest
tcltest::configure {*}$argv

set root [file normalize [file join [file dirname [info script]] ..]]
set cases [file join $root build cases loop]
set scratch [file join $root build tests loop]
source [file join $root engine spice.tcl]
source [file join $root engine passives.tcl]
source [file join $root benches loop.tcl]
source [file join $root tests cases loop_cases.tcl]
file delete -force $cases $scratch
file mkdir $scratch
if {[catch {exec tclsh [file join $root tests cases make_loop_cases.tcl] $cases 2>@1} message]} {
    puts stderr "make_loop_cases.tcl failed: $message"
    exit 1
}

# the header that signoff gives a run at tt, 27 C, 3.3 V
set header [file join $scratch header.spice]
set out [open $header w]
puts $out ".lib [spice::library] tt\n.temp 27\n.param vdd=3.3"
close $out

set in [open [file join $root spec adc_driver.tcl]]
set spec [dict get [read $in] adc_driver]
close $in

proc case_text {name} {
    global cases
    set in [open [file join $cases $name.spice]]
    set text [read $in]
    close $in
    return $text
}

proc run {name} {
    global scratch header
    return [loop::measure [file join $scratch $name] $header [case_text $name]]
}

proc value {text} {
    set scale {f 1e-15 p 1e-12 n 1e-9 u 1e-6 m 1e-3 k 1e3}
    if {[regexp {^([-+0-9.eE]+)([fpnumk]?)$} $text -> number suffix]} {
        return [expr {$number * ($suffix eq "" ? 1.0 : [dict get $scale $suffix])}]
    }
    error "not a value: $text"
}

proc cdiv {a b} {
    lassign $a ar ai
    lassign $b br bi
    set norm [expr {$br * $br + $bi * $bi}]
    return [list [expr {($ar * $br + $ai * $bi) / $norm}] [expr {($ai * $br - $ar * $bi) / $norm}]]
}

proc cmul {a b} {
    lassign $a ar ai
    lassign $b br bi
    return [list [expr {$ar * $br - $ai * $bi}] [expr {$ar * $bi + $ai * $br}]]
}

proc cadd {a b} {
    return [list [expr {[lindex $a 0] + [lindex $b 0]}] [expr {[lindex $a 1] + [lindex $b 1]}]]
}

# r / (1 + j w r c)
proc parallel {r c w} {
    return [cdiv [list $r 0.0] [list 1.0 [expr {$w * $r * $c}]]]
}

# the loop gains of a case by hand, at angular frequency w; the load is the specified one, and the two
# res_high_po of 2 um (from the passives table at 27 C) load each output in the differential mode alone.
# The sensing resistors are short because a long res_high_po adds its own capacitance to the loop
proc hand {case loop w} {
    global spec
    dict with case {}
    foreach name {gm1 r1 c1 gm2 r2 ga ra ca gb rb cb rh ch go gq rqq cqq cs} {
        set $name [value [set $name]]
    }
    set load [expr {[dict get $spec load_pf] * 1e-12}]

    # return ratio of gq: rqq and cqq at iq_ctrl, then Rq to sink_gate and cs
    if {$loop eq "iq"} {
        set g [expr {1.0 / [passives::resistance nominal 27 $rq_width $rq_length]}]
        set control [list [expr {1.0 / $rqq}] [expr {$w * $cqq}]]
        set sink [list 0.0 [expr {$w * $cs}]]
        set denominator [cadd [cmul $control $sink] [cmul [list $g 0.0] [cadd $control $sink]]]
        return [cdiv [list [expr {$gq * $g}] 0.0] $denominator]
    }
    if {$loop eq "dm"} {
        set rout [expr {1.0 / (1.0 / $r2 + 1.0 / [passives::resistance nominal 27 0.69 2])}]
        set t [cmul [parallel $r1 $c1 $w] [parallel $rout $load $w]]
        return [cmul $t [list [expr {2 * $gm1 * $gm2}] 0.0]]
    }
    set sum {0.0 0.0}
    if {$ga != 0} {
        set sum [cmul [list $ga 0.0] [parallel $ra $ca $w]]
    }
    if {$gb != 0} {
        set pass [cdiv [list 0.0 [expr {$w * $rh * $ch}]] [list 1.0 [expr {$w * $rh * $ch}]]]
        set branch [cmul [cmul [list $gb 0.0] [parallel $rb $cb $w]] $pass]
        set sum [list [expr {[lindex $sum 0] + [lindex $branch 0]}] [expr {[lindex $sum 1] + [lindex $branch 1]}]]
    }
    return [cmul [cmul [list $go 0.0] [parallel $r2 $load $w]] $sum]
}

# crossings by hand: the phase followed on a fine grid, each crossing refined by bisection
proc hand_crossings {case loop} {
    set pi [expr {acos(-1)}]
    set found {}
    set previous ""
    set offset 0.0
    for {set k 0} {$k <= 6000} {incr k} {
        set f [expr {1e3 * 10 ** ($k / 1000.0)}]
        lassign [hand $case $loop [expr {2 * $pi * $f}]] re im
        set m [expr {hypot($re, $im)}]
        set p [expr {atan2($im, $re) * 180 / $pi}]
        if {$previous ne ""} {
            lassign $previous f0 m0 p0
            while {$p + $offset - $p0 > 180} { set offset [expr {$offset - 360}] }
            while {$p + $offset - $p0 < -180} { set offset [expr {$offset + 360}] }
            set p [expr {$p + $offset}]
            if {($m0 - 1) * ($m - 1) < 0} {
                set low $f0
                set high $f
                for {set i 0} {$i < 40} {incr i} {
                    set middle [expr {sqrt($low * $high)}]
                    lassign [hand $case $loop [expr {2 * $pi * $middle}]] a b
                    if {(hypot($a, $b) - 1) * ($m0 - 1) > 0} { set low $middle } else { set high $middle }
                }
                lassign [hand $case $loop [expr {2 * $pi * $low}]] a b
                set phase [expr {atan2($b, $a) * 180 / $pi}]
                while {$phase - $p0 > 180} { set phase [expr {$phase - 360}] }
                while {$phase - $p0 < -180} { set phase [expr {$phase + 360}] }
                lappend found [list $low [expr {180 + $phase}]]
            }
        } else {
            set p [expr {$p + $offset}]
        }
        set previous [list $f $m $p]
    }
    return $found
}

proc near_margin {measured expected} {
    return [expr {abs($measured - $expected) <= 1.0 ? "within" : "measured $measured, expected $expected"}]
}

tcltest::test loop-1.1 {a two-pole loop of known margin is measured within 1 deg, its crossover within 1 %} -body {
    set case [dict merge [defaults] [dict get [cases] two_pole]]
    lassign [hand_crossings $case dm] expected
    lassign [run two_pole] figures
    list [llength [hand_crossings $case dm]] [near_margin [dict get $figures pm_deg] [lindex $expected 1]] \
        [expr {abs([dict get $figures ugf_mhz] * 1e6 / [lindex $expected 0] - 1) < 0.01}]
} -result {1 within 1}

tcltest::test loop-1.2 {three crossings: the least margin, at the last, is the one printed} -body {
    set case [dict merge [defaults] [dict get [cases] three_crossings]]
    set expected [hand_crossings $case cm]
    lassign [run three_crossings] figures
    set margins [lmap crossing $expected {lindex $crossing 1}]
    list [llength $expected] [expr {[lindex $margins end] == [tcl::mathfunc::min {*}$margins]}] \
        [near_margin [dict get $figures cm_pm_deg] [lindex $margins end]]
} -result {3 1 within}

tcltest::test loop-1.3 {two crossings, the least margin at the first} -body {
    set case [dict merge [defaults] [dict get [cases] two_crossings_first]]
    set margins [lmap crossing [hand_crossings $case cm] {lindex $crossing 1}]
    lassign [run two_crossings_first] figures
    list [llength $margins] [expr {[lindex $margins 0] < [lindex $margins 1]}] \
        [near_margin [dict get $figures cm_pm_deg] [lindex $margins 0]]
} -result {2 1 within}

tcltest::test loop-1.4 {two crossings, the least margin at the last} -body {
    set case [dict merge [defaults] [dict get [cases] two_crossings_last]]
    set margins [lmap crossing [hand_crossings $case cm] {lindex $crossing 1}]
    lassign [run two_crossings_last] figures
    list [llength $margins] [expr {[lindex $margins 1] < [lindex $margins 0]}] \
        [near_margin [dict get $figures cm_pm_deg] [lindex $margins 1]]
} -result {2 1 within}

tcltest::test loop-1.5 {the quiescent-current loop, broken at Rq's sink_gate end, is measured within 1 deg} -body {
    set case [dict merge [defaults] [dict get [cases] iq_loop]]
    set expected [hand_crossings $case iq]
    lassign [run iq_loop] figures
    list [llength $expected] [near_margin [dict get $figures iq_pm_deg] [lindex $expected 0 1]]
} -result {1 within}

tcltest::test loop-2.1 {Rq missing fails} -body {
    run no_rq
} -returnCodes error -result {loop: 0 res_high_po on sink_gate, Rq must be one}

tcltest::test loop-2.2 {cm_sense missing fails} -body {
    run no_cm_sense
} -returnCodes error -result {loop: no net cm_sense in the adc_driver subcircuit}

# the cut of the top cell's extraction (written by tests/cases/cut_extracted.py): Rs1, Rs2 and Rq end on pieces
proc extracted_cut {{name loop_extracted_cut}} {
    global root
    set in [open [file join $root tests cases $name.spice]]
    set text [read $in]
    close $in
    return $text
}

proc break_ends {text} {
    set found {}
    foreach card [split $text \n] {
        set words [regexp -all -inline {\S+} $card]
        if {[string match -nocase *res_high_po* $card]} {
            foreach word [lrange $words 1 2] {
                if {$word in {cm_break iq_break}} {
                    lappend found $word
                }
            }
        }
    }
    return [lsort $found]
}

tcltest::test loop-6.1 {in the extracted top cell Rs1, Rs2 and Rq end on pieces of cm_sense and sink_gate, and all three are broken} -body {
    set text [loop::broken [extracted_cut]]
    list [break_ends $text] [regexp -line {^vcmprobe cm_break cm_sense } $text] [regexp -line {^viqprobe iq_break sink_gate } $text]
} -result {{cm_break cm_break iq_break} 1 1}

tcltest::test loop-6.2 {a net that only begins with the name is no piece} -body {
    loop::broken [string map {cm_sense__label0xt cm_sensed__label0xt} [extracted_cut]]
} -returnCodes error -result {loop: 0 res_high_po on cm_sense, Rs1 and Rs2 must be two}

tcltest::test loop-6.3 {a third resistor on a piece of cm_sense fails} -body {
    set text [extracted_cut]
    set text [string map {{.ends} "Xextra cm_sense__label0xn3 vss vss sky130_fd_pr__res_high_po_0p69 l=2\n.ends"} $text]
    loop::broken $text
} -returnCodes error -result {loop: 3 res_high_po on cm_sense, Rs1 and Rs2 must be two}

tcltest::test loop-6.4 {in the reduced netlist of make pex Rs1, Rs2 and Rq end on pieces of cm_sense and sink_gate, and all three are broken} -body {
    set text [loop::broken [extracted_cut loop_reduced_cut]]
    list [break_ends $text] [regexp -line {^vcmprobe cm_break cm_sense } $text] [regexp -line {^viqprobe iq_break sink_gate } $text]
} -result {{cm_break cm_break iq_break} 1 1}

tcltest::test loop-6.5 {the same in the reduced netlist of a layout-fault copy (Cc halved, layout rebuilt)} -body {
    set text [loop::broken [extracted_cut loop_reduced_cc_halved_cut]]
    list [break_ends $text] [regexp -line {^vcmprobe cm_break cm_sense } $text] [regexp -line {^viqprobe iq_break sink_gate } $text]
} -result {{cm_break cm_break iq_break} 1 1}

tcltest::test loop-2.3 {a garbled netlist fails} -body {
    run no_ends
} -returnCodes error -result {loop: garbled netlist, no .subckt adc_driver with its .ends}

tcltest::test loop-2.4 {a loop with no crossing is named} -body {
    loop::figures {} common-mode
} -returnCodes error -result {loop: the common-mode loop has no unity crossing from 1 kHz to 1 GHz}

tcltest::test loop-2.5 {a garbled ngspice output fails} -body {
    set path [file join $scratch garbled.txt]
    set out [open $path w]
    puts $out "1000 1.0 0.0 nan"
    close $out
    loop::read_data $path
} -returnCodes error -match glob -result {loop: garbled line in *}

tcltest::test loop-2.6 {the least margin and the lowest crossover, in both orders} -body {
    list [loop::figures {{1e6 70.0} {2e7 40.0}} main] [loop::figures {{2e7 40.0} {1e6 70.0}} main]
} -result {{1000000.0 40.0} {1000000.0 40.0}}

# one pole of gain 100 at 100 kHz crosses at 100 kHz sqrt(100^2 - 1) with a margin of 180 - atan(sqrt(100^2 - 1))
proc one_pole {frequency} {
    return [cdiv {100.0 0.0} [list 1.0 [expr {$frequency / 1e5}]]]
}

tcltest::test loopgain-1.1 {a one-pole loop crosses where the closed form says, searched and interpolated} -body {
    set samples {}
    for {set k 0} {$k <= 30} {incr k} {
        set frequency [expr {1e3 * 10 ** ($k / 5.0)}]
        lappend samples [list $frequency {*}[one_pole $frequency]]
    }
    set expected [expr {1e5 * sqrt(9999.0)}]
    set margin [expr {180.0 - atan(sqrt(9999.0)) * 180 / acos(-1)}]
    lmap found [list [loopgain::search one_pole] [loopgain::crossings $samples]] {
        list [llength $found] [expr {abs([lindex $found 0 0] / $expected - 1) < 1e-4}] \
            [expr {abs([lindex $found 0 1] - $margin) < 0.01}]
    }
} -result {{1 1 1} {1 1 1}}

tcltest::test loopgain-1.2 {samples out of frequency order fail} -body {
    loopgain::crossings {{1e6 2.0 0.0} {1e5 0.5 0.0}}
} -returnCodes error -result {loopgain: frequencies must rise, 1e5 Hz follows 1e6 Hz}

# the engine's search, on the loop gains of the cases by hand

proc by_hand {case loop frequency} {
    return [hand $case $loop [expr {2 * acos(-1) * $frequency}]]
}

# each crossing of the search against the hand's, frequency within 1e-4 and margin within 0.01 deg
proc same_crossings {found expected} {
    if {[llength $found] != [llength $expected]} {
        return "[llength $found] crossings, [llength $expected] expected"
    }
    foreach a $found b $expected {
        if {abs([lindex $a 0] / [lindex $b 0] - 1) > 1e-4 || abs([lindex $a 1] - [lindex $b 1]) > 0.01} {
            return "found $a, expected $b"
        }
    }
    return same
}

foreach {number name} {1 three_crossings 2 two_crossings_first 3 two_crossings_last} {
    tcltest::test search-1.$number "the search finds every crossing of $name, as the hand's fine grid does" -body {
        set case [dict merge [defaults] [dict get [cases] $name]]
        same_crossings [loopgain::search [list by_hand $case cm]] [hand_crossings $case cm]
    } -result same
}

# a pole pair over a zero pair at f0, 0.5 far from f0 and 0.5 Qp / Qz at f0
proc bump {f0 qz qp frequency} {
    set x [expr {$frequency / $f0}]
    set numerator [list [expr {1.0 - $x * $x}] [expr {$x / $qz}]]
    set denominator [list [expr {1.0 - $x * $x}] [expr {$x / $qp}]]
    return [cmul {0.5 0.0} [cdiv $numerator $denominator]]
}

proc magnitude {a} {
    return [expr {hypot([lindex $a 0], [lindex $a 1])}]
}

# the crossings of a bump by a fine grid and bisection, as {frequency margin}
proc bump_crossings {f0 qz qp} {
    set found {}
    set previous ""
    for {set k 0} {$k <= 20000} {incr k} {
        set f [expr {$f0 * 10 ** (($k - 10000) / 20000.0)}]
        set m [magnitude [bump $f0 $qz $qp $f]]
        if {$previous ne "" && ([lindex $previous 1] - 1) * ($m - 1) < 0} {
            set low [lindex $previous 0]
            set high $f
            for {set i 0} {$i < 50} {incr i} {
                set middle [expr {sqrt($low * $high)}]
                if {([magnitude [bump $f0 $qz $qp $middle]] - 1) * ([lindex $previous 1] - 1) > 0} {
                    set low $middle
                } else {
                    set high $middle
                }
            }
            lappend found [list $low [expr {180.0 + [loopgain::degrees {*}[bump $f0 $qz $qp $low]]}]]
        }
        set previous [list $f $m]
    }
    return $found
}

# f0 halfway between the grid points 1e3 10^(10/3) and 1e3 10^(11/3), in log frequency
set bump_f0 [expr {1e3 * 10 ** 3.5}]

tcltest::test search-2.1 {a gain that rises through 1 and falls back between two grid points: both crossings are found} -body {
    set found [loopgain::search [list bump $bump_f0 1.0 8.0]]
    set low [expr {1e3 * 10 ** (10 / 3.0)}]
    set high [expr {1e3 * 10 ** (11 / 3.0)}]
    list [same_crossings $found [bump_crossings $bump_f0 1.0 8.0]] \
        [expr {[lindex $found 0 0] > $low && [lindex $found 1 0] < $high}]
} -result {same 1}

tcltest::test search-2.2 {a phase that jumps by 180 deg inside every halving is refused with a message} -body {
    loopgain::search {apply {{frequency} {expr {$frequency < 3.3e6 ? {0.5 0.0} : {-0.5 0.0}}}}}
} -returnCodes error -match glob -result {loopgain: the phase steps by 180 deg between * and * Hz, finer than the search resolves}

tcltest::test search-2.3 {listed miss: a bump of Qz 50 and Qp 400 between two grid points, whose phase moves by 2 deg there, is skipped} -body {
    list [llength [loopgain::search [list bump $bump_f0 50.0 400.0]]] [llength [bump_crossings $bump_f0 50.0 400.0]]
} -result {0 2}

# the copy with the probes at rest against the unbroken amplifier, at every node of the subcircuit
tcltest::test loop-3.1 {the probes at rest keep the DC point of the amplifier within 1 mV at every node} -body {
    set path [file join $root build netlist adc_driver.spice]
    set in [open $path]
    set text [read $in]
    close $in
    set nodes {tail first_p first_n voutp voutn mirror_p mirror_n czp czn iq_sense iq_ctrl sink_gate cm_sense cm_tail cm_fold}
    set points {}
    foreach {name netlist} [list whole $text broken [loop::broken $text]] {
        set folder [file join $scratch dc_$name]
        file mkdir $folder
        set out [open [file join $folder cell.spice] w]
        puts -nonewline $out [string map {"{acm}" 0 "{icm}" 0 "{aiq}" 0 "{iiq}" 0} $netlist]
        close $out
        set deck "probes at rest\n.include $header\n.include [file join $folder cell.spice]\n"
        set load [dict get $spec load_pf]p
        append deck "vdd vdd 0 {vdd}\nvddo vddo 0 {vdd}\nvss vss 0 0\nvocm vocm 0 [dict get $spec vocm]\nvpd pd 0 0\n"
        append deck "vbias bias_supply 0 {vdd}\nibias bias_supply ibias [dict get $spec ibias_ua]u\n"
        append deck "vdp voutp fbp 0\nvdn voutn fbn 0\ncl1 voutp 0 $load\ncl2 voutn 0 $load\n"
        append deck "x1 fbn fbp voutp voutn vocm ibias pd vdd vddo vss adc_driver\n.control\nop\n"
        foreach node $nodes {
            set vector [expr {$node in {voutp voutn} ? "v($node)" : "v(x1.$node)"}]
            append deck "echo node $node \$&$vector\n"
        }
        append deck ".endc\n.end\n"
        set values [dict create]
        foreach line [split [spice::run $folder dc $deck] \n] {
            if {[lindex $line 0] eq "node"} {
                dict set values [lindex $line 1] [lindex $line 2]
            }
        }
        lappend points $values
    }
    lassign $points whole broken
    set off {}
    foreach node $nodes {
        if {![dict exists $whole $node] || ![dict exists $broken $node]
                || abs([dict get $whole $node] - [dict get $broken $node]) > 1e-3} {
            lappend off $node
        }
    }
    list [dict size $whole] $off
} -result {15 {}}

# the power-up start, taken where the start from vocm lands in the dead state

tcltest::test loop-5.1 {a power-up deck takes every DC solution by ngspice's transient, before the active point and after each reset} -body {
    set lines [split [loop::deck header.spice broken.spice {vocm 0.9 ibias_ua 10 load_pf 2} 1] \n]
    set plain [split [loop::deck header.spice broken.spice {vocm 0.9 ibias_ua 10 load_pf 2}] \n]
    set after {}
    foreach index [lsearch -all -exact $lines "optran 0 0 0 100n 300u 0"] {
        lappend after [lindex $lines [expr {$index - 1}]]
    }
    list [lsort -unique $after] [llength $after] [lsearch -all -glob $plain optran*]
} -result {{.control reset} 7 {}}

tcltest::test loop-5.2 {at tt, 27 C, 3.0 V the power-up start measures the live state of the start from vocm, within 0.1 deg, 0.1 % and 0.5 % of the current} -body {
    set in [open [file join $root build netlist adc_driver.spice]]
    set text [read $in]
    close $in
    set measured {}
    foreach powerup {0 1} {
        set folder [file join $scratch start_$powerup]
        lassign [loop::measure $folder $header $text $powerup] figures messages
        lappend measured $figures [live::current [file join $folder live.txt]]
    }
    lassign $measured vocm vocm_iq powerup powerup_iq
    list [expr {abs([dict get $vocm ugf_mhz] / [dict get $powerup ugf_mhz] - 1) < 1e-3}] \
        [lmap figure {pm_deg cm_pm_deg iq_pm_deg} {expr {abs([dict get $vocm $figure] - [dict get $powerup $figure]) < 0.1}}] \
        [expr {abs($vocm_iq / $powerup_iq - 1) < 5e-3}]
} -result {1 {1 1 1} 1}

tcltest::test loop-4.1 {the deck takes vocm, ibias and the load from the specification} -body {
    set bench [loop::bench $loop::specification]
    set lines [split [loop::deck header.spice broken.spice {vocm 1.1 ibias_ua 20 load_pf 3}] \n]
    list [lmap key {vocm ibias_ua load_pf} {expr {[dict get $bench $key] == [dict get $spec $key]}}] \
        [lsearch -all -inline -regexp $lines {^(vocm|ibias|cl1|cl2) }]
} -result {{1 1 1} {{vocm vocm 0 1.1} {ibias bias_supply ibias 20u} {cl1 voutp 0 3p} {cl2 voutn 0 3p}}}

tcltest::test loop-4.2 {a missing specification stops the bench} -body {
    set tree [file join $scratch no_spec]
    file mkdir [file join $tree benches] [file join $tree engine]
    file copy -force [file join $root benches loop.tcl] [file join $tree benches]
    foreach library {spice loopgain compare live} {
        file copy -force [file join $root engine $library.tcl] [file join $tree engine]
    }
    set env(SIGNOFF_NETLIST) [file join $cases two_pole.spice]
    set env(SIGNOFF_HEADER) $header
    set env(SIGNOFF_DIR) [file join $tree run]
    set status [catch {exec tclsh [file join $tree benches loop.tcl]} message]
    unset env(SIGNOFF_NETLIST) env(SIGNOFF_HEADER) env(SIGNOFF_DIR)
    list $status $message [file exists [file join $tree run]]
} -result [list 1 "loop: no specification at [file join $scratch no_spec spec adc_driver.tcl]" 0]

tcltest::test loop-4.3 {a garbled specification fails} -body {
    set result {}
    set texts {"adc_driver \{vocm 0.9" "adc_driver {vocm 0.9 ibias_ua ten load_pf 2}" "adc_driver {vocm 0.9 ibias_ua 10}"}
    foreach text $texts {
        set path [file join $scratch garbled_spec.tcl]
        set out [open $path w]
        puts $out $text
        close $out
        catch {loop::bench $path} message
        lappend result [string map [list $path SPEC] $message]
    }
    set result
} -result [list "loop: garbled specification SPEC, no adc_driver dict" \
    "loop: garbled specification SPEC, adc_driver ibias_ua is not a positive number" \
    "loop: garbled specification SPEC, adc_driver load_pf is not a positive number"]

tcltest::cleanupTests
