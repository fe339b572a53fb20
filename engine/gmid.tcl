namespace eval gmid {
    variable folder [file join [file dirname [file dirname [file normalize [info script]]]] build tables]
    variable corners {tt ss ff sf fs}
    variable columns {temp l vds vsb vgs id gm gds gmb cgg cgs cgd cdb vth vdsat}
    variable axes {temp l vds vsb}
    # what a lookup returns: the table's columns from vgs on, then three ratios
    variable quantities {vgs id gm gds gmb cgg cgs cgd cdb vth vdsat gm_id gm_gds ft}
    # one value of a table row
    variable number {[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?}
    variable numbers "^${number}(?:\t${number})*\$"
    variable tables
    array set tables {}
    variable rows
    array set rows {}
    variable sweeps
    array set sweeps {}
    # brackets of each table axis by coordinate
    variable edges
    array set edges {}
    variable memo
    array set memo {}
}

proc gmid::path {device corner} {
    variable folder
    return [file join $folder $device.$corner.tsv]
}

proc gmid::key {values} {
    return [join [lmap value $values {format %.6g $value}] /]
}

# reads a table once and indexes its sweeps by temp, l, vds and vsb; the rows of a sweep are checked and parsed when
# the sweep is first used, since the engine reads only a few hundred of a table's thousand sweeps
proc gmid::load {device corner} {
    variable corners
    variable columns
    variable tables
    variable rows
    variable sweeps
    if {[info exists tables($device,$corner)]} {
        return $tables($device,$corner)
    }
    if {$corner ni $corners} {
        error "$device: corner $corner is not a table corner ([join $corners {, }])"
    }
    # a table read again may have changed under the same folder
    variable memo
    array unset memo
    variable edges
    array unset edges $device,$corner,*
    array unset sweeps $device,$corner,*
    set path [path $device $corner]
    if {![file readable $path]} {
        error "$device $corner: no table at $path (make tables builds it)"
    }
    # the tables are ASCII: a byte that is not reads as one character, which the sweep's check refuses
    set in [open $path]
    fconfigure $in -encoding iso8859-1
    set lines [split [read $in] \n]
    close $in
    if {[lindex $lines 0] ne [join $columns \t]} {
        error "$device $corner: garbled table $path, line 1 is not the header"
    }
    # the rows without the header and the empty lines at the end
    set end [expr {[llength $lines] - 1}]
    while {$end > 0 && [lindex $lines $end] eq ""} {
        incr end -1
    }
    set lines [lrange $lines 1 $end]
    if {![llength $lines]} {
        error "$device $corner: garbled table $path, no rows"
    }

    # each sweep is one vgs sweep of the same length
    set first [head $device $corner $path $lines 0]
    set points 0
    foreach line $lines {
        if {[head $device $corner $path [list $line] 0 [expr {$points + 2}]] ne $first} {
            break
        }
        incr points
    }
    if {[llength $lines] % $points} {
        error "$device $corner: garbled table $path, [llength $lines] rows are not whole sweeps of $points"
    }
    set starts [dict create]
    set values {temp {} l {} vds {} vsb {}}
    for {set start 0} {$start < [llength $lines]} {incr start $points} {
        set key [head $device $corner $path $lines $start]
        if {[head $device $corner $path $lines [expr {$start + $points - 1}]] ne $key} {
            error "$device $corner: garbled table $path, line [expr {$start + 2}] starts a sweep that is cut short"
        }
        dict set starts $key $start
        foreach axis {temp l vds vsb} value [split $key /] {
            dict lappend values $axis $value
        }
    }
    set grid [dict create]
    set count 1
    dict for {axis list} $values {
        set list [lsort -real -unique $list]
        dict set grid $axis $list
        set count [expr {$count * [llength $list]}]
    }
    if {$count != [dict size $starts]} {
        error "$device $corner: garbled table $path, [dict size $starts] sweeps do not fill the grid of $count"
    }
    set rows($device,$corner) $lines
    set tables($device,$corner) [dict create path $path grid $grid starts $starts points $points]
    return $tables($device,$corner)
}

# the key of row index of lines (temp, l, vds and vsb); line is its line number in the file for the message
proc gmid::head {device corner path lines index {line ""}} {
    set fields [lrange [split [lindex $lines $index] \t] 0 3]
    if {[llength $fields] != 4 || [catch {key $fields} key]} {
        error "$device $corner: garbled table $path, line [expr {$line eq "" ? $index + 2 : $line}]"
    }
    return $key
}

# columns of one sweep as lists of numbers, with the columns from vgs on also as one list of lists
proc gmid::block {device corner key} {
    variable tables
    variable columns
    variable rows
    variable sweeps
    if {[info exists sweeps($device,$corner,$key)]} {
        return $sweeps($device,$corner,$key)
    }
    set table $tables($device,$corner)
    set start [dict get $table starts $key]
    set block [lrange $rows($device,$corner) $start [expr {$start + [dict get $table points] - 1}]]
    set text [join $block \t]
    set values [split $text \t]
    variable numbers
    if {![regexp -- $numbers $text] || [llength $values] != [llength $block] * [llength $columns]} {
        refuse $device $corner $key $block $start
    }
    set parsed [transpose $values]
    set vgs [dict get $parsed vgs]
    for {set i 1} {$i < [llength $vgs]} {incr i} {
        if {[lindex $vgs $i] <= [lindex $vgs $i-1]} {
            error "$device $corner: garbled table, vgs does not rise in the sweep at $key"
        }
    }
    # the strong-inversion branch for gm/ID lookups: the peak of gm/ID and gm/ID from there up
    set ratio [lmap g [dict get $parsed gm] i [dict get $parsed id] {expr {$i > 0 ? double($g) / $i : 0.0}}]
    set peak 0
    for {set i 1} {$i < [llength $ratio]} {incr i} {
        if {[lindex $ratio $i] > [lindex $ratio $peak]} {
            set peak $i
        }
    }
    dict set parsed peak $peak
    dict set parsed falling [lrange $ratio $peak end]
    dict set parsed rising [lmap r [lrange $ratio $peak end] {expr {-$r}}]
    dict set parsed quantities [lmap column [lrange $columns 4 end] {dict get $parsed $column}]
    set sweeps($device,$corner,$key) $parsed
    return $parsed
}

# the columns of a sweep's values, row after row, as a dict of lists; the numbers are read when first used, vgs now
proc gmid::transpose {values} {
    foreach name {vgs id gm gds gmb cgg cgs cgd cdb vth vdsat} {
        set $name {}
    }
    foreach {- - - - a0 a1 a2 a3 a4 a5 a6 a7 a8 a9 a10} $values {
        lappend vgs [expr {double($a0)}]
        lappend id $a1
        lappend gm $a2
        lappend gds $a3
        lappend gmb $a4
        lappend cgg $a5
        lappend cgs $a6
        lappend cgd $a7
        lappend cdb $a8
        lappend vth $a9
        lappend vdsat $a10
    }
    return [dict create vgs $vgs id $id gm $gm gds $gds gmb $gmb cgg $cgg cgs $cgs cgd $cgd cdb $cdb vth $vth \
        vdsat $vdsat]
}

# the first fault of a sweep that did not parse, with its line or its value
proc gmid::refuse {device corner key block start} {
    variable tables
    variable columns
    variable number
    set path [dict get $tables($device,$corner) path]
    set line [expr {$start + 1}]
    foreach row $block {
        incr line
        if {[regexp -- {[^-+0-9.eE\t]} $row] || [llength [split $row \t]] != [llength $columns]} {
            error "$device $corner: garbled table $path, line $line"
        }
    }
    foreach row $block {
        foreach value [split $row \t] {
            if {![regexp -- "^${number}\$" $value]} {
                error "$device $corner: garbled value $value in the sweep at $key"
            }
        }
    }
    error "$device $corner: garbled sweep at $key in $path"
}

# lower index and weight of the upper neighbour along one axis
proc gmid::bracket {device corner name list value unit} {
    set low [lindex $list 0]
    set high [lindex $list end]
    set tolerance [expr {1e-9 * max(1.0, abs($high))}]
    if {$value < $low - $tolerance || $value > $high + $tolerance} {
        error "$device $corner: $name $value$unit is outside the table ($low to $high$unit)"
    }
    for {set i 0} {$i < [llength $list] - 1} {incr i} {
        if {$value <= [lindex $list $i+1] + $tolerance} {
            break
        }
    }
    set lower [lindex $list $i]
    if {abs($value - $lower) <= $tolerance || [llength $list] == 1} {
        return [list $i 0.0]
    }
    set upper [lindex $list $i+1]
    # a value on a grid point reads that row alone
    if {abs($value - $upper) <= $tolerance} {
        return [list [expr {$i + 1}] 0.0]
    }
    return [list $i [expr {($value - $lower) / ($upper - $lower)}]]
}

# index of the last entry of a rising list that is below value, held from 0 to length - 2
proc gmid::below {list value} {
    set i [lsearch -sorted -increasing -real -bisect $list $value]
    while {$i >= 0 && [lindex $list $i] >= $value} {
        incr i -1
    }
    return [expr {min(max($i, 0), [llength $list] - 2)}]
}

# every quantity of one sweep (its key names it in messages) at a vgs, a gm/ID or a current density, as a list in the order
# of quantities
proc gmid::point {device corner key sweep by value} {
    set vgs [dict get $sweep vgs]
    set id [dict get $sweep id]
    if {$by eq "vgs"} {
        if {$value < [lindex $vgs 0] - 1e-9 || $value > [lindex $vgs end] + 1e-9} {
            error "$device $corner: vgs $value V is outside the table ([lindex $vgs 0] to [lindex $vgs end] V)"
        }
        set i [below $vgs $value]
        set fraction [expr {($value - [lindex $vgs $i]) / ([lindex $vgs $i+1] - [lindex $vgs $i])}]
    } elseif {$by eq "gmid"} {
        # the strong-inversion branch, from the peak of gm/ID up to the top of the sweep, falls
        set peak [dict get $sweep peak]
        set falling [dict get $sweep falling]
        set top [lindex $falling 0]
        set bottom [lindex $falling end]
        if {$value > $top + 1e-9 || $value < $bottom - 1e-9} {
            error [format "%s %s: gm/ID %g 1/V is outside the table (%.4g to %.4g 1/V at %s)" \
                $device $corner $value $bottom $top [string map {/ { }} $key]]
        }
        # the negated branch rises, so the same search finds the pair that holds the value
        set j [below [dict get $sweep rising] [expr {-$value}]]
        set i [expr {$peak + $j}]
        set span [expr {[lindex $falling $j] - [lindex $falling $j+1]}]
        set fraction [expr {$span > 0 ? ([lindex $falling $j] - $value) / $span : 0.0}]
        set fraction [expr {min(1.0, max(0.0, $fraction))}]
    } elseif {$by eq "id"} {
        # current density in A per um, on the rising sweep
        if {$value <= 0 || $value < [lindex $id 0] || $value > [lindex $id end]} {
            error [format "%s %s: current density %g A/um is outside the table (%.4g to %.4g A/um at %s)" \
                $device $corner $value [lindex $id 0] [lindex $id end] [string map {/ { }} $key]]
        }
        set i [below $id $value]
        set span [expr {[lindex $id $i+1] - [lindex $id $i]}]
        set fraction [expr {$span > 0 ? ($value - [lindex $id $i]) / $span : 0.0}]
    } else {
        error "lookup is by vgs, gmid or id, not $by"
    }
    set result [lmap list [dict get $sweep quantities] {
        set a [lindex $list $i]
        expr {$a + $fraction * ([lindex $list $i+1] - $a)}
    }]
    lassign $result - id gm gds - cgg
    lappend result [expr {$by eq "gmid" ? double($value) : ($id > 0 ? $gm / $id : 0.0)}] [expr {$gm / $gds}] \
        [expr {$gm / (2 * acos(-1) * $cgg)}]
    return $result
}

# device, corner, temp (C), l (um), vds and vsb (V, magnitudes), then vgs V, gmid 1/V or id A/um
proc gmid::lookup {device corner temp l vds vsb by value} {
    variable memo
    variable folder
    set memo_key [list $folder $device $corner $temp $l $vds $vsb $by $value]
    if {[info exists memo($memo_key)]} {
        return $memo($memo_key)
    }
    variable quantities
    set values [interpolate $device $corner $temp $l $vds $vsb $by $value]
    set memo($memo_key) [dict create {*}[concat {*}[lmap name $quantities number $values {list $name $number}]]]
    return $memo($memo_key)
}

# the lookup itself as a list in the order of quantities, which the engine repeats often with the same arguments
proc gmid::interpolate {device corner temp l vds vsb by value} {
    variable edges
    variable sweeps
    set table [load $device $corner]
    set grid [dict get $table grid]
    set brackets {}
    foreach axis {temp l vds vsb} name {temperature L VDS VSB} unit {" C" " um" " V" " V"} \
            coordinate [list $temp $l $vds $vsb] {
        set edge $device,$corner,$axis,$coordinate
        if {![info exists edges($edge)]} {
            set edges($edge) [bracket $device $corner $name [dict get $grid $axis] $coordinate $unit]
        }
        lappend brackets $edges($edge)
    }

    # multilinear in temp, l and vsb; along vds the solved column (id by vgs, vgs by id) follows a Hermite curve with
    # the rows' gds as slopes, since the current is concave in vds and a straight line reads it low
    lassign [lindex $brackets 2] vds_index vds_fraction
    # the neighbouring rows in temp, l and vsb with their weights, temp varying fastest
    set choices {}
    foreach axis {temp l vsb} bracket [lreplace $brackets 2 2] {
        lassign $bracket index fraction
        set axis_values [dict get $grid $axis]
        set options [list [lindex $axis_values $index] [expr {1.0 - $fraction}]]
        if {$fraction != 0.0} {
            lappend options [lindex $axis_values $index+1] $fraction
        }
        lappend choices $options
    }
    lassign $choices temps lengths bulks
    set sides {}
    foreach level [expr {$vds_fraction == 0.0 ? {0} : {0 1}}] {
        set drain [lindex [dict get $grid vds] [expr {$vds_index + $level}]]
        set points {}
        foreach {b wb} $bulks {
            foreach {g wg} $lengths {
                foreach {t wt} $temps {
                    # the grid holds keys' numbers, so joining them gives the key
                    set key $t/$g/$drain/$b
                    if {[info exists sweeps($device,$corner,$key)]} {
                        set sweep $sweeps($device,$corner,$key)
                    } else {
                        set sweep [block $device $corner $key]
                    }
                    lappend points [point $device $corner $key $sweep $by $value] [expr {1.0 * $wt * $wg * $wb}]
                }
            }
        }
        if {[llength $points] == 2} {
            lappend sides [lindex $points 0]
            continue
        }
        set result {}
        foreach {point weight} $points {
            if {![llength $result]} {
                set result [lmap number $point {expr {0.0 + $weight * $number}}]
            } else {
                set result [lmap sum $result number $point {expr {$sum + $weight * $number}}]
            }
        }
        lappend sides $result
    }
    if {[llength $sides] == 1} {
        return [lindex $sides 0]
    }
    lassign $sides low high
    set t $vds_fraction
    set result [lmap number $low other $high {expr {$number + $t * ($other - $number)}}]
    if {$by in {vgs id}} {
        # columns 0 to 3 are vgs, id, gm and gds
        set column [expr {$by eq "vgs" ? 1 : 0}]
        set vds_list [dict get $grid vds]
        set h [expr {[lindex $vds_list $vds_index+1] - [lindex $vds_list $vds_index]}]
        set slopes {}
        foreach side [list $low $high] {
            lassign $side - - gm gds
            lappend slopes [expr {$by eq "vgs" ? $gds : -$gds / $gm}]
        }
        lassign $slopes d0 d1
        lset result $column [hermite [lindex $low $column] [lindex $high $column] [expr {$h * $d0}] \
            [expr {$h * $d1}] $t]
        set id [lindex $result 1]
        lset result 11 [expr {$id > 0 ? [lindex $result 2] / $id : 0.0}]
    }
    return $result
}

# cubic Hermite curve from f0 to f1 with slopes m0 and m1 per unit of t, at t from 0 to 1
proc gmid::hermite {f0 f1 m0 m1 t} {
    return [expr {(2 * $t ** 3 - 3 * $t ** 2 + 1) * $f0 + ($t ** 3 - 2 * $t ** 2 + $t) * $m0
        + (3 * $t ** 2 - 2 * $t ** 3) * $f1 + ($t ** 3 - $t ** 2) * $m1}]
}

# the gm/ID lookups an engine needs most, as named figures
proc gmid::size {device corner temp l vds vsb gm_id} {
    set point [lookup $device $corner $temp $l $vds $vsb gmid $gm_id]
    return [dict create \
        current_density [dict get $point id] \
        gm_gds [dict get $point gm_gds] \
        cgg_per_um [dict get $point cgg] \
        vgs [dict get $point vgs] \
        vdsat [dict get $point vdsat] \
        ft [dict get $point ft]]
}

# pair-difference coefficient in mV um, from the fit written beside the tables
proc gmid::pelgrom {device} {
    variable folder
    set path [file join $folder pelgrom.tsv]
    if {![file readable $path]} {
        error "no Pelgrom fit at $path (make tables writes it)"
    }
    set in [open $path]
    set lines [split [string trim [read $in]] \n]
    close $in
    set header [split [lindex $lines 0] \t]
    set column [lsearch -exact $header avt_mv_um]
    if {[lindex $header 0] ne "device" || $column < 0} {
        error "garbled Pelgrom fit $path, no device and avt_mv_um columns"
    }
    foreach line [lrange $lines 1 end] {
        set fields [split $line \t]
        if {[lindex $fields 0] eq $device} {
            set value [lindex $fields $column]
            if {![string is double -strict $value] || $value <= 0} {
                error "garbled Pelgrom fit $path, avt_mv_um of $device is '$value'"
            }
            return $value
        }
    }
    error "no Pelgrom fit for $device in $path"
}
