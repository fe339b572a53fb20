source [file join [file dirname [file normalize [info script]]] common.tcl]

set groups {cc rz rs rq cq ccm}
set big 1000.0
set grid 0.01
set unit_limit 30.0
set wire_width 0.32
set track_pitch 0.6
set column_gap 1.2

# rs segments per resistor; SEGMENTS overrides it for a trial
set segments 4
if {[info exists env(SEGMENTS)]} {
    set segments $env(SEGMENTS)
}

proc to_grid {value} {
    return [expr {round($value * 100.0) / 100.0}]
}

proc middle {low high} {
    return [expr {($low + $high) / 2.0}]
}

# a port's label, and its landing spot for the level above (kind: see write_access)
set access [dict create]
proc label_port {name layer area index {kind pad}} {
    global access
    rect $layer {*}$area
    box values {*}[lmap value $area {um $value}]
    label $name c $layer
    port make $index
    dict lappend access $name [list $layer {*}$area $kind]
}

# Magic writes no via1 cut for a via off the 10 nm grid, so snap the centres to it
proc track {y xs} {
    global wire_width via_size via_end
    set reach [expr {$via_size / 2.0 + $via_end}]
    set y [to_grid $y]
    set xs [lsort -real [lmap x $xs {to_grid $x}]]
    rect m2 [expr {[lindex $xs 0] - $reach}] [expr {$y - $wire_width / 2.0}] \
        [expr {[lindex $xs end] + $reach}] [expr {$y + $wire_width / 2.0}]
    foreach x $xs {
        via $x $y
    }
}

proc read_group {path group} {
    global grid
    set entry [sizes_entry $path passive_groups $group {devices ports}]
    dict for {name device} [dict get $entry devices] {
        foreach key {model w l units a b} {
            if {![dict exists $device $key]} {
                error "$name in group $group has no $key"
            }
        }
        set units [dict get $device units]
        if {![string is integer -strict $units] || $units < 1} {
            error "$name in group $group has units $units"
        }
        foreach key {w l} {
            set value [dict get $device $key]
            if {![string is double -strict $value] || ![on_grid $value $grid]} {
                error "$name in group $group has $key $value, off the $grid um grid"
            }
        }
    }
    return $entry
}

proc expect_model {group name device model} {
    if {[dict get $device model] ne $model} {
        error "$name in group $group is drawn as $model, the sizes ask for [dict get $device model]"
    }
}

# a kit gencell in a cell of its own; the kit's check clamps what it refuses, so compare
proc generate {device parameters} {
    set wanted [dict merge [sky130::${device}_defaults] $parameters]
    set checked [sky130::${device}_check $wanted]
    dict for {key value} $parameters {
        if {abs([magic::spice2float [dict get $checked $key]] - $value) > 1e-6} {
            error "the kit refuses $key $value for $device"
        }
    }
    set name ${device}_[magic::get_gencell_hash $checked]
    if {$name ni [cellname list allcells]} {
        cellname create $name
        load $name
        sky130::${device}_draw $checked
        property library sky130
        property gencell $device
        property parameters $checked
    }
    return $name
}

proc mim {group name device} {
    global unit_limit
    expect_model $group $name $device cap_mim_m3_1
    foreach key {w l} {
        if {[dict get $device $key] > $unit_limit + 1e-9} {
            error "$name in group $group has a unit $key of [dict get $device $key] um, over the kit's $unit_limit um"
        }
    }
    return [generate sky130_fd_pr__cap_mim_m3_1 [dict create \
        w [dict get $device w] l [dict get $device l] nx 1 ny [dict get $device units]]]
}

# the kit draws res_high_po in five widths, one generator for each
proc poly_resistor {group name device length count parameters} {
    expect_model $group $name $device res_high_po
    if {[dict get $device units] != 1} {
        error "$name in group $group has units [dict get $device units]; a resistor is drawn as one"
    }
    set width [dict get $device w]
    set kind sky130_fd_pr__res_high_po_[string map {. p} [format %.2f $width]]
    if {[info procs sky130::${kind}_draw] eq ""} {
        error "the kit has no res_high_po of w $width"
    }
    return [generate $kind [dict merge [dict create w $width l $length nx $count] $parameters]]
}

# mim column: top plates over the units, bottom plates brought up to a metal4 strip at +x
proc mim_geometry {cell} {
    global big
    load $cell
    set plate [extent mimcap -$big -$big $big $big]
    set bottom [extent m3 -$big -$big $big $big]
    set strip [extent m4 [lindex $plate 2] -$big $big $big]
    return [dict create plate $plate bottom $bottom strip $strip]
}

# label spot on the top plate of the uppermost unit
proc top_plate {geometry} {
    lassign [dict get $geometry plate] x1 y1 x2 y2
    return [list [middle $x1 $x2] [expr {$y2 - 1.0}]]
}

# resistor array: strip centres and the metal1 pads at both ends
proc resistor_geometry {cell count width} {
    global big
    load $cell
    set body [extent xhrpoly -$big -$big $big $big]
    set ends [extent xpc -$big -$big $big $big]
    set step 0
    if {$count > 1} {
        set step [expr {([lindex $body 2] - [lindex $body 0] - $width) / ($count - 1)}]
    }
    set centres {}
    for {set column 0} {$column < $count} {incr column} {
        lappend centres [expr {[lindex $body 0] + $width / 2.0 + $column * $step}]
    }
    set x [lindex $centres 0]
    set pad [extent m1 [expr {$x - $width / 2.0}] 0 [expr {$x + $width / 2.0}] [lindex $ends 3]]
    set pad_x [list [expr {[lindex $pad 0] - $x}] [expr {[lindex $pad 2] - $x}]]
    set pad_y [list [lindex $pad 1] [lindex $pad 3]]
    return [dict create centres $centres pad_x $pad_x pad_y $pad_y ends $ends body $body]
}

proc pad {geometry column side} {
    set x [lindex [dict get $geometry centres] $column]
    lassign [dict get $geometry pad_x] left right
    lassign [dict get $geometry pad_y] low high
    if {$side eq "bottom"} {
        lassign [list [expr {-$high}] [expr {-$low}]] low high
    }
    return [list [expr {$x + $left}] $low [expr {$x + $right}] $high]
}

proc port_index {entry net} {
    set index [lsearch -exact [dict get $entry ports] $net]
    if {$index < 0} {
        error "$net is not a port of the group"
    }
    return [expr {$index + 1}]
}

proc device_list {group entry count} {
    set devices [dict get $entry devices]
    if {[dict size $devices] != $count} {
        error "group $group has [dict size $devices] devices, drawn with $count"
    }
    return [lsort [dict keys $devices]]
}

proc draw_cc {entry} {
    global column_gap
    lassign [device_list cc $entry 2] left right
    set first [dict get $entry devices $left]
    set second [dict get $entry devices $right]
    foreach key {w l units} {
        if {[dict get $first $key] != [dict get $second $key]} {
            error "cc: $left and $right differ in $key and cannot be matched"
        }
    }
    set cell [mim cc $left $first]
    set geometry [mim_geometry $cell]
    set half [expr {[lindex [dict get $geometry bottom] 2] + $column_gap / 2.0}]

    # two columns mirrored about x = 0, top plates facing
    cellname create cc
    load cc
    getcell $cell h child 0 0 parent [um -$half] 0
    getcell $cell child 0 0 parent [um $half] 0

    lassign [top_plate $geometry] plate_x plate_y
    lassign [dict get $geometry strip] x1 y1 x2 y2
    foreach name [list $left $right] sign {-1 1} {
        set device [dict get $entry devices $name]
        set x [expr {$sign * ($half + $plate_x)}]
        label_port [dict get $device a] m4 [list [expr {$x - 0.5}] [expr {$plate_y - 0.5}] \
            [expr {$x + 0.5}] [expr {$plate_y + 0.5}]] [port_index $entry [dict get $device a]] plate
        set outer [expr {$sign * ($half + $x2)}]
        set inner [expr {$sign * ($half + $x1)}]
        label_port [dict get $device b] m4 [list [expr {min($outer, $inner)}] [expr {$plate_y - 0.5}] \
            [expr {max($outer, $inner)}] [expr {$plate_y + 0.5}]] [port_index $entry [dict get $device b]] plate
    }
    set units [dict get $first units]
    return "2 columns of $units units [dict get $first w] x [dict get $first l] um, mirrored, top plates facing"
}

proc draw_single_mim {group entry} {
    set name [device_list $group $entry 1]
    set device [dict get $entry devices $name]
    set cell [mim $group $name $device]
    set geometry [mim_geometry $cell]
    cellname create $group
    load $group
    getcell $cell child 0 0 parent 0 0
    lassign [top_plate $geometry] x y
    label_port [dict get $device a] m4 [list [expr {$x - 0.5}] [expr {$y - 0.5}] [expr {$x + 0.5}] [expr {$y + 0.5}]] \
        [port_index $entry [dict get $device a]] plate
    lassign [dict get $geometry strip] x1 y1 x2 y2
    label_port [dict get $device b] m4 [list $x1 [expr {$y - 0.5}] $x2 [expr {$y + 0.5}]] \
        [port_index $entry [dict get $device b]] plate
    set units [dict get $device units]
    if {$units == 1} {
        return "one unit [dict get $device w] x [dict get $device l] um"
    }
    return "a column of $units units [dict get $device w] x [dict get $device l] um"
}

# vss on the guard ring's metal1: along the bottom for rz and rq, at the left for rs
proc bottom_ring {geometry} {
    global big
    set ring [extent m1 -0.01 -$big 0.01 [expr {[lindex [dict get $geometry ends] 1] - 0.01}]]
    set bar [extent m1 -$big [expr {[lindex $ring 1] + 0.01}] $big [expr {[lindex $ring 3] - 0.01}]]
    return [list [lindex $bar 0] [lindex $ring 1] [lindex $bar 2] [lindex $ring 3]]
}

proc left_ring {geometry} {
    global big
    set ring [extent m1 -$big -0.01 [expr {[lindex [dict get $geometry body] 0] - 0.01}] 0.01]
    return [list [lindex $ring 0] -0.5 [lindex $ring 2] 0.5]
}

# rz and rq: one strip per resistor, a on the top pad, b on the bottom one
proc draw_strips {group entry count} {
    set names [device_list $group $entry $count]
    set reference [dict get $entry devices [lindex $names 0]]
    foreach name $names {
        foreach key {w l} {
            if {[dict get $entry devices $name $key] != [dict get $reference $key]} {
                error "$group: [lindex $names 0] and $name differ in $key and cannot be matched"
            }
        }
    }
    set cell [poly_resistor $group [lindex $names 0] $reference [dict get $reference l] $count {viagb 100}]
    set geometry [resistor_geometry $cell $count [dict get $reference w]]
    set ring [bottom_ring $geometry]
    cellname create $group
    load $group
    getcell $cell child 0 0 parent 0 0
    set column 0
    foreach name $names {
        set device [dict get $entry devices $name]
        foreach side {top bottom} terminal {a b} {
            set net [dict get $device $terminal]
            label_port $net m1 [pad $geometry $column $side] [port_index $entry $net]
        }
        incr column
    }
    label_port vss m1 $ring [port_index $entry vss] down
    if {$count == 1} {
        return "one strip w [dict get $reference w] l [dict get $reference l] in a p+ guard ring"
    }
    return "$count strips w [dict get $reference w] l [dict get $reference l] side by side in one guard ring"
}

# rs: both resistors cut into equal segments, interleaved ABAB with a dummy at each end
proc draw_rs {entry} {
    global segments grid track_pitch big
    lassign [device_list rs $entry 2] first_name second_name
    set first [dict get $entry devices $first_name]
    set second [dict get $entry devices $second_name]
    foreach key {w l} {
        if {[dict get $first $key] != [dict get $second $key]} {
            error "rs: $first_name and $second_name differ in $key and cannot be matched"
        }
    }
    if {[dict get $first b] ne [dict get $second b]} {
        error "rs: $first_name and $second_name do not end on the same net"
    }
    set length [dict get $first l]
    if {![string is integer -strict $segments] || $segments < 1} {
        error "rs: segment count $segments is not a positive integer"
    }

    # the kit centres each segment, so a segment's length must be an even number of 5 nm steps
    set steps [expr {round($length / $grid)}]
    if {$steps % $segments != 0} {
        error "rs: l $length um does not split into $segments equal segments on the $grid um grid"
    }
    set piece [format %.2f [expr {$steps / $segments * $grid}]]
    set columns [expr {2 * $segments + 2}]
    set cell [poly_resistor rs $first_name $first $piece $columns {viagl 100 viagr 100}]
    set geometry [resistor_geometry $cell $columns [dict get $first w]]
    set ring_x [extent m1 -$big -0.01 $big 0.01]
    set ring [left_ring $geometry]
    cellname create rs
    load rs
    getcell $cell child 0 0 parent 0 0

    # dummies tied to the ring at both ends
    foreach column [list 0 [expr {$columns - 1}]] edge [list [lindex $ring_x 0] [lindex $ring_x 2]] {
        foreach side {top bottom} {
            lassign [pad $geometry $column $side] x1 y1 x2 y2
            rect m1 [expr {min($x1, $edge)}] $y1 [expr {max($x2, $edge)}] $y2
        }
    }

    # series chains: segment k of a resistor sits in column 2k-1 (A) or 2k (B)
    lassign [dict get $geometry pad_y] low high
    set mid [middle $low $high]
    set tracks [dict create \
        top [lmap y [list [expr {$mid - $track_pitch}] $mid [expr {$mid + $track_pitch}]] {to_grid $y}] \
        bottom [lmap y [list [expr {-$mid + $track_pitch}] [expr {-$mid}] [expr {-$mid - $track_pitch}]] {to_grid $y}]]
    set centres [dict get $geometry centres]
    foreach device [list $first $second] offset {0 1} {
        set start [to_grid [lindex $centres [expr {1 + $offset}]]]
        track [lindex [dict get $tracks bottom] $offset] [list $start]
        set net [dict get $device a]
        set y [lindex [dict get $tracks bottom] $offset]
        label_port $net m2 [list [expr {$start - 0.19}] [expr {$y - 0.16}] [expr {$start + 0.19}] [expr {$y + 0.16}]] \
            [port_index $entry $net]
        for {set k 1} {$k < $segments} {incr k} {
            set side [expr {$k % 2 ? "top" : "bottom"}]
            set here [lindex $centres [expr {2 * $k - 1 + $offset}]]
            set next [lindex $centres [expr {2 * $k + 1 + $offset}]]
            track [lindex [dict get $tracks $side] $offset] [list $here $next]
        }
    }
    set side [expr {$segments % 2 ? "top" : "bottom"}]
    set y [lindex [dict get $tracks $side] 2]
    set last [to_grid [lindex $centres [expr {2 * $segments - 1}]]]
    set past [to_grid [lindex $centres [expr {2 * $segments}]]]
    track $y [list $last $past]
    set net [dict get $first b]
    label_port $net m2 [list $last [expr {$y - 0.16}] $past [expr {$y + 0.16}]] [port_index $entry $net]
    label_port vss m1 $ring [port_index $entry vss] left
    if {$segments == 1} {
        return "one strip w [dict get $first w] l $piece per resistor, AB between two dummies tied to vss"
    }
    return "$segments segments w [dict get $first w] l $piece per resistor interleaved ABAB,\
        $columns strips with the two end dummies tied to vss"
}

proc draw {group entry} {
    switch -- $group {
        cc {return [draw_cc $entry]}
        rz {return [draw_strips rz $entry 2]}
        rq {return [draw_strips rq $entry 1]}
        rs {return [draw_rs $entry]}
        cq - ccm {return [draw_single_mim $group $entry]}
    }
    error "no drawing for group $group"
}

proc cell_size {} {
    select top cell
    set found [lmap value [select bbox] {magic::i2u $value}]
    select clear
    return [format "%.3f x %.3f um" [expr {[lindex $found 2] - [lindex $found 0]}] \
        [expr {[lindex $found 3] - [lindex $found 1]}]]
}

# Magic reports an error in a script and still exits 0, so catch it, leave no GDS and exit 1
if {[catch {
    foreach name {SIZES GROUP GDS} {
        if {![info exists env($name)]} {
            error "SIZES, GROUP and GDS must be set"
        }
    }
    set group $env(GROUP)
    if {$group ni $groups} {
        error "no drawing for group $group; known: $groups"
    }
    file delete $env(GDS)
    drc off
    set arrangement [draw $group [read_group $env(SIZES) $group]]
    load $group
    puts "$group: [cell_size], $arrangement"
    write_access passives.tcl $access

    # Magic leaves out a cut it cannot place and only says so in its feedback
    gds write $env(GDS)
    if {[feedback count] > 0} {
        error "Magic wrote the GDS with [feedback count] problems, such as a via it could not cut"
    }
} message]} {
    if {[info exists env(GDS)]} {
        file delete $env(GDS)
    }
    puts stderr "passives: $message"
    exit 1
}
quit -noprompt
