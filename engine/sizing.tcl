# the smallest square capacitor of the choices whose loop meets the margin at every point
proc amplifier::choose_capacitor {spec sizes name mode points} {
    set target [choice pm_target]
    set load [expr {[dict get $spec load_pf] * 1e-12}]
    set needs [dict create]
    foreach point $points {
        set label [dict get $point label]
        set op [operate $spec $sizes [dict get $point process] [dict get $point temp] [dict get $point vdd] [dict get $spec vocm]]
        set chosen ""
        set best ""
        foreach side [choice cap_sides] {
            dict set sizes passives $name [square $name $side]
            set values [passive_values $sizes $point]
            set found [crossings [circuit $sizes $op $values $load $mode] $mode]
            if {![llength $found]} {
                continue
            }
            set value [margin $found $mode $label]
            if {$best eq "" || $value > [lindex $best 0]} {
                set best [list $value $side]
            }
            if {$value >= $target} {
                set chosen $side
                break
            }
        }
        if {$chosen eq ""} {
            set most [expr {$best eq "" ? "no unity crossing" : [format "at most %.1f deg, with %g um" {*}$best]}]
            error "no $name of the choices gives the $mode loop a margin of $target deg at $label ($most)"
        }
        dict set needs $label $name $chosen
    }
    return $needs
}

# tail to reference ratio that centres the settled common-mode error over the points. The error is not linear in the
# tail current, since the narrow device carries what the fold leaves of the tail, so a secant is stepped until x (the
# tail current scaled by 1 + x) moves by less than 0.2 %.
proc amplifier::centre_common_mode {spec sizes points} {
    set tail [dict get $sizes cm_tail fingers]
    set evaluations {}
    set xs {0.0 0.05}
    foreach x $xs {
        lappend evaluations [common_mode_errors $spec $sizes $points $x]
    }
    set converged 0
    for {set step 0} {$step < 8} {incr step} {
        lassign [lrange $xs end-1 end] xa xb
        lassign [lrange $evaluations end-1 end] ea eb
        set slopes [lmap a $ea b $eb {expr {($b - $a) / ($xb - $xa)}}]
        set worst {{x} {
            upvar 1 eb eb slopes slopes xb xb
            tcl::mathfunc::max {*}[lmap e $eb s $slopes {expr {abs($e + ($x - $xb) * $s)}}]
        }}
        set range [choice cm_centre_range]
        set low [expr {-$range}]
        set high $range
        set golden [expr {(sqrt(5.0) - 1) / 2}]
        for {set i 0} {$i < 60} {incr i} {
            set a [expr {$high - $golden * ($high - $low)}]
            set b [expr {$low + $golden * ($high - $low)}]
            if {[apply $worst $a] <= [apply $worst $b]} {
                set high $b
            } else {
                set low $a
            }
        }
        set x [expr {($low + $high) / 2}]
        if {abs($x) > 0.98 * $range} {
            error "the common-mode tail cannot centre the output common-mode error: it would need [format %+.0f [expr {$x * 100}]] % of its current"
        }
        if {abs($x - $xb) < 0.002} {
            set converged 1
            break
        }
        lappend xs $x
        lappend evaluations [common_mode_errors $spec $sizes $points $x]
    }
    if {!$converged} {
        error "the common-mode tail's current has not settled in 8 steps of its centring"
    }
    # the tail is a copy of the bias_p diode, so its current moves in steps of one finger of it
    set k [expr {max(1, int(round((1.0 + $x) * $tail)))}]
    dict set sizes cm_tail [device [kind cm_tail $sizes] [length_of cm_tail $sizes] $k]
    return $sizes
}

# the settled output common-mode error at every point, in V, with the common-mode tail's current scaled by 1 + x
proc amplifier::common_mode_errors {spec sizes points x} {
    set fingers [expr {[dict get $sizes cm_tail fingers] * (1.0 + $x)}]
    dict set sizes cm_tail fingers $fingers
    dict set sizes cm_tail w [expr {$fingers * [choice finger]}]
    set errors {}
    foreach point $points {
        set op [settled $spec $sizes [dict get $point process] [dict get $point temp] [dict get $point vdd] 2]
        lappend errors [dict get $op vocm_error]
    }
    return $errors
}

# the largest width that a device needs at a gm/ID over the sites, each at its own corner and temperature
proc amplifier::widest {role device l vds gm_id current sites} {
    set needs [dict create]
    foreach site $sites {
        set point [gmid::size $device [dict get $site process] [dict get $site temp] $l $vds 0 $gm_id]
        dict set needs [dict get $site label] $role [expr {$current / [dict get $point current_density]}]
    }
    set labels [dict keys $needs]
    return [dict get [reduce::corners $labels $needs [blank $labels] {}] widths $role width]
}

proc amplifier::size_candidate {spec corners combinations} {
    variable nmos
    variable pmos
    variable pi
    require $spec {load_pf gain rin_ohms vocm source_cm ibias_ua {supply min} {supply nominal} {supply max} temperatures swing
        step_vppd settle_band tone_khz output_vppd limits}
    foreach name {dc_gain unity_gain_freq phase_margin cm_phase_margin iq_phase_margin supply_current sfdr settling
            offset_sigma cm_error powerdown_current iq_error} {
        if {![dict exists $spec limits $name]} {
            error "spec: missing key limits.$name"
        }
    }
    set points [points $corners $combinations]
    set sites [sites $points]
    set labels [lmap site $sites {dict get $site label}]
    set point_labels [lmap point $points {dict get $point label}]
    set vnominal [dict get $spec supply nominal]
    set vocm [dict get $spec vocm]
    set finger [choice finger]
    set load [expr {[dict get $spec load_pf] * 1e-12}]
    set ibias [expr {[dict get $spec ibias_ua] * 1e-6}]
    foreach role {pair sink output mirror bias_n bias_p tail iq iq_ref cmfb fold cm_cascode_diode switch} {
        set length($role) [choice [list length $role]]
    }

    # 1 unity-gain frequency for settling at the feedback factor, with time left for slewing
    set beta [expr {1.0 / (1.0 + [dict get $spec gain])}]
    set settle [expr {[limit $spec settling max] * 1e-9}]
    set slewing [expr {[choice slew_fraction] * $settle}]
    set ugf_settle [expr {log(1.0 / [dict get $spec settle_band]) / (2 * $pi * $beta * ($settle - $slewing))}]
    set ugf_target [expr {max([limit $spec unity_gain_freq min] * 1e6, $ugf_settle) * [choice ugf_margin]}]
    # slewing of each side ends where the linear response takes over, at a slope of slew rate over omega
    set omega_target [expr {2 * $pi * $beta * $ugf_target}]
    set slew_target [expr {[dict get $spec step_vppd] / 2.0 / ($slewing + 1.0 / $omega_target)}]

    # bias: a pmos diode of fixed fingers sets the unit current of every pmos source
    set bias_fingers_p [choice bias_fingers_p]
    set unit [expr {$ibias / $bias_fingers_p}]
    set bias_width [widest bias_diode $nmos $length(bias_n) 1.0 [choice bias_gm_id] $ibias $sites]
    set sizes [dict create]
    # an even count, so that the diode and its mirror can share one common centroid in the bias_n cell
    dict set sizes bias_diode [device $nmos $length(bias_n) [round_up [fingers_for $bias_width] 2]]
    dict set sizes bias_mirror [dict get $sizes bias_diode]
    dict set sizes bias_p [device $pmos $length(bias_p) $bias_fingers_p]

    # 2 Cc, gm1 and the pair
    # Cc is raised until it is well above the first-stage node capacitance.
    set cc [choice cc_min]
    set c1 0.25e-12
    set c2 [expr {$load + 0.2e-12}]
    set sense_ratio [choice sense_ratio]
    set mirror_ratio [choice mirror_ratio]
    set avt_pmos [gmid::pelgrom $pmos]
    set offset_target [expr {[choice offset_share] * [limit $spec offset_sigma max]}]
    set pair_area_width [expr {($avt_pmos / $offset_target) ** 2 / $length(pair)}]
    # Cc and C1 grow together through the pair's drain, so the passes use widths before rounding, where each step
    # shrinks; rounded widths can jump a finger group each pass and run away
    set converged 0
    for {set pass 0} {$pass < [choice cc_passes]} {incr pass} {
        set cc_side [passives::side nominal 27 $cc]
        set gm1 [dict create]
        foreach site $sites {
            set process [dict get $site process]
            set temp [dict get $site temp]
            set c [passives::capacitance [dict get $site cap] $temp $cc_side $cc_side]
            dict set gm1 [dict get $site label] [expr {2 * $pi * $ugf_target * $c}]
        }
        set gm1_max [tcl::mathfunc::max {*}[dict values $gm1]]
        # a side slews with the whole tail current less its own sink, which is the pair current
        set ipair [expr {max($gm1_max / [choice pair_gm_id], $slew_target * $cc)}]
        set tail_fingers [expr {int(ceil(2.0 * $ipair / $unit - 1e-9))}]
        set ipair [expr {$tail_fingers * $unit / 2.0}]
        set needs [dict create]
        foreach site $sites {
            set process [dict get $site process]
            set temp [dict get $site temp]
            set gm_id [expr {[dict get $gm1 [dict get $site label]] / $ipair}]
            if {[catch {gmid::size $pmos $process $temp $length(pair) 1.4 1.0 $gm_id} p]} {
                error "the input pair cannot reach gm1 [format %.3g [dict get $gm1 [dict get $site label]]] S with [format %.1f [expr {$ipair * 1e6}]] uA at [dict get $site label]: $p"
            }
            dict set needs [dict get $site label] pair [expr {max($pair_area_width, $ipair / [dict get $p current_density])}]
        }
        set reduced [reduce::corners $labels $needs [blank $labels] {}]
        set pair_need [dict get $reduced widths pair width]
        set pair_fingers [round_up [fingers_for $pair_need] 4]
        dict set sizes tail [device $pmos $length(tail) $tail_fingers]
        dict set sizes pair [device $pmos $length(pair) $pair_fingers]
        set pair_width [width pair $sizes]

        # 3 output stage: its gm puts the second pole at pole_ratio times the unity-gain frequency
        set ugf [dict create]
        set needs [dict create]
        set gmn_need [dict create]
        foreach site $sites {
            set process [dict get $site process]
            set temp [dict get $site temp]
            set c [passives::capacitance [dict get $site cap] $temp $cc_side $cc_side]
            set p [device_point pair $pmos $process $temp $length(pair) 1.4 1.0 id [expr {$ipair / $pair_width}]]
            set u [expr {[dict get $p gm] * $pair_width / (2 * $pi * $c)}]
            dict set ugf [dict get $site label] $u
            set ceff [expr {$c2 + $c1 * (1.0 + $c2 / $c)}]
            set gm2 [expr {[choice pole_ratio] * 2 * $pi * $u * $ceff}]
            dict set gmn_need [dict get $site label] [expr {$gm2 / (1.0 + double($mirror_ratio) / $sense_ratio)}]
        }
        set ugf_max [tcl::mathfunc::max {*}[dict values $ugf]]
        set iq_target [expr {[tcl::mathfunc::max {*}[dict values $gmn_need]] / [choice output_gm_id]}]
        foreach site $sites {
            set process [dict get $site process]
            set temp [dict get $site temp]
            set gm_id [expr {[dict get $gmn_need [dict get $site label]] / $iq_target}]
            set n [gmid::size $nmos $process $temp $length(output) $vocm 0 $gm_id]
            dict set needs [dict get $site label] output_n [expr {$iq_target / [dict get $n current_density]}]
        }
        set reduced [reduce::corners $labels $needs [blank $labels] {}]
        set output_width [dict get $reduced widths output_n width]
        set output_fingers [round_up [fingers_for $output_width] $sense_ratio]
        dict set sizes output_n [device $nmos $length(output) $output_fingers]
        dict set sizes sense [device $nmos $length(output) [expr {$output_fingers / $sense_ratio}]]
        dict set sizes iq_sense [device $nmos $length(output) [choice iq_sense_fingers]]

        # mirror diode: the largest gm/ID of the choices whose pole clears mirror_pole_ratio times the fastest loop
        set imirror [expr {$iq_target / $mirror_ratio}]
        set chosen ""
        for {set gm_id [choice mirror_gm_id]} {$gm_id >= 3.0} {set gm_id [expr {$gm_id - 0.5}]} {
            set needs [dict create]
            foreach site $sites {
                set process [dict get $site process]
                set temp [dict get $site temp]
                set d [gmid::size $pmos $process $temp $length(mirror) 1.2 0 $gm_id]
                dict set needs [dict get $site label] mirror_diode [expr {$imirror / [dict get $d current_density]}]
            }
            set reduced [reduce::corners $labels $needs [blank $labels] {}]
            set md_fingers [fingers_for [dict get $reduced widths mirror_diode width]]
            set poles {}
            foreach site $sites {
                set process [dict get $site process]
                set temp [dict get $site temp]
                set d [diode mirror_diode $pmos $process $temp $length(mirror) 0 [expr {$imirror / ($md_fingers * $finger)}]]
                set cm [expr {[dict get $d cgg] * $md_fingers * $finger * (1 + $mirror_ratio) + [dict get $d cdb] * $md_fingers * $finger}]
                lappend poles [expr {[dict get $d gm] * $md_fingers * $finger / (2 * $pi * $cm)}]
            }
            if {[tcl::mathfunc::min {*}$poles] >= [choice mirror_pole_ratio] * $ugf_max} {
                set chosen $md_fingers
                break
            }
        }
        if {$chosen eq ""} {
            error "no mirror diode puts the mirror pole at [choice mirror_pole_ratio] times the fastest unity-gain frequency ([format %.1f [expr {$ugf_max / 1e6}]] MHz)"
        }
        dict set sizes mirror_diode [device $pmos $length(mirror) $chosen]
        dict set sizes output_p [device $pmos $length(mirror) [expr {$chosen * $mirror_ratio}]]

        # node capacitances at tt for the next pass
        set ops [dict create]
        foreach role {output_n sense iq_sense pair output_p} device [list $nmos $nmos $nmos $pmos $pmos] \
                vds [list $vocm 2.0 2.0 1.0 [expr {$vnominal - $vocm}]] \
                current [list $iq_target [expr {$iq_target / $sense_ratio}] [expr {$iq_target * [dict get $sizes iq_sense fingers] / $output_fingers}] $ipair $iq_target] {
            dict set ops $role [device_point $role $device tt 27 [length_of $role $sizes] $vds 0 id [expr {$current / [width $role $sizes]}]]
        }
        set wn $output_width
        set wp [expr {max($pair_need, 4 * [choice finger])}]
        set c1 [expr {[dict get $ops output_n cgg] * $wn + [dict get $ops sense cgg] * $wn / $sense_ratio
            + [dict get $ops iq_sense cgg] * [width iq_sense $sizes] + [dict get $ops pair cdb] * $wp
            + [dict get $ops pair cgd] * $wp}]
        set c2 [expr {$load + [dict get $ops output_n cdb] * $wn
            + [dict get $ops output_p cdb] * [width output_p $sizes] + [dict get $ops pair cgg] * $wp}]
        set cc_need [expr {[choice cc_over_c1] * $c1}]
        if {$cc_need <= $cc * 1.001} {
            set converged 1
            break
        }
        set cc $cc_need
    }
    if {!$converged} {
        error "Cc has not settled in [choice cc_passes] passes: [format %.3g $cc] F asks for [format %.3g $cc_need] F"
    }
    # the kit's generator draws a MIM square of at most 30 um a side, so a larger Cc is an array of equal units
    set cc_side [passives::side nominal 27 $cc]
    set per_side [expr {int(ceil($cc_side / [choice mim_side_max] - 1e-9))}]
    set units [expr {$per_side * $per_side}]
    dict set sizes passives cc [dict merge [square cc [passives::side nominal 27 [expr {$cc / $units}]]] [dict create units $units]]

    # 4 Rz puts the zero on the second pole at tt, with the first stage's node and its wiring in C1
    set gmn [device_point output_n $nmos tt 27 $length(output) $vocm 0 id [expr {$iq_target / [width output_n $sizes]}]]
    set gm2 [expr {[dict get $gmn gm] * [width output_n $sizes] * (1.0 + double($mirror_ratio) / $sense_ratio)}]
    set cc_value [passives::value nominal 27 [dict get $sizes passives cc]]
    set c1_wired [expr {$c1 + [first_stage_wiring $sizes]}]
    set rz [expr {(1.0 + ($c1_wired + $c2) / $cc_value + $c1_wired * $c2 / $cc_value ** 2) / $gm2}]
    dict set sizes passives rz [dict create model res_high_po w [choice rz_width] l [passives::length nominal 27 [choice rz_width] $rz]]

    # 5 sinks and the quiescent-current loop: the loop holds the sinks at the pair current
    # sink and reference fingers nearest the quiescent-current target, over sink_range more sink fingers
    set iq_ratio [expr {double($output_fingers) / [dict get $sizes iq_sense fingers]}]
    set sink_least [fingers_for [widest sink $nmos $length(sink) 0.8 [choice sink_gm_id] $ipair $sites]]
    set best ""
    for {set count $sink_least} {$count <= $sink_least + [choice sink_range]} {incr count} {
        set reference [expr {max(1, int(round(2.0 * $count * $iq_target / ($ipair * $iq_ratio))))}]
        set miss [expr {abs($ipair * $iq_ratio * $reference / (2.0 * $count) / $iq_target - 1.0)}]
        if {$best eq "" || $miss < [lindex $best 0] - 1e-12} {
            set best [list $miss $count $reference]
        }
    }
    lassign $best - sink_fingers ref_fingers
    dict set sizes sink [device $nmos $length(sink) $sink_fingers]
    set iq_diode_fingers [choice iq_diode_fingers]
    dict set sizes iq_diode [device $pmos $length(iq) $iq_diode_fingers]
    dict set sizes iq_mirror [device $pmos $length(iq) $iq_diode_fingers]
    dict set sizes iq_ref [device $nmos $length(sink) $ref_fingers]
    set iq [expr {$ipair * $iq_ratio * $ref_fingers / (2.0 * $sink_fingers)}]
    dict set sizes currents [dict create iq $iq ipair $ipair itail [expr {2 * $ipair}]]
    dict set sizes ratios [dict create ks $sense_ratio mirror $mirror_ratio iq_sense $iq_ratio \
        iq_reference [expr {double($sink_fingers) / $ref_fingers}] bias_unit_ua [expr {$unit * 1e6}]]

    # mirror cascodes, so that Ms and Mf drain near Mn's drain voltage instead of following the supply
    set c [gmid::size $nmos tt 27 $length(output) 1.0 $vocm [choice cascode_gm_id]]
    dict set sizes mirror_cascode [device $nmos $length(output) \
        [fingers_for [expr {$iq / $mirror_ratio / [dict get $c current_density]}]]]
    dict set sizes cascode_source [device $pmos $length(bias_p) [choice cascode_bias_fingers]]
    dict set sizes cascode_foot [device $nmos $length(output) 1]
    dict set sizes cascode_diode [device $nmos $length(output) 1]

    # common-mode loop: the fold current balances the mirror against the sense current at tt
    set p [device_point output_p $pmos tt 27 $length(mirror) [expr {$vnominal - $vocm}] 0 id [expr {$iq / [width output_p $sizes]}]]
    set vsg [dict get $p vgs]
    set d [device_point mirror_diode $pmos tt 27 $length(mirror) $vsg 0 vgs $vsg]
    set imirror [expr {[dict get $d id] * [width mirror_diode $sizes]}]
    set n [device_point output_n $nmos tt 27 $length(output) $vocm 0 id [expr {$iq / [width output_n $sizes]}]]
    set s [device_point sense $nmos tt 27 $length(output) $vocm 0 vgs [dict get $n vgs]]
    set ifold [expr {$imirror - [dict get $s id] * [width sense $sizes]}]
    if {$ifold <= 0} {
        error "the sense ratio leaves no fold current for the common-mode loop"
    }
    set f [gmid::size $nmos tt 27 $length(fold) $vocm 0 [choice fold_gm_id]]
    set fold_fingers [fingers_for [expr {$ifold / [dict get $f current_density]}]]
    dict set sizes fold [device $nmos $length(fold) $fold_fingers]
    dict set sizes fold_diode [device $nmos $length(fold) $fold_fingers]
    # common-mode tail: a copy of the bias_p diode beside the main tail, so that the ratio of the two tails is set by
    # matched devices of one group and the reference's own mismatch moves both (finding M1); cascoded
    set cmfb_ratio [choice cmfb_ratio]
    set icmtail [expr {$ifold * ($cmfb_ratio + 1.0) / $cmfb_ratio}]
    dict set sizes cm_tail [device $pmos $length(bias_p) [expr {max(1, int(round($icmtail / $unit)))}]]
    # tail cascode and its bias
    dict set sizes cm_cascode_bias [device $nmos $length(bias_n) [choice cm_cascode_bias_fingers]]
    dict set sizes cm_cascode_diode [device $pmos $length(cm_cascode_diode) [choice cm_cascode_diode_fingers]]
    set k [gmid::size $pmos tt 27 $length(cmfb) 0.4 0.4 [choice cm_cascode_gm_id]]
    dict set sizes cm_cascode [device $pmos $length(cmfb) [fingers_for [expr {$icmtail / [dict get $k current_density]}]]]
    set inarrow [expr {$icmtail / ($cmfb_ratio + 1.0)}]
    set cn [gmid::size $pmos tt 27 $length(cmfb) 1.3 1.0 [choice cmfb_gm_id]]
    set narrow_fingers [fingers_for [expr {$inarrow / [dict get $cn current_density]}]]
    dict set sizes cm_narrow [device $pmos $length(cmfb) $narrow_fingers]
    dict set sizes cm_wide [device $pmos $length(cmfb) [expr {$narrow_fingers * $cmfb_ratio}]]
    set sizes [centre_common_mode $spec $sizes $points]
    dict set sizes ratios cmfb $cmfb_ratio
    dict set sizes ratios fold 1

    # sensing resistors, the loop filters and the feedback network of the benches
    foreach {name ohms_key width_key} {rs rs_ohms rs_width rq rq_ohms rq_width} {
        set w [choice $width_key]
        dict set sizes passives $name [dict create model res_high_po w $w l [passives::length nominal 27 $w [choice $ohms_key]]]
    }

    # Rs is drawn as equal interleaved segments on the 0.01 um grid, so its length is rounded up to a multiple of them
    set segments [choice rs_segments]
    set l [dict get $sizes passives rs l]
    dict set sizes passives rs l [expr {ceil($l * 100.0 / $segments - 1e-6) * $segments / 100.0}]
    dict set sizes passives cq [square cq [lindex [choice cap_sides] 0]]
    dict set sizes passives ccm [square ccm [lindex [choice cap_sides] 0]]
    set w [choice feedback_width]
    set rin [dict get $spec rin_ohms]
    dict set sizes passives rf [dict create model res_high_po w $w l [passives::length nominal 27 $w [expr {[dict get $spec gain] * $rin}]]]
    dict set sizes passives rin [dict create model res_high_po w $w l [passives::length nominal 27 $w $rin]]

    # power-down switches
    foreach role {switch_n switch_p} device [list $nmos $pmos] {
        dict set sizes $role [dict create device $device l $length(switch) fingers 1 w [choice switch_width]]
    }

    foreach {name mode} {ccm cm cq iq} {
        set needs [choose_capacitor $spec $sizes $name $mode $points]
        set reduced [reduce::corners $point_labels $needs [blank $point_labels] {}]
        dict set sizes passives $name [square $name [dict get $reduced widths $name width]]
    }

    # 6 headroom at every table corner, both supply ends and both swing ends
    foreach process $gmid::corners {
        foreach temp [dict get $spec temperatures] {
            foreach vdd [list [dict get $spec supply min] [dict get $spec supply max]] {
                foreach vout [dict get $spec swing] {
                    headroom $spec $sizes $process $temp $vdd $vout
                }
            }
        }
    }

    # 7 and 8 predictions at every point of sign-off, reduced to the worst
    set senses [dict create]
    dict for {name entry} [dict get $spec limits] {
        set bound [expr {[dict exists $entry min] ? "min" : "max"}]
        dict set senses $name [dict create sense $bound limit [dict get $entry $bound]]
    }
    dict set senses slew_rate {sense min}
    dict set senses quiescent_current {sense min}
    set figures [dict create]
    foreach point $points {
        dict set figures [dict get $point label] [predict $spec $sizes $point]
    }
    set reduced [reduce::corners $point_labels [blank $point_labels] $figures $senses]
    set design [dict create sizes $sizes points [point_table $points] figures $figures worst [dict get $reduced worst] \
        targets [dict create ugf_hz $ugf_target slew_v_per_s $slew_target iq_a $iq_target ipair_a $ipair c1_f $c1 c2_f $c2]]
    return $design
}

# The design at the first common-mode candidate, in the order of the current each adds, whose output common-mode
# error sigma at tt (mismatch on, the offset bench's gain-of-2 circuit) is at most the aimed sigma; where none is,
# the one of the least sigma if that is within the most, else an error. A candidate that cannot be sized is passed
# over with its reason; where none can be sized, the first one's error stops the engine. The design carries the
# sigma at every point, the parts of the chosen one at tt, and every candidate with its sigma and its predicted
# supply current at tt.
proc amplifier::size {spec corners combinations} {
    variable choices
    set saved $choices
    set tried {}
    set chosen ""
    set best ""
    set tt [nominal_point $corners]
    foreach candidate [choice cm_candidates] {
        set choices [dict merge $saved $candidate]
        set failed [catch {
            set design [size_candidate $spec $corners $combinations]
            set parts [cm_sigma $spec [dict get $design sizes] $tt]
            set sigma [dict get $parts sigma]
            set supply [dict get $design figures [dict get $tt label] supply_current]
        } message]
        set choices $saved
        if {$failed} {
            lappend tried [dict create choices $candidate error $message]
            continue
        }
        lappend tried [dict create choices $candidate sigma_mv $sigma supply_ma $supply]
        if {$best eq "" || $sigma < [lindex $best 0]} {
            set best [list $sigma $candidate $design $parts]
        }
        if {$sigma <= [choice cm_sigma_aim]} {
            set chosen [list $sigma $candidate $design $parts]
            break
        }
    }
    if {$chosen eq ""} {
        # where no candidate can be sized, the fault is not the candidates': the first one's error stops the engine
        if {$best eq ""} {
            error [dict get [lindex $tried 0] error]
        }
        if {[lindex $best 0] > [choice cm_sigma_most]} {
            error [format "no common-mode candidate holds the output common-mode error sigma at tt within %s mV (the least is %.2f mV)" \
                [choice cm_sigma_most] [lindex $best 0]]
        }
        set chosen $best
    }
    lassign $chosen sigma candidate design parts
    set sigmas [cm_sigmas $spec [dict get $design sizes] [points $corners $combinations]]
    dict set design mismatch [dict create cm_sigma_mv $sigmas at [dict get $tt label] \
        groups_mv [dict get $parts groups] candidates $tried chosen $candidate]
    return $design
}

# the point of the tt corner at its own temperature and supply, where the offset bench runs its samples
proc amplifier::nominal_point {corners} {
    foreach corner $corners {
        if {[dict get $corner name] eq "tt"} {
            return [point $corner [dict get $corner temp] [dict get $corner vdd]]
        }
    }
    error "the limits file has no tt corner"
}
