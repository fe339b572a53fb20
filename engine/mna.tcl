namespace eval mna {
    # compiled eliminations by pattern and count of right-hand sides, each a list of procedures
    variable programs
    array set programs {}
    variable compiled 0
}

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
proc mna::solve {circuit omega {names {}}} {
    return [lindex [solve_all $circuit $omega [list $circuit] $names] 0]
}

# the matrix of a circuit with the sources and injected currents of each variant as right-hand sides, one
# elimination; a variant is the circuit with other values of its sources and currents. The unknowns are taken in
# the assembled order. A solve picks its pivots, each on the diagonal unless another row of the column is ten times
# larger, and compiles the elimination with those pivots into a procedure of plain steps for its pattern of non-zero
# entries; later solves of the pattern run those procedures, and pick again where each has a pivot below a tenth of
# its column. With names, only those nodes and source currents (i(NAME)) are returned.
proc mna::solve_all {circuit omega variants {names {}}} {
    variable programs
    set matrix [assemble $circuit]
    dict with matrix {}
    set columns {}
    foreach variant $variants {
        set rhs [right_hand_side $matrix $variant $omega]
        lappend columns [lmap i $order {lindex $rhs $i}]
    }
    set key [list $pattern [llength $columns]]
    set solutions {}
    if {[info exists programs($key)]} {
        foreach program $programs($key) {
            set solutions [$program $g $c $omega $columns]
            if {[llength $solutions]} {
                break
            }
        }
    }
    if {![llength $solutions]} {
        lassign [eliminate $matrix $omega $columns] solutions pivots
        lappend programs($key) [compile $pattern $pivots [llength $columns]]
    }
    if {![llength $names]} {
        set names [concat [dict keys $nodes] [dict keys $fixed] [lmap name $source_names {string cat i( $name )}]]
    }
    set results {}
    foreach solution $solutions {
        lassign $solution xre xim
        set result [dict create]
        foreach name $names {
            if {[dict exists $fixed $name]} {
                dict set result $name [list [expr {double([dict get $fixed $name])}] 0.0]
            } elseif {[dict exists $unknowns $name]} {
                set at [dict get $unknowns $name]
                dict set result $name [list [lindex $xre $at] [lindex $xim $at]]
            } else {
                error "mna: no node or source $name"
            }
        }
        lappend results $result
    }
    return $results
}

# gaussian elimination with pivots picked as it goes, on the assembled matrix and right-hand sides in the assembled
# order; returns the solutions as {re im} lists by unknown and the row picked at each column
proc mna::eliminate {matrix omega columns} {
    dict with matrix {}
    set width [llength $columns]

    # rows of the real and imaginary parts in the assembled order, the right-hand sides as the last columns
    set re {}
    set im {}
    set zeros [lrepeat $total 0.0]
    set i 0
    foreach rowre $g rowc $c nonzero $capacitive {
        set rowim $zeros
        foreach j $nonzero {
            lset rowim $j [expr {[lindex $rowc $j] * $omega}]
        }
        foreach column $columns {
            lassign [lindex $column $i] r m
            lappend rowre $r
            lappend rowim $m
        }
        lappend re $rowre
        lappend im $rowim
        incr i
    }
    set last [expr {$total + $width - 1}]

    # gaussian elimination on the non-zero entries: the columns of each row and the rows of each column grow as
    # entries fill in; the columns of each pivot row are kept for the back substitution
    set rhs_columns {}
    for {set k $total} {$k <= $last} {incr k} {
        lappend rhs_columns $k
    }
    set cols $pattern
    set rows_of $transposed
    set uses {}
    set pivots {}
    for {set col 0} {$col < $total} {incr col} {
        set pivot $col
        set best -1.0
        set below {}
        foreach r [lindex $rows_of $col] {
            if {$r < $col} continue
            lappend below $r
            set magnitude [expr {abs([lindex $re $r $col]) + abs([lindex $im $r $col])}]
            if {$magnitude > $best} {
                set best $magnitude
                set pivot $r
            }
        }
        if {$best <= 0} {
            error "mna: singular matrix at column $col, omega $omega"
        }
        if {$col in $below && abs([lindex $re $col $col]) + abs([lindex $im $col $col]) >= 0.1 * $best} {
            set pivot $col
        }
        lappend pivots $pivot
        if {$pivot != $col} {
            foreach name {re im cols} {
                set swap [lindex [set $name] $col]
                lset $name $col [lindex [set $name] $pivot]
                lset $name $pivot $swap
            }
            # the two rows trade places in the row lists of their columns
            foreach k [lsort -integer -unique [concat [lindex $cols $col] [lindex $cols $pivot]]] {
                lset rows_of $k [lmap r [lindex $rows_of $k] {
                    expr {$r == $col ? $pivot : ($r == $pivot ? $col : $r)}
                }]
            }
            set below [lmap r $below {expr {$r == $col ? $pivot : ($r == $pivot ? $col : $r)}}]
        }
        set pr [lindex $re $col $col]
        set pi [lindex $im $col $col]
        set norm [expr {$pr * $pr + $pi * $pi}]
        set rowre [lindex $re $col]
        set rowim [lindex $im $col]
        set used {}
        foreach k [lsort -integer [lindex $cols $col]] {
            if {$k > $col} {
                lappend used $k
            }
        }
        lappend used {*}$rhs_columns
        lappend uses $used
        foreach r $below {
            if {$r == $col} continue
            set ar [lindex $re $r $col]
            set ai [lindex $im $r $col]
            if {$ar == 0 && $ai == 0} continue
            set fr [expr {($ar * $pr + $ai * $pi) / $norm}]
            set fi [expr {($ai * $pr - $ar * $pi) / $norm}]
            set targetre [lindex $re $r]
            set targetim [lindex $im $r]
            set targetcols [lindex $cols $r]
            lset targetre $col 0.0
            lset targetim $col 0.0
            foreach k $used {
                set br [lindex $rowre $k]
                set bi [lindex $rowim $k]
                if {$br == 0 && $bi == 0} continue
                lset targetre $k [expr {[lindex $targetre $k] - ($fr * $br - $fi * $bi)}]
                lset targetim $k [expr {[lindex $targetim $k] - ($fr * $bi + $fi * $br)}]
                if {$k < $total && $k ni $targetcols} {
                    lappend targetcols $k
                    lset rows_of $k [linsert [lindex $rows_of $k] end $r]
                }
            }
            lset re $r $targetre
            lset im $r $targetim
            lset cols $r $targetcols
        }
    }

    # back substitution, one right-hand side at a time
    set solutions {}
    for {set k 0} {$k < $width} {incr k} {
        set column [expr {$total + $k}]
        set xre $zeros
        set xim $zeros
        for {set r [expr {$total - 1}]} {$r >= 0} {incr r -1} {
            set sr [lindex $re $r $column]
            set si [lindex $im $r $column]
            foreach c [lindex $uses $r] {
                if {$c >= $total} break
                set ar [lindex $re $r $c]
                set ai [lindex $im $r $c]
                if {$ar == 0 && $ai == 0} continue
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
        lappend solutions [list $xre $xim]
    }
    return [list $solutions $pivots]
}

# a procedure that solves a pattern with the given pivots; it takes the rows of g and c, omega and the right-hand
# sides as eliminate does, and returns an empty list where a pivot falls below a tenth of its column
proc mna::compile {pattern pivots width} {
    variable compiled
    set total [llength $pattern]
    set body {}
    # each entry is a pair of variables, a the real and b the imaginary part, named by its row and its column
    set i 0
    foreach row $pattern {
        foreach j $row {
            lappend body "set a${i}_$j \[lindex \$g $i $j\]" "set b${i}_$j \[expr {\[lindex \$c $i $j\] * \$omega}\]"
        }
        for {set k 0} {$k < $width} {incr k} {
            lappend body "lassign \[lindex \$rhs $k $i\] y${i}_$k z${i}_$k"
        }
        incr i
    }
    set filled $pattern
    set place {}
    for {set i 0} {$i < $total} {incr i} {
        lappend place $i
    }
    set uses {}
    for {set col 0} {$col < $total} {incr col} {
        set pivot [lindex $pivots $col]
        set swap [lindex $place $col]
        lset place $col [lindex $place $pivot]
        lset place $pivot $swap
        set p [lindex $place $col]
        set candidates {}
        for {set at $col} {$at < $total} {incr at} {
            set r [lindex $place $at]
            if {$col in [lindex $filled $r]} {
                lappend candidates "abs(\$a${r}_$col) + abs(\$b${r}_$col)"
            }
        }
        lappend body "set m \[expr {abs(\$a${p}_$col) + abs(\$b${p}_$col)}\]" \
            "if {\$m == 0 || \$m < 0.1 * max([join $candidates {, }])} {return {}}" \
            "set n \[expr {\$a${p}_$col * \$a${p}_$col + \$b${p}_$col * \$b${p}_$col}\]"
        set used [lsort -integer [lmap k [lindex $filled $p] {expr {$k > $col ? $k : [continue]}}]]
        lappend uses $used
        for {set at [expr {$col + 1}]} {$at < $total} {incr at} {
            set r [lindex $place $at]
            set row [lindex $filled $r]
            if {$col ni $row} continue
            lappend body "set fr \[expr {(\$a${r}_$col * \$a${p}_$col + \$b${r}_$col * \$b${p}_$col) / \$n}\]" \
                "set fi \[expr {(\$b${r}_$col * \$a${p}_$col - \$a${r}_$col * \$b${p}_$col) / \$n}\]"
            foreach k $used {
                if {$k ni $row} {
                    lappend row $k
                    lappend body "set a${r}_$k 0.0" "set b${r}_$k 0.0"
                }
                lappend body "set a${r}_$k \[expr {\$a${r}_$k - (\$fr * \$a${p}_$k - \$fi * \$b${p}_$k)}\]" \
                    "set b${r}_$k \[expr {\$b${r}_$k - (\$fr * \$b${p}_$k + \$fi * \$a${p}_$k)}\]"
            }
            lset filled $r $row
            for {set k 0} {$k < $width} {incr k} {
                lappend body "set y${r}_$k \[expr {\$y${r}_$k - (\$fr * \$y${p}_$k - \$fi * \$z${p}_$k)}\]" \
                    "set z${r}_$k \[expr {\$z${r}_$k - (\$fr * \$z${p}_$k + \$fi * \$y${p}_$k)}\]"
            }
        }
    }
    # back substitution: the unknown of each column from the row placed there
    for {set col [expr {$total - 1}]} {$col >= 0} {incr col -1} {
        set r [lindex $place $col]
        for {set k 0} {$k < $width} {incr k} {
            set sr "\$y${r}_$k"
            set si "\$z${r}_$k"
            foreach j [lindex $uses $col] {
                append sr " - (\$a${r}_$j * \$u${j}_$k - \$b${r}_$j * \$v${j}_$k)"
                append si " - (\$a${r}_$j * \$v${j}_$k + \$b${r}_$j * \$u${j}_$k)"
            }
            lappend body "set sr \[expr {$sr}\]" "set si \[expr {$si}\]" \
                "set n \[expr {\$a${r}_$col * \$a${r}_$col + \$b${r}_$col * \$b${r}_$col}\]" \
                "set u${col}_$k \[expr {(\$sr * \$a${r}_$col + \$si * \$b${r}_$col) / \$n}\]" \
                "set v${col}_$k \[expr {(\$si * \$a${r}_$col - \$sr * \$b${r}_$col) / \$n}\]"
        }
    }
    set solutions {}
    for {set k 0} {$k < $width} {incr k} {
        set re {}
        set im {}
        for {set col 0} {$col < $total} {incr col} {
            append re " \$u${col}_$k"
            append im " \$v${col}_$k"
        }
        lappend solutions "\[list \[list$re\] \[list$im\]\]"
    }
    lappend body "return \[list [join $solutions { }]\]"
    set name [namespace current]::program[incr compiled]
    proc $name {g c omega rhs} [join $body \n]
    return $name
}
# the matrix of a circuit, kept by the circuit for the next frequency (the values of its sources and currents do not
# enter it): rows of conductance g and of capacitance c, and the
# right-hand side that the fixed nodes give through conductances (fixed_g) and through capacitances (fixed_c, times
# omega in the imaginary part)
proc mna::assemble {circuit} {
    variable assembled
    if {[info exists assembled($circuit)]} {
        return $assembled($circuit)
    }
    set nodes [dict get $circuit nodes]
    set fixed [dict get $circuit fixed]
    set size [dict size $nodes]
    set sources [dict get $circuit sources]
    set total [expr {$size + [dict size $sources]}]
    set row [lrepeat $total 0.0]
    set g [lrepeat $total $row]
    set c [lrepeat $total $row]
    set fixed_g [lrepeat $total 0.0]
    set fixed_c [lrepeat $total 0.0]

    foreach {kind matrix side} {conductances g fixed_g capacitances c fixed_c} {
        foreach element [dict get $circuit $kind] {
            lassign $element a b value
            if {$value == 0} continue
            set ia [expr {[dict exists $nodes $a] ? [dict get $nodes $a] : -1}]
            set ib [expr {[dict exists $nodes $b] ? [dict get $nodes $b] : -1}]
            foreach {i j v} [list $ia $ia $value $ib $ib $value $ia $ib [expr {-$value}] $ib $ia [expr {-$value}]] {
                if {$i >= 0 && $j >= 0} {
                    lset $matrix $i $j [expr {[lindex [set $matrix] $i $j] + $v}]
                }
            }
            # a fixed node moves to the right-hand side
            if {$ia >= 0 && $ib < 0 && [dict get $fixed $b] != 0} {
                lset $side $ia [expr {[lindex [set $side] $ia] + $value * [dict get $fixed $b]}]
            }
            if {$ib >= 0 && $ia < 0 && [dict get $fixed $a] != 0} {
                lset $side $ib [expr {[lindex [set $side] $ib] + $value * [dict get $fixed $a]}]
            }
        }
    }
    foreach element [dict get $circuit transconductances] {
        lassign $element out in p n gm
        set io [expr {[dict exists $nodes $out] ? [dict get $nodes $out] : -1}]
        set ii [expr {[dict exists $nodes $in] ? [dict get $nodes $in] : -1}]
        foreach control [list $p $n] sign {1.0 -1.0} {
            set value [expr {$sign * $gm}]
            foreach {i v} [list $io $value $ii [expr {-$value}]] {
                if {$i < 0} continue
                if {[dict exists $nodes $control]} {
                    set ic [dict get $nodes $control]
                    lset g $i $ic [expr {[lindex $g $i $ic] + $v}]
                } elseif {[dict get $fixed $control] != 0} {
                    lset fixed_g $i [expr {[lindex $fixed_g $i] - $v * [dict get $fixed $control]}]
                }
            }
        }
    }
    # branch current flows from p through the source to n
    set k $size
    set source_names {}
    dict for {name source} $sources {
        lassign $source p n
        foreach {node sign} [list $p 1.0 $n -1.0] {
            if {[dict exists $nodes $node]} {
                set i [dict get $nodes $node]
                lset g $i $k [expr {[lindex $g $i $k] + $sign}]
                lset g $k $i [expr {[lindex $g $k $i] + $sign}]
            }
        }
        lappend source_names $name
        incr k
    }
    # the unknowns in an order of least fill, the rows and columns of g and c taken in it
    set order [order $g $c $total]
    set position [lrepeat $total 0]
    set k 0
    foreach i $order {
        lset position $i $k
        incr k
    }
    set unknowns [dict create]
    dict for {name i} $nodes {
        dict set unknowns $name [lindex $position $i]
    }
    set index $size
    foreach name $source_names {
        dict set unknowns i($name) [lindex $position $index]
        incr index
    }
    set g [lmap i $order {
        set row [lindex $g $i]
        lmap j $order {lindex $row $j}
    }]
    set c [lmap i $order {
        set row [lindex $c $i]
        lmap j $order {lindex $row $j}
    }]
    set capacitive [lmap row $c {
        set nonzero {}
        set j 0
        foreach value $row {
            if {$value != 0} {
                lappend nonzero $j
            }
            incr j
        }
        set nonzero
    }]
    # the columns of each row where g or c is not zero, and the rows of each column
    set pattern {}
    set transposed [lrepeat $total {}]
    set i 0
    foreach rowg $g rowc $c {
        set nonzero {}
        set j 0
        foreach x $rowg y $rowc {
            if {$x != 0 || $y != 0} {
                lappend nonzero $j
                lset transposed $j [linsert [lindex $transposed $j] end $i]
            }
            incr j
        }
        lappend pattern $nonzero
        incr i
    }
    set assembled($circuit) [dict create total $total size $size nodes $nodes fixed $fixed source_names $source_names \
        order $order unknowns $unknowns g $g c $c capacitive $capacitive pattern $pattern transposed $transposed \
        fixed_g $fixed_g fixed_c $fixed_c]
    return $assembled($circuit)
}

# minimum-degree order of the unknowns on the pattern of g + c and its transpose, so that the elimination fills in
# few entries
proc mna::order {g c total} {
    for {set i 0} {$i < $total} {incr i} {
        set links($i) {}
    }
    for {set i 0} {$i < $total} {incr i} {
        for {set j [expr {$i + 1}]} {$j < $total} {incr j} {
            if {[lindex $g $i $j] != 0 || [lindex $c $i $j] != 0 || [lindex $g $j $i] != 0 || [lindex $c $j $i] != 0} {
                lappend links($i) $j
                lappend links($j) $i
            }
        }
    }
    set left {}
    for {set i 0} {$i < $total} {incr i} {
        lappend left $i
    }
    set order {}
    while {[llength $left]} {
        set best [lindex $left 0]
        foreach i $left {
            if {[llength $links($i)] < [llength $links($best)]} {
                set best $i
            }
        }
        lappend order $best
        set left [lsearch -all -inline -not -exact $left $best]
        # eliminating an unknown links its neighbours to each other
        set neighbours $links($best)
        foreach a $neighbours {
            set links($a) [lsearch -all -inline -not -exact $links($a) $best]
            foreach b $neighbours {
                if {$a != $b && $b ni $links($a)} {
                    lappend links($a) $b
                }
            }
        }
    }
    return $order
}

# the right-hand side of one circuit on an assembled matrix, as {re im} of each row
proc mna::right_hand_side {matrix circuit omega} {
    dict with matrix {}
    set rhs {}
    foreach fg $fixed_g fc $fixed_c {
        lappend rhs [list $fg [expr {$fc * $omega}]]
    }
    set k $size
    dict for {name source} [dict get $circuit sources] {
        lassign $source p n value
        set known $value
        if {![dict exists $nodes $p]} { set known [expr {$known - [dict get $fixed $p]}] }
        if {![dict exists $nodes $n]} { set known [expr {$known + [dict get $fixed $n]}] }
        lset rhs $k 0 [expr {[lindex $rhs $k 0] + $known}]
        incr k
    }
    dict for {name current} [dict get $circuit currents] {
        lassign $current node value
        set i [dict get $nodes $node]
        lset rhs $i 0 [expr {[lindex $rhs $i 0] + $value}]
    }
    return $rhs
}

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
    lassign [solve_all $circuit $omega [list $a $b] [list $driver i(vprobe)]] ra rb
    return [loopgain::tian [dict get $ra $driver] [dict get $ra i(vprobe)] \
        [dict get $rb $driver] [dict get $rb i(vprobe)]]
}
