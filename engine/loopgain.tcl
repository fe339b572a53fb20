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

proc loopgain::degrees {re im} {
    return [expr {atan2($im, $re) * 180.0 / acos(-1)}]
}

# every unity crossing of samples {frequency re im} as {frequency margin}
# The phase is unwrapped from the lowest frequency. A refine command, called with a frequency and returning
# {re im}, bisects each bracket. Without one the crossing is interpolated in log frequency and log magnitude.
proc loopgain::crossings {samples {refine ""}} {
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
            if {$refine eq ""} {
                set t [expr {-log($m0) / (log($magnitude) - log($m0))}]
                set crossing [expr {exp(log($f0) + $t * (log($frequency) - log($f0)))}]
                lappend found [list $crossing [expr {180.0 + $p0 + $t * ($phase - $p0)}]]
            } else {
                lappend found [bisect $refine $f0 $m0 $p0 $frequency]
            }
        }
        set previous [list $frequency $magnitude $phase]
    }
    return $found
}

# 12 geometric bisections, the phase at the last midpoint unwrapped against the lower grid point
proc loopgain::bisect {refine low low_magnitude low_phase high} {
    for {set i 0} {$i < 12} {incr i} {
        set middle [expr {sqrt($low * $high)}]
        lassign [{*}$refine $middle] re im
        set m [expr {hypot($re, $im)}]
        if {($low_magnitude - 1.0) * ($m - 1.0) > 0} {
            set low $middle
            set low_magnitude $m
        } else {
            set high $middle
        }
    }
    set crossing [expr {sqrt($low * $high)}]
    set p [degrees {*}[{*}$refine $crossing]]
    while {$p - $low_phase > 180} { set p [expr {$p - 360}] }
    while {$p - $low_phase < -180} { set p [expr {$p + 360}] }
    return [list $crossing [expr {180.0 + $p}]]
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
