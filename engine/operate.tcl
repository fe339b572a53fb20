# operating point of every device at one process, temperature, supply and output voltage
proc amplifier::operate {spec sizes process temp vdd vout} {
    variable nmos
    variable pmos
    variable stages
    # the bias, the first stage and the quiescent-current loop do not see the output, the passives or the
    # common-mode tail, so the steps that vary those reuse them
    set key [list [dict remove $sizes passives cm_tail] $spec $process $temp $vdd]
    if {![info exists stages($key)]} {
        set stages($key) [first_stage $spec $sizes $process $temp $vdd]
    }
    dict with stages($key) {}
    dict set nodes vout $vout
    foreach role [dict keys $sizes] {
        if {[dict exists $sizes $role device]} {
            set w($role) [width $role $sizes]
            set l($role) [length_of $role $sizes]
        }
    }
    set n [device_point output_n $nmos $process $temp $l(output_n) $vout 0 vgs $vfirst]
    set iq [expr {[dict get $n id] * $w(output_n)}]
    dict set ops output_n [dict merge $n [dict create current $iq vds $vout]]

    # output PMOS at the NMOS current, its gate on the mirror node
    set p [device_point output_p $pmos $process $temp $l(output_p) [expr {$vdd - $vout}] 0 id [expr {$iq / $w(output_p)}]]
    set vsg [dict get $p vgs]
    set d [device_point mirror_diode $pmos $process $temp $l(mirror_diode) $vsg 0 vgs $vsg]
    set imirror [expr {[dict get $d id] * $w(mirror_diode)}]
    set vmirror [expr {$vdd - $vsg}]
    # mirror cascode, its source on the drains of Ms and Mf
    set vx [expr {$vnc - 1.0}]
    for {set i 0} {$i < 3} {incr i} {
        set c [device_point mirror_cascode $nmos $process $temp $l(mirror_cascode) [expr {$vmirror - $vx}] $vx \
            id [expr {$imirror / $w(mirror_cascode)}]]
        set vx [expr {$vnc - [dict get $c vgs]}]
    }
    set s [device_point sense $nmos $process $temp $l(sense) $vx 0 vgs $vfirst]
    set isense [expr {[dict get $s id] * $w(sense)}]
    set ifold [expr {$imirror - $isense}]
    dict set ops output_p [dict merge $p [dict create current $iq vds [expr {$vdd - $vout}]]]
    dict set ops mirror_diode [dict merge $d [dict create current $imirror vds $vsg]]
    dict set ops mirror_cascode [dict merge $c [dict create current $imirror vds [expr {$vmirror - $vx}]]]
    dict set ops sense [dict merge $s [dict create current $isense vds $vx]]
    dict set nodes mirror $vmirror
    dict set nodes cascode $vx
    if {$ifold <= 0} {
        error "the sense current exceeds the mirror current at $process, $temp C, [format %.1f $vdd] V: no fold current is left for the common-mode loop"
    }

    # fold mirror and cmfb pair
    set f [device_point fold $nmos $process $temp $l(fold) $vx 0 id [expr {$ifold / $w(fold)}]]
    set vfold [dict get $f vgs]
    set f0 [device_point fold_diode $nmos $process $temp $l(fold_diode) $vfold 0 vgs $vfold]
    set iwide [expr {[dict get $f0 id] * $w(fold_diode)}]
    # cascoded tail, a copy of the bias_p diode like the main tail
    set vcmtail [expr {$vocm + 1.3}]
    set vsdt 0.4
    for {set i 0} {$i < 4} {incr i} {
        for {set k 0} {$k < 3} {incr k} {
            set t [device_point cm_tail $pmos $process $temp $l(cm_tail) $vsdt 0 vgs $vbp]
            set icmtail [expr {[dict get $t id] * $w(cm_tail)}]
            set cc [device_point cm_cascode $pmos $process $temp $l(cm_cascode) [expr {$vdd - $vsdt - $vcmtail}] $vsdt \
                id [expr {$icmtail / $w(cm_cascode)}]]
            set vsdt [expr {$vbcc - [dict get $cc vgs]}]
        }
        set inarrow [expr {$icmtail - $iwide}]
        if {$inarrow <= 0} {
            error [format "the common-mode tail cannot carry the fold current at %s, %s C, %.1f V (%.1f uA against %.1f uA)" \
                $process $temp $vdd [expr {$icmtail * 1e6}] [expr {$iwide * 1e6}]]
        }
        set cn [device_point cm_narrow $pmos $process $temp $l(cm_narrow) $vcmtail [expr {$vdd - $vcmtail}] \
            id [expr {$inarrow / $w(cm_narrow)}]]
        set vcmtail [expr {$vocm + [dict get $cn vgs]}]
    }
    set cw [device_point cm_wide $pmos $process $temp $l(cm_wide) [expr {$vcmtail - $vfold}] [expr {$vdd - $vcmtail}] \
        id [expr {$iwide / $w(cm_wide)}]]
    set vsense_cm [expr {$vcmtail - [dict get $cw vgs]}]
    dict set ops fold [dict merge $f [dict create current $ifold vds $vx]]
    dict set ops fold_diode [dict merge $f0 [dict create current $iwide vds $vfold]]
    dict set ops cm_tail [dict merge $t [dict create current $icmtail vds $vsdt]]
    dict set ops cm_cascode [dict merge $cc [dict create current $icmtail vds [expr {$vdd - $vsdt - $vcmtail}]]]
    dict set ops cm_narrow [dict merge $cn [dict create current $inarrow vds $vcmtail]]
    dict set ops cm_wide [dict merge $cw [dict create current $iwide vds [expr {$vcmtail - $vfold}]]]
    dict set nodes cm_tail $vcmtail
    dict set nodes cm_fold $vfold
    dict set nodes cm_sense $vsense_cm
    dict set nodes cm_mid [expr {$vdd - $vsdt}]

    # supply currents of vdd and vddo, which feeds the output PMOS alone
    set idd [expr {$ib + $icc + $inc + $itail + $icmtail + 2 * $imirror + $isense_total + $iref}]
    set iddo [expr {2 * $iq}]
    return [dict create ops $ops nodes $nodes idd $idd iddo $iddo iq $iq ipair $ipair itail $itail \
        ifold $ifold vocm_error [expr {$vsense_cm - $vocm}]]
}

# operating point of the bias, the first stage and the quiescent-current loop, as a dict of the values that
# operate goes on with; vout is a place in the nodes, which operate fills
proc amplifier::first_stage {spec sizes process temp vdd} {
    variable nmos
    variable pmos
    set ops [dict create]
    set nodes [dict create vdd $vdd vout 0.0]
    set ibias [expr {[dict get $spec ibias_ua] * 1e-6}]
    set vcm_in [dict get $spec source_cm]
    set vocm [dict get $spec vocm]
    foreach role [dict keys $sizes] {
        if {[dict exists $sizes $role device]} {
            set w($role) [width $role $sizes]
            set l($role) [length_of $role $sizes]
        }
    }

    # bias chain
    set p [diode bias_diode $nmos $process $temp $l(bias_diode) 0 [expr {$ibias / $w(bias_diode)}]]
    dict set ops bias_diode [dict merge $p [dict create current $ibias vds [dict get $p vgs]]]
    set vbn [dict get $p vgs]
    lassign [copy_into_diode bias_mirror bias_p $process $temp $vdd $vbn 1.2] ib vbp p q
    dict set ops bias_mirror [dict merge $p [dict create current $ib vds [expr {$vdd - $vbp}]]]
    dict set ops bias_p [dict merge $q [dict create current $ib vds $vbp]]

    # tail cascode bias: one long finger, so the tail keeps only a little more than its saturation voltage
    lassign [copy_into_diode cm_cascode_bias cm_cascode_diode $process $temp $vdd $vbn 1.5] icc vbcc p q
    dict set ops cm_cascode_bias [dict merge $p [dict create current $icc vds [expr {$vdd - $vbcc}]]]
    dict set ops cm_cascode_diode [dict merge $q [dict create current $icc vds $vbcc]]

    # mirror cascode bias: a diode on a foot puts the cascode sources near one vgs
    set vnc 1.8
    for {set i 0} {$i < 3} {incr i} {
        set p [device_point cascode_source $pmos $process $temp $l(cascode_source) [expr {$vdd - $vnc}] 0 vgs $vbp]
        set inc [expr {[dict get $p id] * $w(cascode_source)}]
        set foot [diode cascode_foot $nmos $process $temp $l(cascode_foot) 0 [expr {$inc / $w(cascode_foot)}]]
        set vnf [dict get $foot vgs]
        set cd [diode cascode_diode $nmos $process $temp $l(cascode_diode) $vnf [expr {$inc / $w(cascode_diode)}]]
        set vnc [expr {$vnf + [dict get $cd vgs]}]
    }
    dict set ops cascode_source [dict merge $p [dict create current $inc vds [expr {$vdd - $vnc}]]]
    dict set ops cascode_foot [dict merge $foot [dict create current $inc vds $vnf]]
    dict set ops cascode_diode [dict merge $cd [dict create current $inc vds [dict get $cd vgs]]]
    dict set nodes bias_cmc [expr {$vdd - $vbcc}]
    dict set nodes bias_nc $vnc

    # tail and pair, the well on vdd
    # the first-stage outputs start at the output NMOS gate of the design current
    set vtail [expr {$vcm_in + 1.3}]
    set vfirst [dict get [device_point output_n $nmos $process $temp $l(output_n) $vocm 0 \
        id [expr {[dict get $sizes currents iq] / $w(output_n)}]] vgs]
    for {set i 0} {$i < 4} {incr i} {
        set p [device_point tail $pmos $process $temp $l(tail) [expr {$vdd - $vtail}] 0 vgs $vbp]
        set itail [expr {[dict get $p id] * $w(tail)}]
        set q [device_point pair $pmos $process $temp $l(pair) [expr {$vtail - $vfirst}] [expr {$vdd - $vtail}] \
            id [expr {$itail / 2 / $w(pair)}]]
        set vtail [expr {$vcm_in + [dict get $q vgs]}]
    }
    set ipair [expr {$itail / 2}]
    dict set ops tail [dict merge $p [dict create current $itail vds [expr {$vdd - $vtail}]]]
    dict set nodes tail $vtail

    # quiescent-current loop: sinks at the pair current set sink_gate, the loop sets the output NMOS gate
    set iq [dict get $sizes currents iq]
    set settled 0
    for {set i 0} {$i < 8} {incr i} {
        set before $vfirst
        set sink [device_point sink $nmos $process $temp $l(sink) $vfirst 0 id [expr {$ipair / $w(sink)}]]
        set vsink [dict get $sink vgs]
        set ref [device_point iq_ref $nmos $process $temp $l(iq_ref) $vsink 0 vgs $vsink]
        set iref [expr {[dict get $ref id] * $w(iq_ref)}]
        # pmos mirror of the sensed current: the diode carries both sense devices
        set isense_total $iref
        for {set k 0} {$k < 3} {incr k} {
            set qd [diode iq_diode $pmos $process $temp $l(iq_diode) 0 [expr {$isense_total / $w(iq_diode)}]]
            set qm [device_point iq_mirror $pmos $process $temp $l(iq_mirror) [expr {$vdd - $vsink}] 0 vgs [dict get $qd vgs]]
            set ratio [expr {[dict get $qm id] * $w(iq_mirror) / ([dict get $qd id] * $w(iq_diode))}]
            set isense_total [expr {$iref / $ratio}]
        }
        set vsense [expr {$vdd - [dict get $qd vgs]}]
        set qs [device_point iq_sense $nmos $process $temp $l(iq_sense) $vsense 0 id [expr {$isense_total / 2 / $w(iq_sense)}]]
        set vfirst [dict get $qs vgs]
        set pair [device_point pair $pmos $process $temp $l(pair) [expr {$vtail - $vfirst}] [expr {$vdd - $vtail}] \
            id [expr {$ipair / $w(pair)}]]
        set vtail [expr {$vcm_in + [dict get $pair vgs]}]
        if {abs($vfirst - $before) < 1e-8} {
            set settled 1
            break
        }
    }
    if {!$settled} {
        error "the quiescent-current loop has not settled in 8 steps at $process, $temp C, [format %.1f $vdd] V"
    }
    dict set ops pair [dict merge $pair [dict create current $ipair vds [expr {$vtail - $vfirst}]]]
    dict set ops sink [dict merge $sink [dict create current $ipair vds $vfirst]]
    dict set ops iq_ref [dict merge $ref [dict create current $iref vds $vsink]]
    dict set ops iq_diode [dict merge $qd [dict create current $isense_total vds [dict get $qd vgs]]]
    dict set ops iq_mirror [dict merge $qm [dict create current $iref vds [expr {$vdd - $vsink}]]]
    dict set ops iq_sense [dict merge $qs [dict create current [expr {$isense_total / 2}] vds $vsense]]
    dict set nodes first $vfirst
    dict set nodes sink_gate $vsink
    dict set nodes iq_sense $vsense

    set state [dict create]
    foreach name [info locals] {
        if {$name ni {spec sizes process temp vdd} && ![array exists $name]} {
            dict set state $name [set $name]
        }
    }
    return $state
}

# nmos copy of the bias diode into a pmos diode, solved together; returns {current vsg copy diode}
proc amplifier::copy_into_diode {copy diode process temp vdd vbn vsg} {
    variable nmos
    variable pmos
    upvar 1 w w l l
    for {set i 0} {$i < 3} {incr i} {
        set p [device_point $copy $nmos $process $temp $l($copy) [expr {$vdd - $vsg}] 0 vgs $vbn]
        set current [expr {[dict get $p id] * $w($copy)}]
        set q [diode $diode $pmos $process $temp $l($diode) 0 [expr {$current / $w($diode)}]]
        set vsg [dict get $q vgs]
    }
    return [list $current $vsg $p $q]
}

# operating point with the outputs where the common-mode loop leaves them, since Mn and Mp see the output voltage
proc amplifier::settled {spec sizes process temp vdd {passes 3}} {
    set vout [dict get $spec vocm]
    for {set pass 0} {$pass < $passes} {incr pass} {
        set op [operate $spec $sizes $process $temp $vdd $vout]
        set vout [expr {[dict get $spec vocm] + [dict get $op vocm_error]}]
    }
    return $op
}

# every device in saturation with its margin, power-down switches aside
proc amplifier::headroom {spec sizes process temp vdd vout} {
    set label "$process, $temp C, [format %.1f $vdd] V, output [format %.1f $vout] V"
    if {[catch {operate $spec $sizes $process $temp $vdd $vout} op]} {
        # a drain voltage below the tables is a device deep in triode
        if {[regexp {^(\S+) leaves the tables at [^:]*: \S+ \S+: VDS (\S+) V is outside} $op -> role vds] && $vds < 0.1} {
            error [format "headroom: %s leaves saturation at %s (vds %.3f V, below the tables)" $role $label $vds]
        }
        error "headroom: $op (at $label)"
    }
    set margin [choice saturation_margin]
    dict for {role point} [dict get $op ops] {
        set vds [dict get $point vds]
        set vdsat [dict get $point vdsat]
        if {$vds < $vdsat + $margin} {
            error [format "headroom: %s leaves saturation at %s (vds %.3f V, vdsat %.3f V)" $role $label $vds $vdsat]
        }
    }
    return $op
}
