# predicted figures at one point of sign-off
proc amplifier::predict {spec sizes point} {
    variable pi
    foreach key {corner process temp vdd} {
        set $key [dict get $point $key]
    }
    set label "$corner, $temp C, [format %.1f $vdd] V"
    set vocm [dict get $spec vocm]
    set op [operate $spec $sizes $process $temp $vdd $vocm]
    set values [passive_values $sizes $point]
    set load [expr {[dict get $spec load_pf] * 1e-12}]
    set ops [dict get $op ops]
    set pair_load [expr {[dict get $ops pair cgg] * [width pair $sizes]}]

    set dm [circuit $sizes $op $values [expr {$load + $pair_load}] dm]
    set dc [mna::magnitude [loop_gain $dm dm 0.0]]
    set main [crossings $dm dm]
    set cm [crossings [circuit $sizes $op $values $load cm] cm]
    set iq [crossings [circuit $sizes $op $values $load iq] iq]
    if {![llength $main]} {
        error "the main loop has no unity crossing from 1 kHz to 1 GHz at $label"
    }

    set figures [dict create]
    dict set figures dc_gain [expr {20.0 * log10($dc)}]
    dict set figures unity_gain_freq [expr {[lindex $main 0 0] / 1e6}]
    dict set figures phase_margin [margin $main main $label]
    dict set figures cm_phase_margin [margin $cm common-mode $label]
    dict set figures iq_phase_margin [margin $iq quiescent-current $label]
    dict set figures supply_current [expr {([dict get $op idd] + [dict get $op iddo]) * 1e3}]

    # slewing into Cc, then linear settling at the closed-loop bandwidth; a slewing side takes the whole tail
    # current less its own sink, half the tail
    set cc [dict get $values cc]
    set slew [expr {[dict get $op itail] / 2.0 / $cc}]
    set beta [expr {1.0 / (1.0 + [dict get $spec gain])}]
    set omega [expr {2 * $pi * $beta * [lindex $main 0 0]}]
    set step [expr {[dict get $spec step_vppd] / 2.0}]
    set band [expr {[dict get $spec settle_band] * $step}]
    set linear [expr {$slew / $omega}]
    if {$step > $linear} {
        set settle [expr {($step - $linear) / $slew + log($linear / $band) / $omega}]
    } else {
        set settle [expr {log($step / $band) / $omega}]
    }
    dict set figures slew_rate [expr {$slew / 1e6}]
    dict set figures settling [expr {$settle * 1e9}]

    # the output at the third harmonic for 1 V differential in series with the output stage's gates
    set tone [expr {[dict get $spec tone_khz] * 1e3}]
    set series [circuit $sizes $op $values $load series]
    set third [mna::solve $series [expr {2 * $pi * 3 * $tone}] {voutp voutn}]
    set gate3 [mna::magnitude [mna::csub [dict get $third voutp] [dict get $third voutn]]]
    dict set figures sfdr [distortion $spec $sizes $op $values $process $temp $vdd $gate3]

    # offset of the pair and of the sinks referred to the input
    set pair_sigma [expr {[gmid::pelgrom [kind pair $sizes]] / sqrt([width pair $sizes] * [length_of pair $sizes])}]
    set sink_sigma [expr {[gmid::pelgrom [kind sink $sizes]] / sqrt([width sink $sizes] * [length_of sink $sizes])}]
    set ratio [expr {[dict get $ops sink gm] * [width sink $sizes] / ([dict get $ops pair gm] * [width pair $sizes])}]
    dict set figures offset_sigma [expr {hypot($pair_sigma, $ratio * $sink_sigma)}]

    # the loop's currents are balanced with the outputs where the loop leaves them, not at vocm
    set settled [settled $spec $sizes $process $temp $vdd]
    dict set figures cm_error [expr {abs([dict get $settled vocm_error]) * 1e3}]
    dict set figures quiescent_current [expr {[dict get $op iq] * 1e6}]
    dict set figures iq_error [expr {abs([dict get $op iq] / [dict get $sizes currents iq] - 1.0) * 100.0}]
    return $figures
}
