package require tcltest
tcltest::configure {*}$argv

set root [file normalize [file join [file dirname [info script]] ..]]
set cases [file join $root tests cases]
set scratch [file join $root build tests engine]
foreach library {gmid passives mna reduce amplifier operate loops distortion predict sizing writer spice opcheck limits} {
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

# predictions against a hand calculation on the table values, at tt, 27 C, 3.0 V

tcltest::test hand-1.1 {unity-gain frequency against gm1 / (2 pi Cc), within a ratio of 1.25} -body {
    set ipair [dict get $sizes currents ipair]
    set width [dict get $sizes pair w]
    # tail near 0.9 V plus |vgs| 1.35 V, first-stage outputs near 1.0 V
    set pair [gmid::lookup pfet_g5v0d10v5 tt 27 1 1.25 0.75 id [expr {$ipair / $width}]]
    set cc [dict get $sizes passives cc]
    set c [passives::capacitance nominal 27 [dict get $cc w] [dict get $cc l]]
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

tcltest::test hand-1.3 {ngspice operating point of the written netlist at tt: saturation and supply current} -body {
    set result [opcheck::run $netlist $sizes tt 27 3.0 [file join $scratch op]]
    set outside [opcheck::unsaturated $result [opcheck::transistors $netlist]]
    set predicted_current [expr {[figure tt_27_3v0 supply_current] * 1e-3}]
    list $outside [opcheck::within [dict get $result supply] $predicted_current 0.3]
} -result {{} 1}

# the operating-point check itself

set devices {{ma g tt_model} {mb pd tt_model}}

tcltest::test opcheck-1.1 {a device just below its vdsat is out of saturation, just above is in} -body {
    set log "supply -1e-3 -1e-3\ndevice ma 0.199 0.2 1e-5\ndevice mb 0.01 0.2 1e-9\n"
    set below [opcheck::unsaturated [opcheck::parse $log $devices] $devices]
    set log "supply -1e-3 -1e-3\ndevice ma 0.201 0.2 1e-5\ndevice mb 0.01 0.2 1e-9\n"
    list $below [opcheck::unsaturated [opcheck::parse $log $devices] $devices]
} -result {{{ma 0.199 0.2}} {}}

tcltest::test opcheck-1.2 {supply current just past 30 % above and below the prediction} -body {
    list [opcheck::within 1.301 1.0 0.3] [opcheck::within 1.299 1.0 0.3] \
        [opcheck::within 0.699 1.0 0.3] [opcheck::within 0.701 1.0 0.3]
} -result {0 1 0 1}

tcltest::test opcheck-1.3 {a device missing from the ngspice output fails} -body {
    opcheck::parse "supply -1e-3 -1e-3\ndevice ma 0.5 0.2 1e-5\n" $devices
} -returnCodes error -result {opcheck: no operating point of mb in the ngspice output}

tcltest::test opcheck-1.4 {a garbled device line fails} -body {
    opcheck::parse "supply -1e-3 -1e-3\ndevice ma 0.5 nan 1e-5\ndevice mb 0.5 0.2 1e-9\n" $devices
} -returnCodes error -result {opcheck: garbled device line 'device ma 0.5 nan 1e-5'}

tcltest::test opcheck-1.5 {output without a supply line fails} -body {
    opcheck::parse "device ma 0.5 0.2 1e-5\ndevice mb 0.5 0.2 1e-9\n" $devices
} -returnCodes error -result {opcheck: no supply line in the ngspice output}

tcltest::test opcheck-1.6 {a missing netlist fails} -body {
    opcheck::transistors [file join $cases no_such_netlist.spice]
} -returnCodes error -match glob -result {opcheck: no netlist at *}

# headroom

tcltest::test headroom-1.1 {every device is in saturation at the ends of the supply and of the swing} -body {
    set failed {}
    foreach process {tt ss ff sf fs} {
        foreach temp {-40 27 125} {
            foreach vdd {3.0 3.6} {
                foreach vout {0.4 1.4} {
                    if {[catch {amplifier::headroom $spec $sizes $process $temp $vdd $vout} message]} {
                        lappend failed $message
                    }
                }
            }
        }
    }
    set failed
} -result {}

tcltest::test headroom-1.2 {a supply too low for the tail fails with the device and the corner} -body {
    amplifier::headroom $spec $sizes ss -40 2.2 0.4
} -returnCodes error -match regexp -result {^headroom: tail leaves saturation at ss, -40 C, 2.2 V, output 0.4 V}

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
    amplifier::size $changed
}

tcltest::test input-1.1 {a missing specification key stops the engine} -body {
    size_with {gain -}
} -returnCodes error -result {spec: missing key gain}

tcltest::test input-1.2 {a missing limit stops the engine} -body {
    size_with {{limits settling} -}
} -returnCodes error -result {spec: missing key limits.settling}

tcltest::test input-1.3 {an unknown corner stops the engine} -body {
    amplifier::predict $spec $sizes nokit 27 3.3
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
} -result {46 same}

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

tcltest::test writer-1.3 {the input pair entry of the sizes file is the engine's pair} -body {
    set pair [dict get [read_dict [file join $design_folder adc_driver.sizes.tcl]] input_pair]
    list [dict get $pair fingers] [expr {[dict get $pair w] == [dict get $sizes pair w]}]
} -result [list [dict get $sizes pair fingers] 1]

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
    passives::resistance nominal 27 2.85 5
} -returnCodes error -result {passives: res_high_po has no tabulated width 2.85 um}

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

tcltest::cleanupTests
