# The output common-mode error under mismatch, predicted from the Pelgrom fit of every device that carries a
# current. A threshold error of one device is a gate-voltage error in series with its gate, so it drives the current
# gm times the error from its drain to its source. The small-signal circuit of the offset bench (the gain-of-2
# circuit with the bias chain free, every loop closed, at DC) turns that current into an output common-mode error;
# the devices' errors are independent, so their variances add. This is the CMFB pair's balance of every current it
# must absorb: the tails, the quiescent-current loop that sets the output current, the mirror, the sense and fold
# ratios and the pair's own offset, each through the pair's gm and the common-mode loop gain of the circuit.
namespace eval amplifier {
    # the groups of the breakdown: every device of the netlist that carries current in the active state is in one
    variable mismatch_groups {
        bias {mb0 mb1 mb2 mb5 mb6 mb7 mb8 mb9 mt mct mcc}
        iq_loop {mq1 mq2 mqd mqm mqx}
        mirror {md1 md2 mp1 mp2}
        output {mn1 mn2 ms1 ms2}
        fold {mf0 mf1 mf2}
        cmfb {mcw mcn}
        sinks {msk1 msk2}
        pair {m1 m2}
        cascodes {mc1 mc2}
    }
}

# the group of a device of the netlist, or an error naming it
proc amplifier::mismatch_group {name} {
    variable mismatch_groups
    dict for {group members} $mismatch_groups {
        if {$name in $members} {
            return $group
        }
    }
    error "mismatch: device $name is in no group of the breakdown"
}

# the devices of the netlist that carry current in the active state, as {name d g s b role}; the power-down
# switches are off there
proc amplifier::mismatch_devices {} {
    set list {}
    foreach {name d g s b role} [writer::devices] {
        if {$role in {switch_n switch_p}} {
            continue
        }
        lappend list [list $name $d $g $s $b $role]
    }
    return $list
}

# the small-signal circuit of the offset bench at DC: the netlist's devices with the bias chain free, the
# compensation and sensing resistors, and the gain-of-2 feedback network to the sources (small-signal ground)
proc amplifier::mismatch_circuit {sizes op values} {
    set ops [dict get $op ops]
    set c [mna::circuit]
    foreach node {vdd vddo vss vocm} {
        mna::fix c $node 0.0
    }
    foreach device [mismatch_devices] {
        lassign $device name d g s b role
        if {![dict exists $ops $role]} {
            error "mismatch: no operating point of $role ($name)"
        }
        mna::mosfet c $d $g $s $b [dict get $ops $role] [width $role $sizes]
    }
    foreach {name kind a b entry} [writer::passive_list [dict get $sizes passives]] {
        if {$kind eq "res"} {
            mna::resistor c $a $b [dict get $values [regsub {[0-9]+$} $name {}]]
        }
    }
    mna::resistor c vinn vss [dict get $values rin]
    mna::resistor c vinp vss [dict get $values rin]
    mna::resistor c voutp vinn [dict get $values rf]
    mna::resistor c voutn vinp [dict get $values rf]
    return $c
}

# threshold sigma of one device in mV: the fit is of a pair, so one device has 1/sqrt(2) of it
proc amplifier::threshold_sigma {role sizes} {
    set area [expr {[width $role $sizes] * [length_of $role $sizes]}]
    return [expr {[gmid::pelgrom [kind $role $sizes]] / sqrt(2.0) / sqrt($area)}]
}

# the output common-mode error's sigma in mV at one point, with each device's and each group's part:
# {sigma S devices {NAME {group G sensitivity S_V_PER_V threshold_mv T part_mv P}} groups {GROUP SIGMA_MV}}
proc amplifier::cm_sigma {spec sizes point} {
    set op [operate $spec $sizes [dict get $point process] [dict get $point temp] [dict get $point vdd] [dict get $spec vocm]]
    set values [passive_values $sizes $point]
    set c [mismatch_circuit $sizes $op $values]
    set ops [dict get $op ops]
    set devices [mismatch_devices]
    # a current into a supply or vocm is taken by its source
    set fixed [dict keys [dict get $c fixed]]
    foreach device $devices {
        lassign $device name d g s
        foreach end {d s} {
            if {[set $end] ni $fixed} {
                mna::inject c ${name}_$end [set $end] 0.0
            }
        }
    }
    # one right-hand side a device: 1 V of threshold error drives gm from drain to source
    set variants {}
    foreach device $devices {
        lassign $device name d g s b role
        set gm [expr {[dict get $ops $role gm] * [width $role $sizes]}]
        set variant $c
        if {$d ni $fixed} {
            dict set variant currents ${name}_d [list $d [expr {-$gm}]]
        }
        if {$s ni $fixed} {
            dict set variant currents ${name}_s [list $s $gm]
        }
        lappend variants $variant
    }
    set solutions [mna::solve_all $c 0.0 $variants {voutp voutn}]
    set parts [dict create]
    set groups [dict create]
    set total 0.0
    foreach device $devices solution $solutions {
        lassign $device name d g s b role
        set cm [expr {([lindex [dict get $solution voutp] 0] + [lindex [dict get $solution voutn] 0]) / 2.0}]
        set threshold [threshold_sigma $role $sizes]
        set part [expr {$cm * $threshold}]
        set group [mismatch_group $name]
        dict set parts $name [dict create group $group sensitivity $cm threshold_mv $threshold part_mv $part]
        set before [expr {[dict exists $groups $group] ? [dict get $groups $group] : 0.0}]
        dict set groups $group [expr {$before + $part * $part}]
        set total [expr {$total + $part * $part}]
    }
    return [dict create sigma [expr {sqrt($total)}] devices $parts \
        groups [dict map {group variance} $groups {expr {sqrt($variance)}}]]
}

# the output common-mode error's sigma at every point, in mV, by label
proc amplifier::cm_sigmas {spec sizes points} {
    set sigmas [dict create]
    foreach point $points {
        dict set sigmas [dict get $point label] [dict get [cm_sigma $spec $sizes $point] sigma]
    }
    return $sigmas
}
