package require tcltest
tcltest::configure {*}$argv

set root [file normalize [file join [file dirname [info script]] ..]]
set cases [file join $root tests cases]
set scratch [file join $root build tests engine]
foreach library {gmid passives loopgain mna reduce amplifier operate loops distortion predict mismatch sizing writer spice opcheck limits compare live} {
    source [file join $root engine $library.tcl]
}
file delete -force $scratch
file mkdir $scratch

proc read_dict {path} {
    set in [open $path]
    set text [read $in]
    close $in
    return $text
}

set spec [dict get [read_dict [file join $root spec adc_driver.tcl]] adc_driver]
set design_folder [file join $root build design]
set sizes [dict get [read_dict [file join $design_folder adc_driver.sizes.tcl]] adc_driver]
set predicted [read_dict [file join $design_folder adc_driver.predicted.tcl]]
set netlist [file join $root build netlist adc_driver.spice]
set bench [file join $root build netlist op.spice]
set limits_file [file join $root signoff adc_driver.limits.toml]
set corners [limits::corners $limits_file]
set combinations [limits::combinations [limits::read $limits_file]]

proc figure {corner name} {
    global predicted
    return [dict get $predicted figures $corner $name]
}

proc senses {} {
    return {gain {sense min limit 50} current {sense max limit 2}}
}

# corner reduction

tcltest::test reduce-1.1 {corner reduction: largest width, larger at the last corner} -body {
    dict get [reduce::corners {a b} {a {m1 2.0} b {m1 3.0}} {a {} b {}} {}] widths m1
} -result {width 3.0 corner b}

tcltest::test reduce-1.2 {corner reduction: largest width, larger at the first corner} -body {
    dict get [reduce::corners {a b} {a {m1 3.0} b {m1 2.0}} {a {} b {}} {}] widths m1
} -result {width 3.0 corner a}

tcltest::test reduce-1.3 {corner reduction: a minimum figure is worst at its least value, both orders} -body {
    set one [reduce::corners {a b} {a {} b {}} {a {gain 60} b {gain 55}} [senses]]
    set two [reduce::corners {a b} {a {} b {}} {a {gain 55} b {gain 60}} [senses]]
    list [dict get $one worst gain value] [dict get $one worst gain corner] \
        [dict get $two worst gain value] [dict get $two worst gain corner]
} -result {55 b 55 a}

tcltest::test reduce-1.4 {corner reduction: a maximum figure is worst at its greatest value, both orders} -body {
    set one [reduce::corners {a b} {a {} b {}} {a {current 1.9} b {current 2.1}} [senses]]
    set two [reduce::corners {a b} {a {} b {}} {a {current 2.1} b {current 1.9}} [senses]]
    list [dict get $one worst current value] [dict get $one worst current corner] \
        [dict get $two worst current value] [dict get $two worst current corner]
} -result {2.1 b 2.1 a}

tcltest::test reduce-1.5 {corner reduction: values just past and just inside each limit} -body {
    set result {}
    foreach gain {49.999 50.001} current {2.001 1.999} {
        set reduced [reduce::corners {a b} {a {} b {}} \
            [dict create a [dict create gain 70 current 1.0] b [dict create gain $gain current $current]] [senses]]
        lappend result [dict get $reduced worst gain meets] [dict get $reduced worst current meets]
    }
    set result
} -result {0 0 1 1}

tcltest::test reduce-1.6 {corner reduction: a missing corner fails} -body {
    reduce::corners {a b} {a {m1 2.0}} {a {} b {}} {}
} -returnCodes error -result {corner reduction: corner b has no widths}

tcltest::test reduce-1.7 {corner reduction: a figure missing at one corner fails} -body {
    reduce::corners {a b} {a {} b {}} {a {gain 60} b {}} [senses]
} -returnCodes error -result {corner reduction: gain has no value at corner b}

tcltest::test reduce-1.8 {corner reduction: a garbled value fails} -body {
    reduce::corners {a b} {a {} b {}} {a {gain 60} b {gain sixty}} [senses]
} -returnCodes error -result {corner reduction: value 'sixty' of gain at b is not a number}

tcltest::test reduce-1.9 {corner reduction: a figure without a sense fails} -body {
    reduce::corners {a} {a {}} {a {noise 3}} [senses]
} -returnCodes error -result {corner reduction: figure noise has no sense}

# the specification against the locked limits

tcltest::test spec-1.1 {the specification holds every locked limit of the amplifier, and no other} -body {
    limits::differences [dict get $spec limits] [limits::read [file join $root signoff adc_driver.limits.toml]]
} -result {}

tcltest::test spec-1.2 {a limit just past the locked one is found} -body {
    set limits [dict get $spec limits]
    dict set limits dc_gain min 66.01
    dict set limits supply_current max 1.99
    limits::differences $limits [limits::read [file join $root signoff adc_driver.limits.toml]]
} -result {{dc_gain: min 66.01 in the specification, 66 in the limits file} {supply_current: max 1.99 in the specification, 2 in the limits file}}

tcltest::test spec-1.3 {a row missing on either side is found} -body {
    set limits [dict get $spec limits]
    dict unset limits sfdr
    dict set limits noise {figure noise.vn max 1 unit uV}
    limits::differences $limits [limits::read [file join $root signoff adc_driver.limits.toml]]
} -result {{sfdr: in the limits file, not in the specification} {noise: in the specification, not in the limits file}}

tcltest::test spec-1.4 {a garbled limits file fails} -body {
    limits::read [file join $cases limits_garbled.toml]
} -returnCodes error -match glob -result {limits: garbled line 4 of *limits_garbled.toml: min 66}

tcltest::test spec-1.5 {a missing limits file fails} -body {
    limits::read [file join $cases no_such_limits.toml]
} -returnCodes error -match glob -result {limits: no limits file at *}

tcltest::test spec-1.6 {the specification's temperatures and supply ends are the combinations of the locked rows} -body {
    list [expr {[dict get $spec temperatures] eq [dict get $combinations temp]}] \
        [expr {[list [dict get $spec supply min] [dict get $spec supply max]] eq [dict get $combinations vdd]}]
} -result {1 1}

tcltest::test spec-1.7 {the corners of the locked file, in their order, with their passives} -body {
    lmap corner $corners {list [dict get $corner name] [dict get $corner process] [dict get $corner res] [dict get $corner cap]}
} -result {{tt tt nominal nominal} {ss_hot ss high high} {ss_cold ss low low} {ff_cold ff low low} {ff_hot ff high high} {sf_hot sf high low} {fs_cold fs low high}}

tcltest::test spec-1.8 {a corner with res and no cap fails} -body {
    limits::corners [file join $cases limits_res_alone.toml]
} -returnCodes error -match glob -result {limits: corner ss_hot of *limits_res_alone.toml gives res alone}

tcltest::test spec-1.9 {a corner without a process fails} -body {
    limits::corners [file join $cases limits_no_process.toml]
} -returnCodes error -match glob -result {limits: a \[\[corner\]\] of *limits_no_process.toml has no process}

tcltest::test spec-1.10 {rows held at different combinations fail} -body {
    limits::combinations {a {at {temp {-40 125} vdd {3.0 3.6}}} b {at {}} c {at {temp {-40 27 125} vdd {3.0 3.6}}}}
} -returnCodes error -result {limits: rows a and c are held at different combinations}

tcltest::test spec-1.11 {a garbled inline table fails} -body {
    limits::inline {{temp = [-40, hot], vdd = [3.0]}} 7 locked.toml
} -returnCodes error -result {limits: garbled inline table on line 7 of locked.toml: {temp = [-40, hot], vdd = [3.0]}}

# the engine's points are sign-off's points

tcltest::test points-1.1 {every corner at every combination and the tt corner's own point, 43 in all} -body {
    set points [amplifier::points $corners $combinations]
    set labels [lmap point $points {dict get $point label}]
    list [llength $points] [llength [lsort -unique $labels]] [lindex $labels end] [lindex $labels 0]
} -result {43 43 tt_27_3v3 tt_m40_3v0}

tcltest::test points-1.2 {ss with low res and cap is evaluated at 125 C, where the corner pairs them} -body {
    set found {}
    foreach point [amplifier::points $corners $combinations] {
        if {[dict get $point label] eq "ss_cold_125_3v6"} {
            set found [list [dict get $point process] [dict get $point res] [dict get $point cap] [dict get $point temp] [dict get $point vdd]]
        }
    }
    set found
} -result {ss low low 125 3.6}

tcltest::test points-1.3 {the predictions hold every point, and the worst is taken over all of them} -body {
    set labels [lmap point [amplifier::points $corners $combinations] {dict get $point label}]
    list [expr {[lsort [dict keys [dict get $predicted figures]]] eq [lsort $labels]}] \
        [expr {[lsort [dict keys [dict get $predicted points]]] eq [lsort $labels]}] \
        [expr {[dict get $predicted worst phase_margin corner] in $labels}]
} -result {1 1 1}

tcltest::test points-1.4 {the worst phase margin is the least of all predicted points} -body {
    set least [tcl::mathfunc::min {*}[lmap {label figures} [dict get $predicted figures] {dict get $figures phase_margin}]]
    expr {$least == [dict get $predicted worst phase_margin value]}
} -result 1

# predictions against a hand calculation on the table values, at tt, 27 C, 3.0 V

tcltest::test hand-1.1 {unity-gain frequency against gm1 / (2 pi Cc), within a ratio of 1.25} -body {
    set ipair [dict get $sizes currents ipair]
    set width [dict get $sizes pair w]
    # tail near 0.9 V plus |vgs| 1.35 V, first-stage outputs near 1.0 V
    set pair [gmid::lookup pfet_g5v0d10v5 tt 27 1 1.25 0.75 id [expr {$ipair / $width}]]
    set cc [dict get $sizes passives cc]
    set c [passives::value nominal 27 $cc]
    set hand [expr {[dict get $pair gm] * $width / (2 * acos(-1) * $c) / 1e6}]
    set ratio [expr {[figure tt_27_3v0 unity_gain_freq] / $hand}]
    expr {$ratio >= 1 / 1.25 && $ratio <= 1.25 ? "within" : "ratio $ratio, hand $hand MHz"}
} -result within

tcltest::test hand-1.2 {DC gain against the product of the two stages' gm/gds, within 3 dB} -body {
    set ipair [dict get $sizes currents ipair]
    set iq [dict get $sizes currents iq]
    set pair [gmid::lookup pfet_g5v0d10v5 tt 27 1 1.25 0.75 id [expr {$ipair / [dict get $sizes pair w]}]]
    set sink [gmid::lookup nfet_g5v0d10v5 tt 27 2 1.0 0 id [expr {$ipair / [dict get $sizes sink w]}]]
    set n [gmid::lookup nfet_g5v0d10v5 tt 27 1 0.9 0 id [expr {$iq / [dict get $sizes output_n w]}]]
    set p [gmid::lookup pfet_g5v0d10v5 tt 27 1 2.1 0 id [expr {$iq / [dict get $sizes output_p w]}]]
    set first [expr {[dict get $pair gm] * [dict get $sizes pair w]
        / ([dict get $pair gds] * [dict get $sizes pair w] + [dict get $sink gds] * [dict get $sizes sink w])}]
    # the mirror adds the sense device's share, and each output sees its sensing resistor
    set rs [dict get $sizes passives rs]
    set gm2 [expr {[dict get $n gm] * [dict get $sizes output_n w]
        * (1.0 + double([dict get $sizes output_p fingers]) / [dict get $sizes mirror_diode fingers]
        * [dict get $sizes sense fingers] / [dict get $sizes output_n fingers])}]
    set load [expr {[dict get $n gds] * [dict get $sizes output_n w] + [dict get $p gds] * [dict get $sizes output_p w]
        + 1.0 / [passives::resistance nominal 27 [dict get $rs w] [dict get $rs l]]}]
    set hand [expr {20 * log10($first * $gm2 / $load)}]
    set difference [expr {[figure tt_27_3v0 dc_gain] - $hand}]
    expr {abs($difference) <= 3 ? "within" : "difference $difference dB, hand $hand dB"}
} -result within

tcltest::test hand-1.3 {ngspice operating point of the op bench at tt: saturation and supply current} -body {
    set cm [dict get $spec source_cm]
    set result [lindex [opcheck::run $bench {process tt res nominal cap nominal} [list [list 27 3.0 $cm $cm]] \
        [file join $scratch op]] 0]
    set outside [opcheck::unsaturated $result [opcheck::transistors $bench] 0.0]
    set predicted_current [expr {[figure tt_27_3v0 supply_current] * 1e-3}]
    list $outside [opcheck::within [dict get $result supply] $predicted_current 0.3]
} -result {{} 1}

# unity-gain feedback from the outputs near vdd: the pmos pair is cut off, the first stage, the sense devices and the
# fold carry nothing, so nothing drives the outputs down. The amplifier stays there; this case holds that miss
# (rimfire:unity_gain_start in the pending list) and fails once a start-up brings the outputs back to vocm.
proc unity_gain_from {name start process temp vdd} {
    global netlist scratch spec
    set vocm [dict get $spec vocm]
    set lines [spice::section $process nominal nominal]
    lappend lines ".temp $temp" ".include $netlist" "vdd vdd 0 $vdd" "vddo vddo 0 $vdd" "vss vss 0 0" "vocm vocm 0 $vocm" \
        "vpd pd 0 0" "ibias vdd ibias [dict get $spec ibias_ua]u" "cl1 voutp 0 [dict get $spec load_pf]p" \
        "cl2 voutn 0 [dict get $spec load_pf]p" "x1 voutn voutp voutp voutn vocm ibias pd vdd vddo vss adc_driver" \
        ".ic v(voutp)=$start v(voutn)=$start" ".control" "tran 20n 10u uic" "meas tran vp find v(voutp) at=10u" \
        "meas tran vn find v(voutn) at=10u" "echo final \$&vp \$&vn" ".endc" ".end"
    set log [spice::run [file join $scratch start $name] start "* unity-gain start from $start V\n[join $lines \n]\n"]
    if {![regexp -line {^final\s+(\S+)\s+(\S+)\s*$} $log -> p n] || ![string is double -strict $p] || ![string is double -strict $n]} {
        error "no final output voltages in the transient from $start V"
    }
    return [list $p $n]
}

tcltest::test start-1.1 {in unity-gain feedback from the outputs at vocm the amplifier settles within 20 mV of vocm} -body {
    lassign [unity_gain_from vocm [dict get $spec vocm] tt 27 3.3] p n
    expr {abs(($p + $n) / 2 - [dict get $spec vocm]) < 0.02}
} -result 1

tcltest::test start-1.2 {listed miss: from the outputs at 2.8 V it stays with the outputs above 2.5 V, at tt and at ss, 125 C} -body {
    set high {}
    foreach {name process temp vdd} {tt tt 27 3.3 ss ss 125 3.0} {
        lassign [unity_gain_from $name 2.8 $process $temp $vdd] p n
        lappend high [expr {$p > 2.5 && $n > 2.5}]
    }
    set high
} -result {1 1}

# the operating-point check itself

set devices {{ma g tt_model} {mb pd tt_model}}

proc log_with {vds} {
    return "applied 3.0 0.65 1.15\nsupply -1e-3 -1e-3\noutput 1.4 0.4\ndevice ma $vds 0.2 1e-5\ndevice mb 0.01 0.2 1e-9\n"
}

tcltest::test opcheck-1.1 {a device just inside the margin above its vdsat fails, just past it passes} -body {
    list [opcheck::unsaturated [opcheck::parse [log_with 0.249] $devices] $devices 0.05] \
        [opcheck::unsaturated [opcheck::parse [log_with 0.251] $devices] $devices 0.05]
} -result {{{ma 0.249 0.2}} {}}

tcltest::test opcheck-1.2 {supply current just past 30 % above and below the prediction} -body {
    list [opcheck::within 1.301 1.0 0.3] [opcheck::within 1.299 1.0 0.3] \
        [opcheck::within 0.699 1.0 0.3] [opcheck::within 0.701 1.0 0.3]
} -result {0 1 0 1}

tcltest::test opcheck-1.3 {a device missing from the ngspice output fails} -body {
    opcheck::parse "applied 3.0 0.65 1.15\nsupply -1e-3 -1e-3\noutput 1.4 0.4\ndevice ma 0.5 0.2 1e-5\n" $devices
} -returnCodes error -result {opcheck: no operating point of mb in the ngspice output}

tcltest::test opcheck-1.4 {a garbled device line fails} -body {
    opcheck::parse "applied 3.0 0.65 1.15\nsupply -1e-3 -1e-3\noutput 1.4 0.4\ndevice ma 0.5 nan 1e-5\ndevice mb 0.5 0.2 1e-9\n" $devices
} -returnCodes error -result {opcheck: garbled device line 'device ma 0.5 nan 1e-5'}

tcltest::test opcheck-1.5 {output without a supply line fails} -body {
    opcheck::parse "applied 3.0 0.65 1.15\noutput 1.4 0.4\ndevice ma 0.5 0.2 1e-5\ndevice mb 0.5 0.2 1e-9\n" $devices
} -returnCodes error -result {opcheck: no supply line in the ngspice output}

tcltest::test opcheck-1.6 {a missing netlist fails} -body {
    opcheck::transistors [file join $cases no_such_netlist.spice]
} -returnCodes error -match glob -result {opcheck: no netlist at *}

proc condition_log {temp vsp} {
    set text "Doing analysis at TEMP = -40.000000 and TNOM = 27.000000\n"
    append text "condition 0\napplied 3.0 0.65 1.15\nsupply -1e-3 -1e-3\noutput 1.4 0.4\ndevice ma 0.5 0.2 1e-5\ndevice mb 0.01 0.2 1e-9\n"
    append text "Doing analysis at TEMP = $temp and TNOM = 27.000000\n"
    append text "condition 1\napplied 3.0 $vsp 0.65\nsupply -1e-3 -1e-3\noutput 0.4 1.4\ndevice ma 0.5 0.2 1e-5\ndevice mb 0.01 0.2 1e-9\n"
    return $text
}

tcltest::test opcheck-1.11 {each part of the output is held against its own condition} -body {
    set conditions {{-40 3.0 0.65 1.15} {125 3.0 1.15 0.65}}
    set result [opcheck::results [condition_log 125.000000 1.15] $conditions $devices]
    list [llength $result] [dict get [lindex $result 1] output]
} -result {2 {0.4 1.4}}

tcltest::test opcheck-1.12 {a condition whose temperature was not applied fails} -body {
    opcheck::results [condition_log -40.000000 1.15] {{-40 3.0 0.65 1.15} {125 3.0 1.15 0.65}} $devices
} -returnCodes error -result {opcheck: condition 1 ran at -40.000000, 3.0, 1.15, 0.65, not at 125, 3.0, 1.15, 0.65}

tcltest::test opcheck-1.13 {a condition whose source was not applied fails} -body {
    opcheck::results [condition_log 125.000000 0.9] {{-40 3.0 0.65 1.15} {125 3.0 1.15 0.65}} $devices
} -returnCodes error -result {opcheck: condition 1 ran at 125.000000, 3.0, 0.9, 0.65, not at 125, 3.0, 1.15, 0.65}

tcltest::test opcheck-1.14 {an output with an operating point missing fails} -body {
    opcheck::results [condition_log 125.000000 1.15] {{-40 3.0 0.65 1.15} {125 3.0 1.15 0.65} {27 3.3 0.9 0.9}} $devices
} -returnCodes error -result {opcheck: 2 of 3 operating points in the ngspice output}

tcltest::test opcheck-1.7 {a missing bench deck fails} -body {
    opcheck::deck [file join $cases no_such_bench.spice] {process tt res nominal cap nominal} {{27 3.0 0.9 0.9}}
} -returnCodes error -match glob -result {opcheck: no bench deck at *}

tcltest::test opcheck-1.8 {the kit has no section of a made-up process} -body {
    spice::section nokit high high
} -returnCodes error -match glob -result {spice: no section nokit in *}

tcltest::test opcheck-1.9 {res high with typical cap is no section of the kit} -body {
    spice::section ss high nominal
} -returnCodes error -result {spice: the kit has no section of res high with cap nominal}

tcltest::test opcheck-1.10 {a section takes the corner's passive parameters and the process's devices} -body {
    set lines [spice::section sf high low]
    list [llength [lsearch -all -glob $lines *parameters_fet_sf.spice]] [llength [lsearch -all -glob $lines *parameters_res_high.spice]] \
        [llength [lsearch -all -glob $lines *parameters_cap_low.spice]] [llength [lsearch -all -glob $lines *res_high__cap_low.spice]] \
        [llength [lsearch -all -glob $lines *_nom.spice]] [llength [lsearch -all -glob $lines *typical*]]
} -result {1 1 1 1 0 0}

# headroom

# ngspice's own operating point of the op bench at every corner of sign-off, at the ends of temperature and supply,
# with the outputs driven to both ends of the swing by a DC input through the gain of 2
tcltest::test headroom-1.1 {every device but the power-down switches has vds of vdsat plus 50 mV in simulation} -body {
    set swing [dict get $spec swing]
    set step [expr {([lindex $swing 1] - [lindex $swing 0]) / 2.0 / [dict get $spec gain]}]
    set cm [dict get $spec source_cm]
    set conditions {}
    foreach temp [list [tcl::mathfunc::min {*}[dict get $combinations temp]] [tcl::mathfunc::max {*}[dict get $combinations temp]]] {
        foreach vdd [list [tcl::mathfunc::min {*}[dict get $combinations vdd]] [tcl::mathfunc::max {*}[dict get $combinations vdd]]] {
            foreach sign {1 -1} {
                lappend conditions [list $temp $vdd [expr {$cm - $sign * $step}] [expr {$cm + $sign * $step}]]
            }
        }
    }
    set devices [opcheck::transistors $bench]
    set failed {}
    set runs 0
    foreach corner $corners {
        set results [opcheck::run $bench $corner $conditions [file join $scratch headroom [dict get $corner name]]]
        foreach condition $conditions result $results {
            lassign $condition temp vdd vsp
            set where "[dict get $corner name] $temp C $vdd V, vsp $vsp V"
            lassign [dict get $result output] voutp voutn
            set wanted [expr {$vsp < $cm ? 1.0 : -1.0}]
            if {abs(($voutp - $voutn) / $wanted - 1.0) > 0.02} {
                lappend failed "$where: differential output [format %.3f [expr {$voutp - $voutn}]] V"
            }
            foreach device [opcheck::unsaturated $result $devices [amplifier::choice saturation_margin]] {
                lappend failed "$where: $device"
            }
            incr runs
        }
    }
    list $runs $failed
} -result {56 {}}

tcltest::test headroom-1.2 {a supply too low for the mirror cascodes fails with the device and the corner} -body {
    amplifier::headroom $spec $sizes ss -40 2.6 0.4
} -returnCodes error -match regexp -result {^headroom: mirror_cascode leaves saturation at ss, -40 C, 2.6 V, output 0.4 V}

# bad input

proc size_with {changes} {
    global spec
    set changed $spec
    foreach {key value} $changes {
        if {$value eq "-"} {
            dict unset changed {*}$key
        } else {
            dict set changed {*}$key $value
        }
    }
    global corners combinations
    amplifier::size $changed $corners $combinations
}

tcltest::test input-1.1 {a missing specification key stops the engine} -body {
    size_with {gain -}
} -returnCodes error -result {spec: missing key gain}

tcltest::test input-1.2 {a missing limit stops the engine} -body {
    size_with {{limits settling} -}
} -returnCodes error -result {spec: missing key limits.settling}

tcltest::test input-1.3 {an unknown corner stops the engine} -body {
    amplifier::predict $spec $sizes {corner nokit process nokit res nominal cap nominal temp 27 vdd 3.3 label nokit_27_3v3}
} -returnCodes error -match glob -result {*corner nokit is not a table corner*}

tcltest::test input-1.4 {a target that no size can meet stops the engine} -body {
    size_with {{limits unity_gain_freq min} 3000}
} -returnCodes error -match glob -result {no mirror diode puts the mirror pole at 3.0 times the fastest unity-gain frequency*}

tcltest::test input-1.5 {a missing table stops the engine} -setup {
    set saved $gmid::folder
    set gmid::folder [file join $scratch no_tables]
    array unset gmid::tables
} -body {
    size_with {}
} -cleanup {
    set gmid::folder $saved
    array unset gmid::tables
} -returnCodes error -match glob -result {*no table at *no_tables*}

# written files

# a regression guard: the predictions against the fixture of an earlier build, which shows a change and not whether a
# figure is right (make compare holds that); the fixture is renewed only in a commit of its own that gives the reason

tcltest::test fixture-1.1 {make size predicts every figure at every point within 0.1 deg, 0.1 dB or 0.1 % of the fixture} -body {
    set fixture [compare::prediction [file join $cases adc_driver.predicted.tcl]]
    compare::moved [limits::read $limits_file] $fixture [compare::prediction [file join $design_folder adc_driver.predicted.tcl]]
} -result {}

tcltest::test fixture-1.2 {a missing or garbled fixture fails} -body {
    set garbled [file join $scratch garbled_fixture.tcl]
    set out [open $garbled w]
    puts $out "points \{"
    close $out
    list [catch {compare::prediction [file join $scratch no_fixture.tcl]} one] [catch {compare::prediction $garbled} two] $two
} -match glob -result {1 1 {compare: garbled predicted file *garbled_fixture.tcl}}

# output common mode

tcltest::test cm-1.3 {the centred tail leaves the settled error within 1.5 mV of symmetric over the sign-off points} -body {
    set points [amplifier::points $corners $combinations]
    set errors [amplifier::common_mode_errors $spec $sizes $points 0.0]
    set high [tcl::mathfunc::max {*}$errors]
    set low [tcl::mathfunc::min {*}$errors]
    list [expr {$high > 0 && $low < 0}] [expr {abs($high + $low) / 2 < 1.5e-3}]
} -result {1 1}

tcltest::test cm-1.4 {the settled common mode moves by less than 0.1 mV in a third pass} -body {
    set two [dict get [amplifier::settled $spec $sizes sf 125 3.0 2] vocm_error]
    set three [dict get [amplifier::settled $spec $sizes sf 125 3.0 3] vocm_error]
    expr {abs($three - $two) < 1e-4}
} -result 1

tcltest::test cm-1.5 {a tail 10 % too large, with 5 % of range, cannot be centred and says so; with 20 % it can} -setup {
    set saved $amplifier::choices
} -body {
    set large $sizes
    dict set large cm_tail fingers [expr {1.1 * [dict get $sizes cm_tail fingers]}]
    dict set large cm_tail w [expr {1.1 * [dict get $sizes cm_tail w]}]
    set points [lrange [amplifier::points $corners $combinations] 0 5]
    dict set amplifier::choices cm_centre_range 0.2
    set fingers [dict get [amplifier::centre_common_mode $spec $large $points] cm_tail fingers]
    dict set amplifier::choices cm_centre_range 0.05
    list [expr {$fingers < [dict get $large cm_tail fingers]}] [catch {amplifier::centre_common_mode $spec $large $points} message] $message
} -cleanup {
    set amplifier::choices $saved
} -match glob -result {1 1 {the common-mode tail cannot centre the output common-mode error: it would need -* % of its current}}

tcltest::test iq-1.1 {the sink and reference fingers put the quiescent current within 3 % of the engine's target} -body {
    set target [dict get $predicted targets iq_a]
    set iq [dict get $sizes currents iq]
    list [expr {abs($iq / $target - 1.0) < 0.03}] [expr {[dict get $sizes sink fingers] >= 1}]
} -result {1 1}

tcltest::test size-1.1 {Cc that has not settled within the pass limit stops the engine} -setup {
    set saved $amplifier::choices
    dict set amplifier::choices cc_passes 2
} -body {
    size_with {}
} -cleanup {
    set amplifier::choices $saved
} -returnCodes error -match glob -result {Cc has not settled in 2 passes: * F asks for * F}

tcltest::test size-1.2 {a loop capacitor that no choice can give its margin names the best margin found} -setup {
    set saved $amplifier::choices
    dict set amplifier::choices pm_target 85.0
} -body {
    set points [lrange [amplifier::points $corners $combinations] 0 0]
    amplifier::choose_capacitor $spec $sizes ccm cm $points
} -cleanup {
    set amplifier::choices $saved
} -returnCodes error -match regexp -result {^no ccm of the choices gives the cm loop a margin of 85.0 deg at tt_m40_3v0 \(at most [0-9.]+ deg, with [0-9.]+ um\)$}

tcltest::test writer-1.1 {every kit transistor carries mult beside an equal m, no own subcircuit is multiplied} -body {
    set bad {}
    foreach line [opcheck::cards $netlist] {
        if {[regexp -nocase {^x\S+\s.*sky130_fd_pr__[np]fet} $line]} {
            if {![regexp {mult=(\d+) m=(\d+)\s*$} $line -> mult m] || $mult != $m} {
                lappend bad $line
            }
        } elseif {[regexp -nocase {^x.*\madc_driver\M.*\mm=} $line]} {
            lappend bad $line
        }
    }
    set bad
} -result {}

tcltest::test writer-1.4 {xschem's netlist of the generated schematic holds the devices of the engine's own netlist} -body {
    set sets {}
    foreach path [list $netlist [file join $design_folder adc_driver.spice]] {
        set devices {}
        foreach line [opcheck::cards $path] {
            if {![regexp -nocase {^x(\S+)\s+(.*)$} $line -> name rest]} continue
            set words [regexp -all -inline {\S+} [string tolower $rest]]
            set model [lsearch -glob $words sky130_fd_pr__*]
            set nets [lrange $words 0 $model-1]
            # a resistor or capacitor reads the same either way round
            if {![string match *fet* [lindex $words $model]]} {
                set nets [concat [lsort [lrange $nets 0 1]] [lrange $nets 2 end]]
            }
            lappend devices [list [string tolower $name] $nets [lindex $words $model] [lsort [lrange $words $model+1 end]]]
        }
        lappend sets [lsort $devices]
    }
    lassign $sets drawn written
    list [llength $written] [expr {$drawn eq $written ? "same" : "different"}]
} -result {56 same}

tcltest::test writer-1.2 {finger widths are at most 5 um and the pair's fingers fill the common-centroid rows} -body {
    set bad {}
    dict for {role entry} $sizes {
        if {![dict exists $entry device]} continue
        set finger [expr {double([dict get $entry w]) / [dict get $entry fingers]}]
        if {$finger > 5.0 + 1e-9} {
            lappend bad $role
        }
    }
    lappend bad [expr {[dict get $sizes pair fingers] % 4}]
} -result 0

# xschem's netlist is drawn from the schematic, so it is a second source for the sizes that the layout reads
proc drawn_devices {path} {
    set found [dict create]
    foreach card [opcheck::cards $path] {
        if {![regexp -nocase {^x(\S+)\s.*\msky130_fd_pr__(\S+)\s+(.*)$} $card -> name model parameters]} {
            continue
        }
        set values [dict create model $model]
        foreach word [regexp -all -inline {\S+} $parameters] {
            if {[regexp {^(\w+)=(\S+)$} $word -> key value]} {
                dict set values [string tolower $key] $value
            }
        }
        dict set found [string tolower $name] $values
    }
    return $found
}

# every device and passive of a drawn netlist against the sizes, and the groups that the layout reads
proc against_sizes {path sizes groups} {
    set drawn [drawn_devices $path]
    set bad {}
    foreach {name d g s b role} [writer::devices] {
        set entry [dict get $sizes $role]
        if {![dict exists $drawn $name]} {
            lappend bad "$name missing"
            continue
        }
        set device [dict get $drawn $name]
        if {[dict get $device model] ne [dict get $entry device] || [dict get $device mult] != [dict get $entry fingers]
                || abs([dict get $device w] * [dict get $device mult] / [dict get $entry w] - 1) > 1e-6
                || [dict get $device l] != [dict get $entry l]} {
            lappend bad $name
        }
    }
    foreach {name kind a b entry} [writer::passive_list [dict get $sizes passives]] {
        if {![dict exists $drawn $name]} {
            lappend bad "$name missing"
            continue
        }
        set device [dict get $drawn $name]
        if {[dict get $device w] != [dict get $entry w] || [dict get $device l] != [dict get $entry l]} {
            lappend bad $name
        }
    }
    dict for {group entry} $groups {
        dict for {member device} [dict get $entry devices] {
            set found [dict get $drawn $member]
            if {[dict get $device fingers] != [dict get $found mult] || [dict get $entry l] != [dict get $found l]
                    || abs([dict get $entry finger] / [dict get $found w] - 1) > 1e-6} {
                lappend bad $group
            }
        }
    }
    return [list [dict size $drawn] [lsort -unique $bad]]
}

set groups_entry [dict get [read_dict [file join $design_folder adc_driver.sizes.tcl]] groups]

tcltest::test writer-1.3 {xschem's netlist holds every device and passive at the engine's sizes, and the layout's groups} -body {
    against_sizes $netlist $sizes $groups_entry
} -result {56 {}}

tcltest::test writer-1.5 {a drawn output NMOS one finger short and a group entry of other fingers are found} -body {
    set in [open $netlist]
    set text [read $in]
    close $in
    set fingers [dict get $sizes output_n fingers]
    set short [expr {$fingers - 1}]
    set cards [lmap card [spice::cards $text] {
        expr {[string match -nocase "xmn1 *" $card] ? [string map [list mult=$fingers mult=$short m=$fingers m=$short] $card] : $card}
    }]
    set path [file join $scratch short.spice]
    set out [open $path w]
    puts $out [join $cards \n]
    close $out
    set other $groups_entry
    dict set other input_pair devices m1 fingers [expr {[dict get $groups_entry input_pair devices m1 fingers] + 4}]
    list [lindex [against_sizes $path $sizes $groups_entry] 1] [lindex [against_sizes $netlist $sizes $other] 1]
} -result {{mn1 output_1} input_pair}

tcltest::test writer-1.6 {a group of two lengths stops the engine with its name} -body {
    set other $sizes
    dict set other sense l 2
    writer::layout_groups $other
} -returnCodes error -match glob -result {writer: group output_1 holds devices of other kinds, lengths, finger widths or bulks*}

tcltest::test margin-1.1 {the smallest margin among the crossings is reported, in both orders} -body {
    list [amplifier::margin {{1e6 70.0} {2e7 40.0}} common-mode tt_27] \
        [amplifier::margin {{1e6 40.0} {2e7 70.0}} common-mode tt_27] \
        [amplifier::margin {{1e5 80.0} {1e6 75.0} {3e7 30.0}} common-mode tt_27]
} -result {40.0 40.0 30.0}

tcltest::test margin-1.2 {a loop with no unity crossing fails with the loop's name} -body {
    amplifier::margin {} quiescent-current tt_27
} -returnCodes error -result {the quiescent-current loop has no unity crossing from 1 kHz to 1 GHz at tt_27}

tcltest::test margin-1.3 {the crossing of a one-pole loop of gain 100 and pole 100 kHz: 10 MHz, 90.6 deg} -body {
    set c [mna::circuit]
    mna::fix c 0 0
    mna::resistor c cm_break 0 10e3
    mna::capacitance c cm_break 0 [expr {1.0 / (2 * acos(-1) * 1e5 * 10e3)}]
    mna::transconductance c cm_break 0 y 0 1e-2
    mna::source c vprobe cm_break y 0
    mna::inject c iprobe cm_break 0
    set found [amplifier::crossings $c cm]
    lassign [lindex $found 0] frequency margin
    # |T| = 1 at 100 kHz x sqrt(100^2 - 1), margin 180 - atan(f / 100 kHz)
    set expected [expr {1e5 * sqrt(9999.0)}]
    set hand_margin [expr {180.0 - atan($expected / 1e5) * 180 / acos(-1)}]
    list [llength $found] [expr {abs($frequency / $expected - 1) < 1e-3}] [expr {abs($margin - $hand_margin) < 0.1}]
} -result {1 1 1}

# small-signal solver: a one-pole loop of known gain through a Tian probe

tcltest::test mna-1.1 {Tian probe on a one-pole loop against gm R / (1 + s R C)} -body {
    set c [mna::circuit]
    mna::fix c 0 0
    mna::resistor c x 0 10e3
    mna::capacitance c x 0 1e-12
    mna::transconductance c x 0 y 0 1e-2
    mna::source c vprobe x y 0
    mna::inject c iprobe x 0
    set result {}
    foreach frequency {1e3 15.9155e6 1e9} {
        set omega [expr {2 * acos(-1) * $frequency}]
        set t [mna::tian $c $omega x]
        set expected [mna::cdiv {100.0 0.0} [list 1.0 [expr {$omega * 1e-8}]]]
        lappend result [expr {abs([mna::magnitude $t] / [mna::magnitude $expected] - 1) < 1e-3
            && abs([mna::phase $t] - [mna::phase $expected]) < 0.1}]
    }
    set result
} -result {1 1 1}

tcltest::test mna-1.2 {a floating node is a singular matrix} -body {
    set c [mna::circuit]
    mna::fix c 0 0
    mna::capacitance c x y 1e-12
    mna::inject c i x 1.0
    mna::solve $c 0.0
} -returnCodes error -match glob -result {mna: singular matrix*}

# a node a of 1 uS and 1 pF driven by 1 A, and a transconductance of 1 mS from a into node b of 1 kohm: the column of a
# pivots on row b below about 1.6 GHz and on its own row above
proc pivoting {} {
    set c [mna::circuit]
    mna::fix c 0 0
    mna::conductance c a 0 1e-6
    mna::capacitance c a 0 1e-12
    mna::transconductance c b 0 a 0 1e-3
    mna::resistor c b 0 1e3
    mna::inject c i a 1.0
    return $c
}

# v(a) = 1 / (g + j w C) and v(b) = -gm R v(a), the largest relative error of the two
proc pivoting_error {result frequency} {
    set omega [expr {2 * acos(-1) * $frequency}]
    set a [mna::cdiv {1.0 0.0} [list 1e-6 [expr {$omega * 1e-12}]]]
    set b [list [expr {-1.0 * [lindex $a 0]}] [expr {-1.0 * [lindex $a 1]}]]
    set worst 0.0
    foreach name {a b} expected [list $a $b] {
        set miss [mna::magnitude [mna::csub [dict get $result $name] $expected]]
        set worst [expr {max($worst, $miss / [mna::magnitude $expected])}]
    }
    return $worst
}

tcltest::test mna-2.1 {a compiled elimination whose pivot falls below a tenth of its column is not run; the pivots are picked again and compiled} -body {
    set c [pivoting]
    set before $mna::compiled
    set result {}
    foreach frequency {1.0 1e3 1e10 1e11 1.0} {
        set omega [expr {2 * acos(-1) * $frequency}]
        lappend result [expr {[pivoting_error [mna::solve $c $omega] $frequency] < 1e-12}] [expr {$mna::compiled - $before}]
    }
    set result
} -result {1 1 1 1 1 2 1 2 1 2}

tcltest::test mna-2.2 {a source's row, whose diagonal is zero, takes another row's pivot, compiled and picked alike} -body {
    set c [mna::circuit]
    mna::fix c 0 0
    mna::resistor c x 0 1e3
    mna::capacitance c x 0 1e-9
    mna::source c v x 0 2.0
    set result {}
    foreach omega {1e3 1e3 1e9} {
        set solved [mna::solve $c $omega]
        # the source holds x at 2 V, and its current is the load's, -(2 / R + j w C 2)
        lappend result [expr {abs([lindex [dict get $solved x] 0] - 2.0) < 1e-12
            && abs([lindex [dict get $solved i(v)] 0] + 2e-3) < 1e-15
            && abs([lindex [dict get $solved i(v)] 1] + $omega * 2e-9) < 1e-9 * $omega * 2e-9}]
    }
    set result
} -result {1 1 1}

# passives against the kit's own formula at 27 C

tcltest::test passives-1.1 {res_high_po of 1.41 um by 5 um within 3 % of rhead / (w + 0.156) + rsheet (l + 0.247) / w} -body {
    set hand [expr {345.8312 / (1.409 + 0.1558) + 317.3885 * (5 + 0.247) / 1.409}]
    set table [passives::resistance nominal 27 1.41 5]
    expr {abs($table / $hand - 1) < 0.03}
} -result 1

tcltest::test passives-1.2 {cap_mim_m3_1 of 20 um square within 2 % of 2 fF/um2 area and 0.19 fF/um edge} -body {
    set hand [expr {2.0e-15 * 19.975 ** 2 + 0.19e-15 * 4 * 19.975}]
    expr {abs([passives::capacitance nominal 27 20 20] / $hand - 1) < 0.02}
} -result 1

tcltest::test passives-1.3 {a width that the table does not hold is refused} -body {
    passives::resistance nominal 27 5.73 5
} -returnCodes error -result {passives: res_high_po has no tabulated width 5.73 um}

tcltest::test passives-1.4 {a garbled passives table fails} -setup {
    set saved $passives::folder
    set passives::folder [file join $cases passives_garbled]
    unset -nocomplain passives::values
} -body {
    passives::resistance nominal 27 1.41 5
} -cleanup {
    set passives::folder $saved
    unset -nocomplain passives::values
} -returnCodes error -match glob -result {garbled passives table *, line 3}

tcltest::test passives-1.5 {a missing passives table fails} -setup {
    set saved $passives::folder
    set passives::folder [file join $scratch no_passives]
    unset -nocomplain passives::values
} -body {
    passives::capacitance nominal 27 5 5
} -cleanup {
    set passives::folder $saved
    unset -nocomplain passives::values
} -returnCodes error -match glob -result {no passives table at *}

tcltest::test passives-1.6 {a Cc over 30 um a side is an array of equal units whose sum is the Cc of one square} -body {
    set cc [dict get $sizes passives cc]
    set one [passives::capacitance nominal 27 38.78 38.78]
    list [dict get $cc units] [expr {[dict get $cc w] <= 30}] [expr {abs([passives::value nominal 27 $cc] / $one - 1) < 0.01}] \
        [expr {[passives::value nominal 27 {w 5 l 5}] == [passives::capacitance nominal 27 5 5]}]
} -result {4 1 1 1}

# the output common-mode error under mismatch (finding M1)

# the hand values at tt, 27 C, 3.3 V: the CMFB pair's effective gm, the common-mode loop gain of the gain-of-2 circuit
# (twice the pair's gm, by the mirror ratio, times the output node's resistance to the sources) and the fold's gm
proc hand_cm {sizes tt} {
    global spec
    set op [amplifier::operate $spec $sizes tt 27 3.3 [dict get $spec vocm]]
    set ops [dict get $op ops]
    foreach role {cm_wide cm_narrow fold output_n output_p} {
        set gm($role) [expr {[dict get $ops $role gm] * [amplifier::width $role $sizes]}]
        set gds($role) [expr {[dict get $ops $role gds] * [amplifier::width $role $sizes]}]
    }
    set pair [expr {$gm(cm_wide) * $gm(cm_narrow) / ($gm(cm_wide) + $gm(cm_narrow))}]
    set values [amplifier::passive_values $sizes $tt]
    set r [expr {1.0 / (1.0 / ([dict get $values rf] + [dict get $values rin]) + $gds(output_n) + $gds(output_p))}]
    set t [expr {[dict get $sizes ratios mirror] * $pair * $r}]
    return [dict create pair $pair loop $t fold $gm(fold)]
}

tcltest::test mismatch-1.1 {by hand at tt: the pair's own threshold moves the output by T/(1+T), the fold diode's by gm_fold/gm_pair of that} -body {
    set tt [amplifier::nominal_point $corners]
    set result [amplifier::cm_sigma $spec $sizes $tt]
    set hand [hand_cm $sizes $tt]
    set closed [expr {[dict get $hand loop] / (1.0 + [dict get $hand loop])}]
    set pair [expr {abs([dict get $result devices mcw sensitivity]) / $closed}]
    set fold [expr {abs([dict get $result devices mf0 sensitivity]) / ([dict get $hand fold] / [dict get $hand pair] * $closed)}]
    list [expr {abs($pair - 1) < 0.05}] [expr {abs($fold - 1) < 0.05}] [expr {[dict get $hand loop] > 2}]
} -result {1 1 1}

tcltest::test mismatch-1.2 {the groups' parts add up to the sigma, every current-carrying device is in one group, and a switch in none} -body {
    set tt [amplifier::nominal_point $corners]
    set result [amplifier::cm_sigma $spec $sizes $tt]
    set sum 0.0
    dict for {group sigma} [dict get $result groups] {
        set sum [expr {$sum + $sigma * $sigma}]
    }
    set names [lmap device [amplifier::mismatch_devices] {lindex $device 0}]
    list [expr {abs(sqrt($sum) / [dict get $result sigma] - 1) < 1e-9}] [llength [dict keys [dict get $result devices]]] \
        [llength $names] [expr {"mx0" in $names}] [catch {amplifier::mismatch_group mx0} message] $message
} -match glob -result {1 * * 0 1 {mismatch: device mx0 is in no group of the breakdown}}

tcltest::test mismatch-1.3 {four times the area of the CMFB pair halves its devices' parts} -body {
    set tt [amplifier::nominal_point $corners]
    set before [dict get [amplifier::cm_sigma $spec $sizes $tt] devices mcn threshold_mv]
    set large $sizes
    dict set large cm_narrow l [expr {4 * [dict get $sizes cm_narrow l]}]
    expr {abs([amplifier::threshold_sigma cm_narrow $large] / $before - 0.5) < 1e-9}
} -result 1

tcltest::test mismatch-1.4 {the predicted file holds the sigma at every point and the candidates the engine tried} -body {
    set mismatch [dict get $predicted mismatch]
    list [expr {[dict size [dict get $mismatch cm_sigma_mv]] == [dict size [dict get $predicted points]]}] \
        [dict get $mismatch at] [expr {[dict get $mismatch cm_sigma_mv tt_27_3v3] <= 10.0}] \
        [expr {[llength [dict get $mismatch candidates]] >= 1}]
} -result {1 tt_27_3v3 1 1}

tcltest::cleanupTests
