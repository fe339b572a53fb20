# passive values at one point of sign-off, with its res and cap states
proc amplifier::passive_values {sizes point} {
    set res [dict get $point res]
    set cap [dict get $point cap]
    set temp [dict get $point temp]
    set values [dict create]
    dict for {name passive} [dict get $sizes passives] {
        set w [dict get $passive w]
        set l [dict get $passive l]
        if {[dict get $passive model] eq "res_high_po"} {
            dict set values $name [passives::resistance $res $temp $w $l]
        } else {
            dict set values $name [passives::value $cap $temp $passive]
        }
    }
    return $values
}

# small-signal circuit at an operating point
# Mode dm drives the inputs. Modes cm and iq close unity feedback and place a probe at cm_sense or at the
# sink_gate end of Rq. Mode series closes the gain-of-2 circuit with its input and feedback resistors and places a
# source of 1 V differential in series with the gates of the output stage (Mn, Ms and Mq).
proc amplifier::circuit {sizes op values load mode} {
    set ops [dict get $op ops]
    set c [mna::circuit]
    foreach node {vdd vddo vss bias_p bias_cmc bias_nc vocm} {
        mna::fix c $node 0.0
    }
    set stage_p first_p
    set stage_n first_n
    if {$mode eq "dm"} {
        mna::fix c vinp 0.5
        mna::fix c vinn -0.5
        set gate_p vinp
        set gate_n vinn
    } elseif {$mode eq "series"} {
        set gate_p vinp
        set gate_n vinn
        mna::resistor c vinn vss [dict get $values rin]
        mna::resistor c vinp vss [dict get $values rin]
        mna::resistor c voutp vinn [dict get $values rf]
        mna::resistor c voutn vinp [dict get $values rf]
        set stage_p stage_p
        set stage_n stage_n
        mna::source c vseries_p stage_p first_p 0.5
        mna::source c vseries_n stage_n first_n -0.5
    } else {
        set gate_p voutn
        set gate_n voutp
    }
    set w [dict create]
    dict for {role entry} $sizes {
        if {[dict exists $entry device]} {
            dict set w $role [width $role $sizes]
        }
    }
    set mos {{role d g s b} {
        upvar 1 c c ops ops w w
        mna::mosfet c $d $g $s $b [dict get $ops $role] [dict get $w $role]
    }}
    apply $mos tail tail bias_p vdd vdd
    apply $mos pair first_p $gate_p tail vdd
    apply $mos pair first_n $gate_n tail vdd
    apply $mos sink first_p sink_gate vss vss
    apply $mos sink first_n sink_gate vss vss
    apply $mos output_n voutp $stage_p vss vss
    apply $mos output_n voutn $stage_n vss vss
    apply $mos sense cascode_n $stage_p vss vss
    apply $mos sense cascode_p $stage_n vss vss
    apply $mos mirror_cascode mirror_n bias_nc cascode_n vss
    apply $mos mirror_cascode mirror_p bias_nc cascode_p vss
    apply $mos mirror_diode mirror_p mirror_p vdd vddo
    apply $mos mirror_diode mirror_n mirror_n vdd vddo
    apply $mos output_p voutp mirror_p vddo vddo
    apply $mos output_p voutn mirror_n vddo vddo
    apply $mos iq_sense iq_sense $stage_p vss vss
    apply $mos iq_sense iq_sense $stage_n vss vss
    apply $mos iq_diode iq_sense iq_sense vdd vdd
    apply $mos iq_mirror iq_ctrl iq_sense vdd vdd
    apply $mos iq_ref iq_ctrl iq_ctrl vss vss
    apply $mos cm_tail cm_mid bias_p vdd vdd
    apply $mos cm_cascode cm_tail bias_cmc cm_mid vdd
    apply $mos cm_wide cm_fold cm_sense cm_tail vdd
    apply $mos cm_narrow vss vocm cm_tail vdd
    apply $mos fold_diode cm_fold cm_fold vss vss
    apply $mos fold cascode_p cm_fold vss vss
    apply $mos fold cascode_n cm_fold vss vss

    # compensation, loop filters and sensing
    mna::capacitance c voutp czp [dict get $values cc]
    mna::capacitance c voutn czn [dict get $values cc]
    mna::resistor c czp first_p [dict get $values rz]
    mna::resistor c czn first_n [dict get $values rz]
    mna::capacitance c sink_gate vss [dict get $values cq]
    mna::capacitance c cm_tail vdd [dict get $values ccm]
    set rq_end [expr {$mode eq "iq" ? "iq_break" : "sink_gate"}]
    set rs_end [expr {$mode eq "cm" ? "cm_break" : "cm_sense"}]
    mna::resistor c iq_ctrl $rq_end [dict get $values rq]
    mna::resistor c voutp $rs_end [dict get $values rs]
    mna::resistor c voutn $rs_end [dict get $values rs]
    if {$mode eq "iq"} {
        mna::source c vprobe iq_break sink_gate 0.0
        mna::inject c iprobe iq_break 0.0
    } elseif {$mode eq "cm"} {
        mna::source c vprobe cm_break cm_sense 0.0
        mna::inject c iprobe cm_break 0.0
    }
    mna::capacitance c voutp vss $load
    mna::capacitance c voutn vss $load
    set wiring [first_stage_wiring $sizes]
    mna::capacitance c first_p vss $wiring
    mna::capacitance c first_n vss $wiring
    return $c
}

# gain of the loop at one frequency, as {re im}
proc amplifier::loop_gain {circuit mode frequency} {
    variable pi
    set omega [expr {2 * $pi * $frequency}]
    if {$mode eq "dm"} {
        set result [mna::solve $circuit $omega {voutp voutn}]
        return [mna::csub [dict get $result voutp] [dict get $result voutn]]
    }
    return [mna::tian $circuit $omega [expr {$mode eq "cm" ? "cm_break" : "iq_break"}]]
}

# every unity crossing from 1 kHz to 1 GHz with its phase margin
proc amplifier::crossings {circuit mode} {
    variable found
    if {![info exists found($mode,$circuit)]} {
        set found($mode,$circuit) [loopgain::search [list [namespace which loop_gain] $circuit $mode]]
    }
    return $found($mode,$circuit)
}

proc amplifier::margin {found loop label} {
    return [loopgain::margin $found "the $loop loop has no unity crossing from 1 kHz to 1 GHz at $label"]
}
