# drain current in A of a device of the given width, smooth in vgs and vds: Catmull-Rom along each sweep
# and a monotone cubic (Fritsch-Carlson) across the sweeps in vds. Distortion needs this, because the
# linear lookup has steps in gm and gds, and a plain cubic through the vds grid overshoots near the knee
proc amplifier::smooth_current {role device process temp l vds vgs width} {
    variable smooth
    set key [list $gmid::folder $device $process $temp $l $vds $vgs]
    if {![info exists smooth($key)]} {
        set smooth($key) [smooth_density $role $device $process $temp $l $vds $vgs]
    }
    return [expr {$smooth($key) * $width}]
}

# the current density of smooth_current, which the distortion solver asks for again and again; the curve between
# the two vds rows around vds needs the currents of the rows on either side for its slopes
proc amplifier::smooth_density {role device process temp l vds vgs} {
    lassign [drain_rows $role $device $process $temp $l] drains sweeps
    if {$vds < [lindex $drains 0] || $vds > [lindex $drains end]} {
        error "$role leaves the tables at $process, $temp C: vds $vds V"
    }
    set n [llength $drains]
    set i 0
    while {$i < $n - 2 && [lindex $drains $i+1] < $vds} {
        incr i
    }
    set first [expr {max(0, $i - 1)}]
    set currents {}
    foreach sweep [lrange $sweeps $first [expr {min($n - 1, $i + 2)}]] {
        lappend currents [along $role $process $temp $sweep $vgs]
    }
    set slopes {}
    foreach row [list $i [expr {$i + 1}]] {
        lappend slopes [monotone_slope $drains $currents $first $row]
    }
    set h [expr {[lindex $drains $i+1] - [lindex $drains $i]}]
    set t [expr {($vds - [lindex $drains $i]) / $h}]
    set at [expr {$i - $first}]
    return [gmid::hermite [lindex $currents $at] [lindex $currents $at+1] [expr {[lindex $slopes 0] * $h}] \
        [expr {[lindex $slopes 1] * $h}] $t]
}

# the vds rows of the tables at one temp and l, the well on the source: {drains {{gates ids} ...}}
proc amplifier::drain_rows {role device process temp l} {
    variable rows
    set key [list $gmid::folder $device $process $temp $l]
    if {[info exists rows($key)]} {
        return $rows($key)
    }
    set table [gmid::load $device $process]
    set grid [dict get $table grid]
    set drains [dict get $grid vds]
    foreach axis {temp l} value [list $temp $l] {
        if {[lsearch -real [dict get $grid $axis] $value] < 0} {
            error "$role: $axis $value is not on the table grid of $device"
        }
    }
    set sweeps {}
    foreach drain $drains {
        set sweep [gmid::block $device $process [gmid::key [list $temp $l $drain 0]]]
        lappend sweeps [list [dict get $sweep vgs] [dict get $sweep id]]
    }
    set rows($key) [list $drains $sweeps]
    return $rows($key)
}

# the current density of one sweep {gates ids} at vgs, Catmull-Rom along the sweep
proc amplifier::along {role process temp sweep vgs} {
    lassign $sweep gates ids
    set step [expr {[lindex $gates 1] - [lindex $gates 0]}]
    set k [expr {int(floor(($vgs - [lindex $gates 0]) / $step))}]
    if {$k < 1 || $k > [llength $gates] - 3} {
        error "$role leaves the tables at $process, $temp C: vgs $vgs V"
    }
    set t [expr {($vgs - [lindex $gates $k]) / $step}]
    lassign [lrange $ids [expr {$k - 1}] [expr {$k + 2}]] p0 p1 p2 p3
    return [expr {0.5 * (2 * $p1 + ($p2 - $p0) * $t + (2 * $p0 - 5 * $p1 + 4 * $p2 - $p3) * $t * $t
        + (3 * $p1 - $p0 - 3 * $p2 + $p3) * $t * $t * $t)}]
}

# the monotone (Fritsch-Carlson) slope of the current across the vds rows at row, from the currents of the rows
# from first on
proc amplifier::monotone_slope {drains currents first row} {
    set n [llength $drains]
    set secant {{drains currents first k} {
        set at [expr {$k - $first}]
        expr {([lindex $currents $at+1] - [lindex $currents $at]) / ([lindex $drains $k+1] - [lindex $drains $k])}
    }}
    if {$row == 0} {
        return [apply $secant $drains $currents $first 0]
    }
    if {$row == $n - 1} {
        return [apply $secant $drains $currents $first [expr {$n - 2}]]
    }
    set a [apply $secant $drains $currents $first [expr {$row - 1}]]
    set b [apply $secant $drains $currents $first $row]
    if {$a * $b <= 0} {
        return 0.0
    }
    set h0 [expr {[lindex $drains $row] - [lindex $drains $row-1]}]
    set h1 [expr {[lindex $drains $row+1] - [lindex $drains $row]}]
    set w1 [expr {2 * $h1 + $h0}]
    set w2 [expr {$h1 + 2 * $h0}]
    return [expr {($w1 + $w2) / ($w1 / $a + $w2 / $b)}]
}

# current into one output at sample k of the sine: its output PMOS, fed through the mirror by the other
# side's sense device and the fold current, less its output NMOS and the load
proc amplifier::output_residual {sizes process temp vdd vocm amplitude rf rs ifold k samples gate gate_other vmirror} {
    variable nmos
    variable pmos
    variable pi
    foreach role {output_n sense mirror_diode output_p} {
        set w($role) [width $role $sizes]
        set l($role) [length_of $role $sizes]
    }
    set vout [expr {$vocm + $amplitude * sin(2 * $pi * $k / $samples)}]
    set nudge 1e-4
    set vsg [expr {$vdd - $vmirror}]
    for {set j 0} {$j < 4} {incr j} {
        set imirror [expr {[smooth_current sense $nmos $process $temp $l(sense) [expr {$vdd - $vsg}] $gate_other $w(sense)] + $ifold}]
        set i0 [smooth_current mirror_diode $pmos $process $temp $l(mirror_diode) $vsg $vsg $w(mirror_diode)]
        set i1 [smooth_current mirror_diode $pmos $process $temp $l(mirror_diode) [expr {$vsg + $nudge}] [expr {$vsg + $nudge}] $w(mirror_diode)]
        set step [expr {($imirror - $i0) * $nudge / ($i1 - $i0)}]
        set vsg [expr {$vsg + $step}]
        if {abs($step) < 1e-10} {
            break
        }
    }
    set ip [smooth_current output_p $pmos $process $temp $l(output_p) [expr {$vdd - $vout}] $vsg $w(output_p)]
    set in [smooth_current output_n $nmos $process $temp $l(output_n) $vout $gate $w(output_n)]
    set iload [expr {($vout - $vocm) / $rf + ($vout - $vocm) / $rs}]
    return [expr {$ip - $in - $iload}]
}

# both output currents and the sense-sum error of one pair of samples, unknowns {v1 v1_other ifold}
proc amplifier::residuals {sizes process temp vdd vocm amplitude rf rs pair samples unknowns vmirror vsense sense_sum} {
    variable nmos
    lassign $unknowns gate gate_other ifold
    set result {}
    foreach k $pair self [list $gate $gate_other] other [list $gate_other $gate] {
        lappend result [output_residual $sizes $process $temp $vdd $vocm $amplitude $rf $rs $ifold $k $samples \
            $self $other $vmirror]
    }
    set w [width iq_sense $sizes]
    set l [length_of iq_sense $sizes]
    set sum [expr {[smooth_current iq_sense $nmos $process $temp $l $vsense $gate $w]
        + [smooth_current iq_sense $nmos $process $temp $l $vsense $gate_other $w]}]
    # scaled to a current of the size of the outputs
    lappend result [expr {($sum - $sense_sum) * [width output_n $sizes] / $w}]
    return $result
}

# three linear equations by Cramer's rule, by columns
proc amplifier::solve3 {columns rhs} {
    set det {{m} {
        lassign $m c0 c1 c2
        expr {[lindex $c0 0] * ([lindex $c1 1] * [lindex $c2 2] - [lindex $c2 1] * [lindex $c1 2])
            - [lindex $c1 0] * ([lindex $c0 1] * [lindex $c2 2] - [lindex $c2 1] * [lindex $c0 2])
            + [lindex $c2 0] * ([lindex $c0 1] * [lindex $c1 2] - [lindex $c1 1] * [lindex $c0 2])}
    }}
    set d [apply $det $columns]
    if {$d == 0} {
        error "distortion: singular jacobian"
    }
    set result {}
    foreach i {0 1 2} {
        set m $columns
        lset m $i $rhs
        lappend result [expr {[apply $det $m] / $d}]
    }
    return $result
}

# distortion of the output stage: the first-stage outputs that hold a sine of the given amplitude at each output,
# divided by the main loop gain at the harmonic, with the feedback factor of the closed loop
proc amplifier::distortion {spec sizes op values process temp vdd gate3} {
    variable nmos
    variable pi
    set vocm [dict get $spec vocm]
    set amplitude [expr {[dict get $spec output_vppd] / 4.0}]
    set rf [dict get $values rf]
    set rs [dict get $values rs]
    set ifold [dict get $op ifold]
    set vfirst [dict get $op nodes first]
    set vmirror [dict get $op nodes mirror]
    set samples 16

    # sample k of one side and sample k + samples/2 of the other are solved together. The common-mode loop holds both outputs on the sine by the fold current, and the quiescent-current
    # loop holds the sum of the sense currents, so each pair of samples has three unknowns
    set nudge 1e-4
    set v1 [lrepeat $samples $vfirst]
    set half [expr {$samples / 2}]
    set vsense [dict get $op nodes iq_sense]
    set w_q [width iq_sense $sizes]
    set l_q [length_of iq_sense $sizes]
    set sense_sum [expr {2 * [smooth_current iq_sense $nmos $process $temp $l_q $vsense $vfirst $w_q]}]
    # each pair starts from the last one's solution; the jacobian, by differences, is kept from pair to pair while
    # each step at least halves the one before (a chord step costs one evaluation of the residuals, a new jacobian four)
    set unknowns [list $vfirst $vfirst $ifold]
    set jacobian {}
    for {set k 0} {$k < $half} {incr k} {
        # samples k and half - k hold the same point of the sine, and so do their partners
        if {$k > $half / 2} {
            set same [expr {$half - $k}]
            lset v1 $k [lindex $v1 $same]
            lset v1 [expr {$k + $half}] [lindex $v1 [expr {$same + $half}]]
            continue
        }
        set pair [list $k [expr {$k + $half}]]
        set last ""
        for {set iteration 0} {$iteration < 12} {incr iteration} {
            set base [residuals $sizes $process $temp $vdd $vocm $amplitude $rf $rs $pair $samples $unknowns \
                $vmirror $vsense $sense_sum]
            if {![llength $jacobian]} {
                foreach moved {0 1 2} scale [list 1.0 1.0 [expr {1e-3 * $ifold / $nudge}]] {
                    set trial $unknowns
                    set delta [expr {$nudge * $scale}]
                    lset trial $moved [expr {[lindex $unknowns $moved] + $delta}]
                    set r [residuals $sizes $process $temp $vdd $vocm $amplitude $rf $rs $pair $samples $trial \
                        $vmirror $vsense $sense_sum]
                    lappend jacobian [lmap x $r y $base {expr {($x - $y) / $delta}}]
                }
            }
            set step [solve3 $jacobian [lmap x $base {expr {-$x}}]]
            set unknowns [lmap x $unknowns d $step {expr {$x + $d}}]
            set size [expr {abs([lindex $step 0]) + abs([lindex $step 1])}]
            if {$size < 1e-9} {
                break
            }
            if {$last ne "" && $size > 0.5 * $last} {
                set jacobian {}
            }
            set last $size
        }
        lset v1 [lindex $pair 0] [lindex $unknowns 0]
        lset v1 [lindex $pair 1] [lindex $unknowns 1]
    }

    # odd cubic through the differential first-stage output by least squares, which smooths the steps
    # of the table's linear interpolation
    set s11 0.0
    set s13 0.0
    set s33 0.0
    set b1 0.0
    set b3 0.0
    for {set k 0} {$k < $samples} {incr k} {
        set other [expr {($k + $samples / 2) % $samples}]
        set x [expr {sin(2 * $pi * $k / $samples)}]
        set y [expr {[lindex $v1 $k] - [lindex $v1 $other]}]
        set s11 [expr {$s11 + $x * $x}]
        set s13 [expr {$s13 + $x ** 4}]
        set s33 [expr {$s33 + $x ** 6}]
        set b1 [expr {$b1 + $x * $y}]
        set b3 [expr {$b3 + $x ** 3 * $y}]
    }
    set determinant [expr {$s11 * $s33 - $s13 * $s13}]
    set d1 [expr {($b1 * $s33 - $b3 * $s13) / $determinant}]
    set d3 [expr {($s11 * $b3 - $s13 * $b1) / $determinant}]
    set h3 [expr {abs($d3) / 4.0}]
    # the harmonic that the output stage needs at its gates acts as a source in series with them, and gate3 is the
    # closed-loop output that 1 V of such a source gives at the harmonic
    set swing [expr {2.0 * $amplitude}]
    set hd3 [expr {$h3 * $gate3 / $swing}]
    set worst [expr {max($hd3, 1e-12)}]
    return [expr {-20.0 * log10($worst)}]
}
