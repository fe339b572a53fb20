namespace eval gmid {
    variable folder [file join [file dirname [file dirname [file normalize [info script]]]] build tables]
    variable corners {tt ss ff sf fs}
    variable columns {temp l vds vsb vgs id gm gds gmb cgg cgs cgd cdb vth vdsat}
    variable axes {temp l vds vsb}
    variable tables
    array set tables {}
}

proc gmid::path {device corner} {
    variable folder
    return [file join $folder $device.$corner.tsv]
}

proc gmid::key {values} {
    return [join [lmap value $values {format %.6g $value}] /]
}

# reads a table once; blocks of one temp, l, vds and vsb are parsed when first used
proc gmid::load {device corner} {
    variable corners
    variable columns
    variable tables
    if {[info exists tables($device,$corner)]} {
        return $tables($device,$corner)
    }
    if {$corner ni $corners} {
        error "$device: corner $corner is not a table corner ([join $corners {, }])"
    }
    set path [path $device $corner]
    if {![file readable $path]} {
        error "$device $corner: no table at $path (make tables builds it)"
    }
    set in [open $path]
    set text [string trimright [read $in] \n]
    close $in
    set lines [split $text \n]
    if {[lindex $lines 0] ne [join $columns \t]} {
        error "$device $corner: garbled table $path, line 1 is not the header"
    }
    set lines [lrange $lines 1 end]
    if {![llength $lines]} {
        error "$device $corner: garbled table $path, no rows"
    }
    # full number checks wait until a sweep is parsed; Tcl's regexp is too slow for a whole table
    set body [join $lines \n]
    if {[regexp -indices -- {[^-+0-9.eE\t\n]} $body where]} {
        set line [expr {[regexp -all -- \n [string range $body 0 [lindex $where 0]]] + 2}]
        error "$device $corner: garbled table $path, line $line"
    }
    set index 1
    set fields [llength $columns]
    foreach line $lines {
        incr index
        if {[llength [split $line \t]] != $fields} {
            error "$device $corner: garbled table $path, line $index"
        }
    }

    # each block is one vgs sweep
    set first [key [lrange [lindex $lines 0] 0 3]]
    set points 0
    foreach line $lines {
        if {[key [lrange $line 0 3]] ne $first} {
            break
        }
        incr points
    }
    if {[llength $lines] % $points} {
        error "$device $corner: garbled table $path, [llength $lines] rows are not whole sweeps of $points"
    }
    set blocks [dict create]
    set values {temp {} l {} vds {} vsb {}}
    for {set start 0} {$start < [llength $lines]} {incr start $points} {
        set head [lrange [lindex $lines $start] 0 3]
        set tail [lrange [lindex $lines [expr {$start + $points - 1}]] 0 3]
        if {[key $head] ne [key $tail]} {
            error "$device $corner: garbled table $path, line [expr {$start + 2}] starts a sweep that is cut short"
        }
        dict set blocks [key $head] [lrange $lines $start [expr {$start + $points - 1}]]
        foreach axis {temp l vds vsb} value $head {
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
    if {$count != [dict size $blocks]} {
        error "$device $corner: garbled table $path, [dict size $blocks] sweeps do not fill the grid of $count"
    }
    set tables($device,$corner) [dict create path $path grid $grid blocks $blocks]
    return $tables($device,$corner)
}

# columns of one sweep as lists of numbers
proc gmid::block {device corner key} {
    variable tables
    variable columns
    set blocks [dict get $tables($device,$corner) blocks]
    set block [dict get $blocks $key]
    if {[dict exists $block vgs]} {
        return $block
    }
    set parsed [dict create]
    foreach column $columns {
        dict set parsed $column {}
    }
    foreach line $block {
        foreach column $columns value $line {
            if {![string is double -strict $value]} {
                error "$device $corner: garbled value $value in the sweep at $key"
            }
            dict lappend parsed $column [expr {double($value)}]
        }
    }
    set vgs [dict get $parsed vgs]
    for {set i 1} {$i < [llength $vgs]} {incr i} {
        if {[lindex $vgs $i] <= [lindex $vgs $i-1]} {
            error "$device $corner: garbled table, vgs does not rise in the sweep at $key"
        }
    }
    dict set blocks $key $parsed
    dict set tables($device,$corner) blocks $blocks
    return $parsed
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
    return [list $i [expr {($value - $lower) / ($upper - $lower)}]]
}

# every quantity of one sweep at a vgs or at a gm/ID
proc gmid::point {device corner key by value} {
    variable columns
    set sweep [block $device $corner $key]
    set vgs [dict get $sweep vgs]
    set id [dict get $sweep id]
    set gm [dict get $sweep gm]
    set last [expr {[llength $vgs] - 1}]
    if {$by eq "vgs"} {
        if {$value < [lindex $vgs 0] - 1e-9 || $value > [lindex $vgs end] + 1e-9} {
            error "$device $corner: vgs $value V is outside the table ([lindex $vgs 0] to [lindex $vgs end] V)"
        }
        for {set i 0} {$i < $last - 1 && $value > [lindex $vgs $i+1]} {incr i} {}
        set fraction [expr {($value - [lindex $vgs $i]) / ([lindex $vgs $i+1] - [lindex $vgs $i])}]
    } elseif {$by eq "gmid"} {
        # the strong-inversion branch, from the peak of gm/ID up to the top of the sweep
        set ratio [lmap g $gm i $id {expr {$i > 0 ? $g / $i : 0.0}}]
        set peak 0
        for {set i 1} {$i <= $last} {incr i} {
            if {[lindex $ratio $i] > [lindex $ratio $peak]} {
                set peak $i
            }
        }
        set top [lindex $ratio $peak]
        set bottom [lindex $ratio end]
        if {$value > $top + 1e-9 || $value < $bottom - 1e-9} {
            error [format "%s %s: gm/ID %g 1/V is outside the table (%.4g to %.4g 1/V at %s)" \
                $device $corner $value $bottom $top [string map {/ { }} $key]]
        }
        for {set i $peak} {$i < $last - 1 && $value < [lindex $ratio $i+1]} {incr i} {}
        set span [expr {[lindex $ratio $i] - [lindex $ratio $i+1]}]
        set fraction [expr {$span > 0 ? ([lindex $ratio $i] - $value) / $span : 0.0}]
        set fraction [expr {min(1.0, max(0.0, $fraction))}]
    } elseif {$by eq "id"} {
        # current density in A per um, on the rising sweep
        if {$value <= 0 || $value < [lindex $id 0] || $value > [lindex $id end]} {
            error [format "%s %s: current density %g A/um is outside the table (%.4g to %.4g A/um at %s)" \
                $device $corner $value [lindex $id 0] [lindex $id end] [string map {/ { }} $key]]
        }
        for {set i 0} {$i < $last - 1 && $value > [lindex $id $i+1]} {incr i} {}
        set span [expr {[lindex $id $i+1] - [lindex $id $i]}]
        set fraction [expr {$span > 0 ? ($value - [lindex $id $i]) / $span : 0.0}]
    } else {
        error "lookup is by vgs, gmid or id, not $by"
    }
    set result [dict create]
    foreach column [lrange $columns 4 end] {
        set list [dict get $sweep $column]
        set a [lindex $list $i]
        set b [lindex $list $i+1]
        dict set result $column [expr {$a + $fraction * ($b - $a)}]
    }
    set id [dict get $result id]
    set gm [dict get $result gm]
    dict set result gm_id [expr {$by eq "gmid" ? double($value) : ($id > 0 ? $gm / $id : 0.0)}]
    dict set result gm_gds [expr {$gm / [dict get $result gds]}]
    dict set result ft [expr {$gm / (2 * acos(-1) * [dict get $result cgg])}]
    return $result
}

# device, corner, temp (C), l (um), vds and vsb (V, magnitudes), then vgs V, gmid 1/V or id A/um
proc gmid::lookup {device corner temp l vds vsb by value} {
    set table [load $device $corner]
    set grid [dict get $table grid]
    set brackets {}
    foreach axis {temp l vds vsb} name {temperature L VDS VSB} unit {" C" " um" " V" " V"} \
            coordinate [list $temp $l $vds $vsb] {
        lappend brackets [bracket $device $corner $name [dict get $grid $axis] $coordinate $unit]
    }

    # multilinear in temp, l and vsb; along vds the solved column (id by vgs, vgs by id) follows a Hermite curve with
    # the rows' gds as slopes, since the current is concave in vds and a straight line reads it low
    lassign [lindex $brackets 2] vds_index vds_fraction
    set sides {}
    foreach level [expr {$vds_fraction == 0.0 ? {0} : {0 1}}] {
        set result {}
        foreach corner_point {0 1 2 3 4 5 6 7} {
            set weight 1.0
            set values {}
            foreach axis {temp l vsb} bracket [lreplace $brackets 2 2] bit {0 1 2} {
                lassign $bracket index fraction
                set upper [expr {($corner_point >> $bit) & 1}]
                if {$upper} {
                    if {$fraction == 0.0} {
                        set weight 0.0
                        break
                    }
                    set weight [expr {$weight * $fraction}]
                    incr index
                } else {
                    set weight [expr {$weight * (1.0 - $fraction)}]
                }
                lappend values [lindex [dict get $grid $axis] $index]
            }
            if {$weight == 0.0} {
                continue
            }
            set values [linsert $values 2 [lindex [dict get $grid vds] [expr {$vds_index + $level}]]]
            set point [point $device $corner [key $values] $by $value]
            dict for {name number} $point {
                dict set result $name [expr {([dict exists $result $name] ? [dict get $result $name] : 0.0) + $weight * $number}]
            }
        }
        lappend sides $result
    }
    if {[llength $sides] == 1} {
        return [lindex $sides 0]
    }
    lassign $sides low high
    set t $vds_fraction
    set result {}
    dict for {name number} $low {
        dict set result $name [expr {$number + $t * ([dict get $high $name] - $number)}]
    }
    if {$by in {vgs id}} {
        set column [expr {$by eq "vgs" ? "id" : "vgs"}]
        set vds_list [dict get $grid vds]
        set h [expr {[lindex $vds_list $vds_index+1] - [lindex $vds_list $vds_index]}]
        set slopes {}
        foreach side [list $low $high] {
            lappend slopes [expr {$by eq "vgs" ? [dict get $side gds] : -[dict get $side gds] / [dict get $side gm]}]
        }
        lassign $slopes d0 d1
        dict set result $column [hermite [dict get $low $column] [dict get $high $column] [expr {$h * $d0}] \
            [expr {$h * $d1}] $t]
        set id [dict get $result id]
        dict set result gm_id [expr {$by eq "gmid" ? double($value) : ($id > 0 ? [dict get $result gm] / $id : 0.0)}]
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
