namespace eval mna {}

proc mna::circuit {} {
    return [dict create nodes {} fixed {} conductances {} capacitances {} transconductances {} sources {} currents {}]
}

proc mna::node {circuitName name} {
    upvar 1 $circuitName circuit
    if {[dict exists $circuit fixed $name]} {
        return -1
    }
    if {![dict exists $circuit nodes $name]} {
        dict set circuit nodes $name [dict size [dict get $circuit nodes]]
    }
    return [dict get $circuit nodes $name]
}

# a node held at a fixed small-signal voltage (0 for a supply, 1 for a driven input)
proc mna::fix {circuitName name value} {
    upvar 1 $circuitName circuit
    if {[dict exists $circuit nodes $name]} {
        error "mna: node $name is already a free node"
    }
    dict set circuit fixed $name $value
}

proc mna::conductance {circuitName a b value} {
    upvar 1 $circuitName circuit
    dict lappend circuit conductances [list $a $b $value]
    foreach name [list $a $b] {
        node circuit $name
    }
}

proc mna::capacitance {circuitName a b value} {
    upvar 1 $circuitName circuit
    dict lappend circuit capacitances [list $a $b $value]
    foreach name [list $a $b] {
        node circuit $name
    }
}

proc mna::resistor {circuitName a b ohms} {
    upvar 1 $circuitName circuit
    if {$ohms <= 0} {
        error "mna: resistor from $a to $b of $ohms ohm"
    }
    conductance circuit $a $b [expr {1.0 / $ohms}]
}

# current gm * (v(p) - v(n)) flowing from node out through the source into node in
proc mna::transconductance {circuitName out in p n gm} {
    upvar 1 $circuitName circuit
    dict lappend circuit transconductances [list $out $in $p $n $gm]
    foreach name [list $out $in $p $n] {
        node circuit $name
    }
}

# mosfet small signal from table magnitudes; the same stamps hold for pmos
proc mna::mosfet {circuitName d g s b point width} {
    upvar 1 $circuitName circuit
    foreach name {gm gds gmb cgg cgs cgd cdb} {
        set $name [expr {[dict get $point $name] * $width}]
    }
    transconductance circuit $d $s $g $s $gm
    transconductance circuit $d $s $b $s $gmb
    conductance circuit $d $s $gds
    capacitance circuit $g $s $cgs
    capacitance circuit $g $d $cgd
    capacitance circuit $g $b [expr {max(0.0, $cgg - $cgs - $cgd)}]
    capacitance circuit $d $b $cdb
    capacitance circuit $s $b $cdb
}

# ideal voltage source of value v from p to n, its current is an unknown
proc mna::source {circuitName name p n value} {
    upvar 1 $circuitName circuit
    dict set circuit sources $name [list $p $n $value]
    foreach node [list $p $n] {
        node circuit $node
    }
}

# current injected into node
proc mna::inject {circuitName name node value} {
    upvar 1 $circuitName circuit
    dict set circuit currents $name [list $node $value]
    mna::node circuit $node
}

# solves at angular frequency omega; returns node voltages and source currents as a dict of {re im}
proc mna::solve {circuit omega} {
    set nodes [dict get $circuit nodes]
    set fixed [dict get $circuit fixed]
    set size [dict size $nodes]
    set sources [dict get $circuit sources]
    set branches [dict size $sources]
    set total [expr {$size + $branches}]

    # dense complex matrix as two real row lists, the right-hand side as the last column
    set row [lrepeat [expr {$total + 1}] 0.0]
    set re [lrepeat $total $row]
    set im [lrepeat $total $row]

    set stamp {{i j value part} {
        upvar 1 re re im im
        if {$i < 0 || $j < 0} return
        if {$part eq "re"} {
            lset re $i $j [expr {[lindex $re $i $j] + $value}]
        } else {
            lset im $i $j [expr {[lindex $im $i $j] + $value}]
        }
    }}
    # fixed nodes move to the right-hand side
    set rhs {{i j value part} {
        upvar 1 re re im im fixed fixed total total
        if {$i < 0} return
        set v [dict get $fixed $j]
        if {$v == 0} return
        if {$part eq "re"} {
            lset re $i $total [expr {[lindex $re $i $total] - $value * $v}]
        } else {
            lset im $i $total [expr {[lindex $im $i $total] - $value * $v}]
        }
    }}
    foreach {kind part scale} [list conductances re 1.0 capacitances im $omega] {
        if {![dict exists $circuit $kind]} continue
        foreach element [dict get $circuit $kind] {
            lassign $element a b value
            set value [expr {$value * $scale}]
            if {$value == 0} continue
            set ia [expr {[dict exists $nodes $a] ? [dict get $nodes $a] : -1}]
            set ib [expr {[dict exists $nodes $b] ? [dict get $nodes $b] : -1}]
            apply $stamp $ia $ia $value $part
            apply $stamp $ib $ib $value $part
            apply $stamp $ia $ib [expr {-$value}] $part
            apply $stamp $ib $ia [expr {-$value}] $part
            if {$ia >= 0 && $ib < 0} { apply $rhs $ia $b [expr {-$value}] $part }
            if {$ib >= 0 && $ia < 0} { apply $rhs $ib $a [expr {-$value}] $part }
        }
    }
    if {[dict exists $circuit transconductances]} {
        foreach element [dict get $circuit transconductances] {
            lassign $element out in p n gm
            set io [expr {[dict exists $nodes $out] ? [dict get $nodes $out] : -1}]
            set ii [expr {[dict exists $nodes $in] ? [dict get $nodes $in] : -1}]
            foreach control [list $p $n] sign {1.0 -1.0} {
                set value [expr {$sign * $gm}]
                if {[dict exists $nodes $control]} {
                    set ic [dict get $nodes $control]
                    apply $stamp $io $ic $value re
                    apply $stamp $ii $ic [expr {-$value}] re
                } else {
                    apply $rhs $io $control $value re
                    apply $rhs $ii $control [expr {-$value}] re
                }
            }
        }
    }
    set k $size
    dict for {name source} $sources {
        lassign $source p n value
        set ip [expr {[dict exists $nodes $p] ? [dict get $nodes $p] : -1}]
        set in [expr {[dict exists $nodes $n] ? [dict get $nodes $n] : -1}]
        # branch current flows from p through the source to n
        apply $stamp $ip $k 1.0 re
        apply $stamp $in $k -1.0 re
        apply $stamp $k $ip 1.0 re
        apply $stamp $k $in -1.0 re
        set known $value
        if {$ip < 0} { set known [expr {$known - [dict get $fixed $p]}] }
        if {$in < 0} { set known [expr {$known + [dict get $fixed $n]}] }
        lset re $k $total [expr {[lindex $re $k $total] + $known}]
        incr k
    }
    dict for {name current} [dict get $circuit currents] {
        lassign $current node value
        set i [dict get $nodes $node]
        lset re $i $total [expr {[lindex $re $i $total] + $value}]
    }

    # gaussian elimination with partial pivoting
    for {set col 0} {$col < $total} {incr col} {
        set pivot $col
        set best -1.0
        for {set r $col} {$r < $total} {incr r} {
            set magnitude [expr {abs([lindex $re $r $col]) + abs([lindex $im $r $col])}]
            if {$magnitude > $best} {
                set best $magnitude
                set pivot $r
            }
        }
        if {$best <= 0} {
            error "mna: singular matrix at column $col, omega $omega"
        }
        if {$pivot != $col} {
            set swap [lindex $re $col]
            lset re $col [lindex $re $pivot]
            lset re $pivot $swap
            set swap [lindex $im $col]
            lset im $col [lindex $im $pivot]
            lset im $pivot $swap
        }
        set pr [lindex $re $col $col]
        set pi [lindex $im $col $col]
        set norm [expr {$pr * $pr + $pi * $pi}]
        set rowre [lindex $re $col]
        set rowim [lindex $im $col]
        for {set r [expr {$col + 1}]} {$r < $total} {incr r} {
            set ar [lindex $re $r $col]
            set ai [lindex $im $r $col]
            if {$ar == 0 && $ai == 0} continue
            set fr [expr {($ar * $pr + $ai * $pi) / $norm}]
            set fi [expr {($ai * $pr - $ar * $pi) / $norm}]
            set targetre [lindex $re $r]
            set targetim [lindex $im $r]
            for {set c $col} {$c <= $total} {incr c} {
                set br [lindex $rowre $c]
                set bi [lindex $rowim $c]
                if {$br == 0 && $bi == 0} continue
                lset targetre $c [expr {[lindex $targetre $c] - ($fr * $br - $fi * $bi)}]
                lset targetim $c [expr {[lindex $targetim $c] - ($fr * $bi + $fi * $br)}]
            }
            lset re $r $targetre
            lset im $r $targetim
        }
    }
    set xre [lrepeat $total 0.0]
    set xim [lrepeat $total 0.0]
    for {set r [expr {$total - 1}]} {$r >= 0} {incr r -1} {
        set sr [lindex $re $r $total]
        set si [lindex $im $r $total]
        for {set c [expr {$r + 1}]} {$c < $total} {incr c} {
            set ar [lindex $re $r $c]
            set ai [lindex $im $r $c]
            set vr [lindex $xre $c]
            set vi [lindex $xim $c]
            set sr [expr {$sr - ($ar * $vr - $ai * $vi)}]
            set si [expr {$si - ($ar * $vi + $ai * $vr)}]
        }
        set pr [lindex $re $r $r]
        set pi [lindex $im $r $r]
        set norm [expr {$pr * $pr + $pi * $pi}]
        lset xre $r [expr {($sr * $pr + $si * $pi) / $norm}]
        lset xim $r [expr {($si * $pr - $sr * $pi) / $norm}]
    }

    set result [dict create]
    dict for {name i} $nodes {
        dict set result $name [list [lindex $xre $i] [lindex $xim $i]]
    }
    dict for {name value} $fixed {
        dict set result $name [list [expr {double($value)}] 0.0]
    }
    set k $size
    dict for {name source} $sources {
        dict set result i($name) [list [lindex $xre $k] [lindex $xim $k]]
        incr k
    }
    return $result
}

# complex helpers on {re im} pairs
proc mna::cdiv {a b} {
    lassign $a ar ai
    lassign $b br bi
    set norm [expr {$br * $br + $bi * $bi}]
    return [list [expr {($ar * $br + $ai * $bi) / $norm}] [expr {($ai * $br - $ar * $bi) / $norm}]]
}

proc mna::csub {a b} {
    return [list [expr {[lindex $a 0] - [lindex $b 0]}] [expr {[lindex $a 1] - [lindex $b 1]}]]
}

proc mna::magnitude {a} {
    return [expr {hypot([lindex $a 0], [lindex $a 1])}]
}

proc mna::phase {a} {
    return [expr {atan2([lindex $a 1], [lindex $a 0]) * 180.0 / acos(-1)}]
}

# loop gain of a Tian probe: source vprobe from driver to load, current iprobe into driver
proc mna::tian {circuit omega driver} {
    set a $circuit
    dict set a sources vprobe [lreplace [dict get $a sources vprobe] 2 2 1.0]
    dict set a currents iprobe [list $driver 0.0]
    set b $circuit
    dict set b sources vprobe [lreplace [dict get $b sources vprobe] 2 2 0.0]
    dict set b currents iprobe [list $driver 1.0]
    set ra [solve $a $omega]
    set rb [solve $b $omega]
    return [loopgain::tian [dict get $ra $driver] [dict get $ra i(vprobe)] \
        [dict get $rb $driver] [dict get $rb i(vprobe)]]
}
