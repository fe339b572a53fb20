namespace eval passives {
    variable folder [file join [file dirname [file dirname [file normalize [info script]]]] build tables]
    variable values
    variable states {nominal high low}
}

proc passives::load {} {
    variable folder
    variable values
    variable states
    if {[info exists values]} {
        return
    }
    set path [file join $folder passives.tsv]
    if {![file readable $path]} {
        error "no passives table at $path (make tables builds it)"
    }
    set in [open $path]
    set lines [split [string trim [read $in]] \n]
    close $in
    if {[lindex $lines 0] ne [join {state temp device w l value} \t]} {
        error "garbled passives table $path, line 1 is not the header"
    }
    set table [dict create]
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set fields [split $line \t]
        lassign $fields state temp device width length value
        if {[llength $fields] != 6 || $state ni $states || $device ni {res_high_po cap_mim_m3_1}
                || ![string is double -strict $temp] || ![string is double -strict $width]
                || ![string is double -strict $length] || ![string is double -strict $value] || $value <= 0} {
            error "garbled passives table $path, line $number"
        }
        dict lappend table [list $state [expr {int($temp)}] $device] [list $width $length $value]
    }
    set values $table
}

proc passives::entries {state temp device} {
    variable values
    variable states
    load
    if {$state ni $states} {
        error "passives: state $state is not one of [join $states {, }]"
    }
    set key [list $state [expr {int($temp)}] $device]
    if {![dict exists $values $key]} {
        error "passives: no $device at $state, $temp C in the table"
    }
    return [dict get $values $key]
}

# head and body of res_high_po at one of the tabulated widths, linear in l
proc passives::resistor_line {state temp width} {
    set points [lmap entry [entries $state $temp res_high_po] {
        expr {abs([lindex $entry 0] - $width) < 1e-6 ? $entry : [continue]}
    }]
    if {[llength $points] < 2} {
        error "passives: res_high_po has no tabulated width $width um"
    }
    lassign [lindex $points 0] - l1 r1
    lassign [lindex $points end] - l2 r2
    set slope [expr {($r2 - $r1) / ($l2 - $l1)}]
    return [list [expr {$r1 - $slope * $l1}] $slope]
}

proc passives::resistance {state temp width length} {
    lassign [resistor_line $state $temp $width] head slope
    return [expr {$head + $slope * $length}]
}

# shortest length, on a 0.01 um grid, with at least the resistance asked for
proc passives::length {state temp width ohms} {
    lassign [resistor_line $state $temp $width] head slope
    set length [expr {ceil(100.0 * ($ohms - $head) / $slope - 1e-6) / 100.0}]
    if {$length < 0.5} {
        error "passives: $ohms ohm is below the shortest res_high_po of width $width um"
    }
    return $length
}

# area and perimeter terms of cap_mim_m3_1 from the two tabulated squares
proc passives::capacitor_terms {state temp} {
    set points [entries $state $temp cap_mim_m3_1]
    if {[llength $points] < 2} {
        error "passives: cap_mim_m3_1 needs two sizes at $state, $temp C"
    }
    lassign [lindex $points 0] w1 l1 c1
    lassign [lindex $points end] w2 l2 c2
    set a1 [expr {$w1 * $l1}]
    set p1 [expr {2.0 * ($w1 + $l1)}]
    set a2 [expr {$w2 * $l2}]
    set p2 [expr {2.0 * ($w2 + $l2)}]
    set determinant [expr {$a1 * $p2 - $a2 * $p1}]
    set area [expr {($c1 * $p2 - $c2 * $p1) / $determinant}]
    set perimeter [expr {($a1 * $c2 - $a2 * $c1) / $determinant}]
    return [list $area $perimeter]
}

proc passives::capacitance {state temp width length} {
    lassign [capacitor_terms $state $temp] area perimeter
    return [expr {$area * $width * $length + $perimeter * 2.0 * ($width + $length)}]
}

# capacitance of a cap_mim_m3_1 entry, all its units
proc passives::value {state temp entry} {
    set units [expr {[dict exists $entry units] ? [dict get $entry units] : 1}]
    return [expr {$units * [capacitance $state $temp [dict get $entry w] [dict get $entry l]]}]
}

# side of the smallest square, on a 0.01 um grid, with at least the capacitance asked for
proc passives::side {state temp farads} {
    lassign [capacitor_terms $state $temp] area perimeter
    set side [expr {(-4.0 * $perimeter + sqrt(16.0 * $perimeter ** 2 + 4.0 * $area * $farads)) / (2.0 * $area)}]
    set side [expr {max(5.0, ceil(100.0 * $side - 1e-6) / 100.0)}]
    return $side
}
