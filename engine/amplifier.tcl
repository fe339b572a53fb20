namespace eval amplifier {
    variable smooth
    array set smooth {}
    variable rows
    array set rows {}
    # the bias and first stage of each sizes, point and supply
    variable stages
    array set stages {}
    # crossings of each loop by its small-signal circuit, which the capacitor's choice and the predictions share
    variable found
    array set found {}
    variable nmos nfet_g5v0d10v5
    variable pmos pfet_g5v0d10v5
    variable pi [expr {acos(-1)}]

    # design choices of the engine, none of them a limit
    variable choices {
        finger 5.0
        length {pair 1 sink 2 output 1 mirror 1 bias_n 2 bias_p 1 tail 1 iq 4 iq_ref 2 cmfb 1 fold 2 cm_cascode_diode 4 switch 0.5}
        ugf_margin 1.4
        slew_fraction 0.15
        cc_min 1.0e-12
        cc_over_c1 3.5
        mim_side_max 30
        cc_passes 20
        pair_gm_id 14.0
        offset_share 0.75
        output_gm_id 11.0
        pole_ratio 2.5
        mirror_pole_ratio 3.0
        mirror_gm_id 8.0
        sense_ratio 4
        mirror_ratio 2
        cmfb_ratio 4
        iq_sense_fingers 1
        iq_diode_fingers 1
        cm_cascode_bias_fingers 1
        cm_sigma_aim 8.0
        cm_sigma_most 10.0
        cm_candidates {
            {cmfb_ratio 4 iq_sense_fingers 1 iq_diode_fingers 1}
            {cmfb_ratio 3 iq_sense_fingers 1 iq_diode_fingers 1}
            {cmfb_ratio 3 iq_sense_fingers 2 iq_diode_fingers 2}
            {cmfb_ratio 2 iq_sense_fingers 2 iq_diode_fingers 2}
        }
        bias_gm_id 8.0
        sink_gm_id 8.0
        sink_range 6
        fold_gm_id 8.0
        cmfb_gm_id 12.0
        cm_centre_range 0.6
        cm_cascode_gm_id 20.0
        cm_cascode_diode_fingers 1
        cascode_gm_id 10.0
        cascode_bias_fingers 1
        bias_fingers_p 4
        rz_width 2.85
        rs_ohms 50e3
        rs_width 0.69
        rs_segments 4
        rq_ohms 2.5e3
        rq_width 0.69
        feedback_width 1.41
        cap_sides {5 6 7 8 10 12 14 17 20 24 28}
        pm_target 60.0
        saturation_margin 0.05
        switch_width 1.0
        wiring_finger_ff 1.4
        wiring_route_ff_per_um 0.12
        wiring_route_um 250
    }
}

# sign-off points: every corner of the limits file at every combination of temperature and supply, then each
# corner's own point where it is not among them
proc amplifier::points {corners combinations} {
    set points {}
    set labels {}
    foreach corner $corners {
        foreach temp [dict get $combinations temp] {
            foreach vdd [dict get $combinations vdd] {
                lappend points [point $corner $temp $vdd]
            }
        }
    }
    foreach corner $corners {
        set own [point $corner [dict get $corner temp] [dict get $corner vdd]]
        if {[dict get $own label] ni [lmap point $points {dict get $point label}]} {
            lappend points $own
        }
    }
    return $points
}

proc amplifier::point {corner temp vdd} {
    set point [dict create corner [dict get $corner name]]
    foreach key {process res cap} {
        dict set point $key [dict get $corner $key]
    }
    dict set point temp $temp
    dict set point vdd $vdd
    dict set point label [label [dict get $corner name] $temp $vdd]
    return $point
}

# one point of each corner and temperature, for the steps whose devices do not see the supply
proc amplifier::sites {points} {
    set sites {}
    set seen {}
    foreach point $points {
        set label [label [dict get $point corner] [dict get $point temp]]
        if {$label ni $seen} {
            lappend seen $label
            lappend sites [dict replace $point label $label vdd ""]
        }
    }
    return $sites
}

# corner, temperature and supply of each point by its label, as the predictions are written
proc amplifier::point_table {points} {
    set table [dict create]
    foreach point $points {
        dict set table [dict get $point label] [dict create corner [dict get $point corner] temp [dict get $point temp] \
            vdd [dict get $point vdd]]
    }
    return $table
}

proc amplifier::label {corner temp {vdd ""}} {
    set label ${corner}_[expr {$temp < 0 ? "m[expr {-$temp}]" : $temp}]
    if {$vdd ne ""} {
        append label _[string map {. v} [format %.1f $vdd]]
    }
    return $label
}

proc amplifier::choice {key} {
    variable choices
    return [dict get $choices {*}$key]
}

# a device of the tables at its current density or vgs
# A refusal names the device and the corner.
proc amplifier::device_point {role device process temp l vds vsb by value} {
    if {[catch {gmid::lookup $device $process $temp $l $vds $vsb $by $value} point]} {
        error "$role leaves the tables at $process, $temp C: $point"
    }
    return $point
}

# diode-connected device: vds equals vgs, by Newton steps on vgs - vds, whose slope is -gds/gm - 1
proc amplifier::diode {role device process temp l vsb density} {
    set vds 1.0
    for {set i 0} {$i < 8} {incr i} {
        set point [device_point $role $device $process $temp $l $vds $vsb id $density]
        set miss [expr {[dict get $point vgs] - $vds}]
        if {abs($miss) < 1e-9} {
            return $point
        }
        set vds [expr {$vds + $miss / (1.0 + [dict get $point gds] / [dict get $point gm])}]
    }
    error "$role: its diode voltage has not settled in 8 steps at $process, $temp C"
}

proc amplifier::width {role sizes} {
    return [expr {[dict get $sizes $role fingers] * [choice finger]}]
}

# wiring capacitance of first_p (and of first_n) from the floorplan: each finger on the net brings its contact
# column in li1 and metal1 and its share of the cell's metal2 track, about 1.4 fF by the kit's Magic extraction rules
# (5 um columns, 0.32 um tracks 0.5 um apart), and the top-level route, about 250 um of metal3 and metal4, about 0.12
# fF/um; roles not sized yet count nothing
proc amplifier::first_stage_wiring {sizes} {
    set fingers 0
    foreach role {pair sink output_n sense iq_sense} {
        if {[dict exists $sizes $role fingers]} {
            incr fingers [dict get $sizes $role fingers]
        }
    }
    return [expr {($fingers * [choice wiring_finger_ff] + [choice wiring_route_um] * [choice wiring_route_ff_per_um]) * 1e-15}]
}

proc amplifier::length_of {role sizes} {
    return [dict get $sizes $role l]
}

proc amplifier::kind {role sizes} {
    return [dict get $sizes $role device]
}

# device sizes from finger counts
proc amplifier::device {device l fingers} {
    if {$fingers < 1 || $fingers != int($fingers)} {
        error "a device needs a whole number of fingers, not $fingers"
    }
    return [dict create device $device l $l fingers [expr {int($fingers)}] w [expr {$fingers * [choice finger]}]]
}

proc amplifier::fingers_for {width} {
    return [expr {max(1, int(ceil($width / [choice finger] - 1e-9)))}]
}

proc amplifier::round_up {count step} {
    return [expr {int(ceil(double($count) / $step - 1e-9)) * $step}]
}

proc amplifier::blank {labels} {
    set result [dict create]
    foreach label $labels {
        dict set result $label {}
    }
    return $result
}

proc amplifier::limit {spec name bound} {
    if {![dict exists $spec limits $name $bound]} {
        error "spec: no $bound limit for $name"
    }
    return [dict get $spec limits $name $bound]
}

proc amplifier::require {spec keys} {
    foreach key $keys {
        if {![dict exists $spec {*}$key]} {
            error "spec: missing key [join $key .]"
        }
    }
}

proc amplifier::square {name side} {
    return [dict create model cap_mim_m3_1 w $side l $side]
}
