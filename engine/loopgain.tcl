namespace eval loopgain {}

# Tian's loop gain as {re im} from the driver voltage and probe current of the voltage run a and the current run b
proc loopgain::tian {va ia vb ib} {
    lassign $va var vai
    lassign $ia iar iai
    lassign $vb vbr vbi
    lassign $ib ibr ibi

    # 2 (ia vb - va ib) + va + ib
    set crossre [expr {($iar * $vbr - $iai * $vbi) - ($var * $ibr - $vai * $ibi)}]
    set crossim [expr {($iar * $vbi + $iai * $vbr) - ($var * $ibi + $vai * $ibr)}]
    set dr [expr {2.0 * $crossre + $var + $ibr}]
    set di [expr {2.0 * $crossim + $vai + $ibi}]

    # -1 / (1 - 1 / d)
    set norm [expr {$dr * $dr + $di * $di}]
    set innerre [expr {1.0 - $dr / $norm}]
    set innerim [expr {$di / $norm}]
    set norm [expr {$innerre * $innerre + $innerim * $innerim}]
    return [list [expr {-$innerre / $norm}] [expr {$innerim / $norm}]]
}

# the same loop gain in ngspice's control language, of complex vectors, into the vector named by result
proc loopgain::tian_spice {va ia vb ib result} {
    return [format {let tian_d = 2 * (%2$s * %3$s - %1$s * %4$s) + %1$s + %4$s
let %5$s = -1 / (1 - 1 / tian_d)} $va $ia $vb $ib $result]
}

proc loopgain::degrees {re im} {
    return [expr {atan2($im, $re) * 180.0 / acos(-1)}]
}

# every unity crossing of samples {frequency re im} as {frequency margin}, interpolated in log frequency and log
# magnitude; the phase is unwrapped from the lowest frequency
proc loopgain::crossings {samples} {
    set found {}
    set previous ""
    set offset 0.0
    foreach sample $samples {
        lassign $sample frequency re im
        set magnitude [expr {hypot($re, $im)}]
        set phase [degrees $re $im]
        if {$previous ne ""} {
            lassign $previous f0 m0 p0
            if {!($frequency > $f0)} {
                error "loopgain: frequencies must rise, $frequency Hz follows $f0 Hz"
            }
            while {$phase + $offset - $p0 > 180} { set offset [expr {$offset - 360}] }
            while {$phase + $offset - $p0 < -180} { set offset [expr {$offset + 360}] }
        }
        set phase [expr {$phase + $offset}]
        if {$previous ne "" && (($m0 - 1.0) * ($magnitude - 1.0) < 0 || ($magnitude == 1.0 && $m0 != 1.0))} {
            set t [expr {-log($m0) / (log($magnitude) - log($m0))}]
            set crossing [expr {exp(log($f0) + $t * (log($frequency) - log($f0)))}]
            lappend found [list $crossing [expr {180.0 + $p0 + $t * ($phase - $p0)}]]
        }
        set previous [list $frequency $magnitude $phase]
    }
    return $found
}

# every unity crossing from 1 kHz to 1 GHz of a loop gain, a command that returns {re im} at a frequency, as
# {frequency margin}. A grid of 3 points a decade is sampled; an interval whose phase steps by more than 45 deg is
# halved in log frequency until it does not, so a gain that rises through 1 and falls back between two grid points
# is sampled inside its bump; an interval still stepping after 10 halvings is refused. Each change of side of 1
# is then refined by regula falsi (Illinois) on log magnitude against log frequency.
proc loopgain::search {gain} {
    set samples {}
    for {set k 0} {$k <= 18} {incr k} {
        lappend samples [sample $gain [expr {1e3 * 10 ** ($k / 3.0)}]]
    }
    set resolved [list [lindex $samples 0]]
    foreach next [lrange $samples 1 end] {
        lappend resolved {*}[resolve $gain [lindex $resolved end] $next 0]
    }
    # unwrap the phase along the samples
    set offset 0.0
    set previous ""
    set unwrapped {}
    foreach point $resolved {
        lassign $point frequency level phase
        if {$previous ne ""} {
            while {$phase + $offset - [lindex $previous 2] > 180} { set offset [expr {$offset - 360}] }
            while {$phase + $offset - [lindex $previous 2] < -180} { set offset [expr {$offset + 360}] }
        }
        set previous [list $frequency $level [expr {$phase + $offset}]]
        lappend unwrapped $previous
    }
    set found {}
    for {set i 1} {$i < [llength $unwrapped]} {incr i} {
        set low [lindex $unwrapped $i-1]
        set high [lindex $unwrapped $i]
        set a [lindex $low 1]
        set b [lindex $high 1]
        if {$a * $b < 0 || ($b == 0.0 && $a != 0.0)} {
            lappend found [refine $gain $low $high]
        }
    }
    return $found
}

# frequency, log magnitude and phase in degrees of the gain at a frequency
proc loopgain::sample {gain frequency} {
    lassign [{*}$gain $frequency] re im
    set magnitude [expr {hypot($re, $im)}]
    if {!($magnitude > 0) || $magnitude == Inf} {
        error "loopgain: the loop gain is $re, $im at $frequency Hz"
    }
    return [list $frequency [expr {log($magnitude)}] [degrees $re $im]]
}

# the samples after low up to high, with midpoints wherever the phase steps by more than 45 deg
proc loopgain::resolve {gain low high depth} {
    set step [expr {[lindex $high 2] - [lindex $low 2]}]
    set step [expr {abs($step - 360.0 * round($step / 360.0))}]
    if {$step <= 45.0} {
        return [list $high]
    }
    if {$depth >= 10} {
        error [format "loopgain: the phase steps by %.0f deg between %.6g and %.6g Hz, finer than the search resolves" \
            $step [lindex $low 0] [lindex $high 0]]
    }
    set middle [sample $gain [expr {sqrt([lindex $low 0] * [lindex $high 0])}]]
    return [concat [resolve $gain $low $middle [expr {$depth + 1}]] [resolve $gain $middle $high [expr {$depth + 1}]]]
}

# the crossing between two samples on either side of 1, the phase unwrapped against the lower one
proc loopgain::refine {gain low high} {
    lassign $low f0 y0 p0
    lassign $high f1 y1
    set x0 [expr {log($f0)}]
    set x1 [expr {log($f1)}]
    if {$y1 == 0.0} {
        set x $x1
        set point [sample $gain $f1]
    } else {
        set kept ""
        for {set i 0} {$i < 60} {incr i} {
            set x [expr {($x0 * $y1 - $x1 * $y0) / ($y1 - $y0)}]
            set point [sample $gain [expr {exp($x)}]]
            set y [lindex $point 1]
            if {abs($y) < 1e-10 || $x1 - $x0 < 1e-10} {
                break
            }
            # Illinois: the end kept twice in a row has its value halved
            if {$y * $y0 > 0} {
                set x0 $x
                set y0 $y
                if {$kept eq "high"} { set y1 [expr {$y1 / 2}] }
                set kept high
            } else {
                set x1 $x
                set y1 $y
                if {$kept eq "low"} { set y0 [expr {$y0 / 2}] }
                set kept low
            }
        }
        if {$i == 60} {
            error [format "loopgain: the crossing between %.6g and %.6g Hz does not converge in 60 steps" $f0 $f1]
        }
    }
    set p [lindex $point 2]
    while {$p - $p0 > 180} { set p [expr {$p - 360}] }
    while {$p - $p0 < -180} { set p [expr {$p + 360}] }
    return [list [lindex $point 0] [expr {180.0 + $p}]]
}

# least margin of a list of crossings, none failing with the caller's message
proc loopgain::margin {found none} {
    if {![llength $found]} {
        error $none
    }
    set least [lindex $found 0 1]
    foreach crossing $found {
        set least [expr {min($least, [lindex $crossing 1])}]
    }
    return $least
}
