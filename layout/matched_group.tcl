source [file join [file dirname [file normalize [info script]]] common.tcl]

set kinds {
    pfet_g5v0d10v5 {diffusion mvpdiff tap mvnsd tap_contact mvnsc well nwell ring n-tap}
    nfet_g5v0d10v5 {diffusion mvndiff tap mvpsd tap_contact mvpsc well {} ring p-tap}
}

# spacing and routing
set finger_space 0.42
set channel_track 0.6
set channel_clear 0.3
set end_clear 0.5
set end_track 0.6
set ring_clear 0.4
set ring_width 0.29
set contact_width 0.17
set well_surround 0.4
set wire_width 0.32
set track_pitch 0.5
set tap_reach 14.0

proc to_grid {value} {
    return [expr {round($value * 200.0) / 200.0}]
}

proc vertical {x y1 y2} {
    global wire_width via_size via_end
    set reach [expr {$via_size / 2.0 + $via_end}]
    set low [expr {min($y1, $y2) - $reach}]
    set high [expr {max($y1, $y2) + $reach}]
    rect m1 [expr {$x - $wire_width / 2.0}] $low [expr {$x + $wire_width / 2.0}] $high
}

proc horizontal {y x1 x2} {
    global wire_width via_size via_end
    set reach [expr {$via_size / 2.0 + $via_end}]
    set low [expr {min($x1, $x2) - $reach}]
    set high [expr {max($x1, $x2) + $reach}]
    rect m2 $low [expr {$y - $wire_width / 2.0}] $high [expr {$y + $wire_width / 2.0}]
}

proc read_group {path name} {
    set group [sizes_entry $path groups $name {device l finger well devices ports}]
    dict for {device terminals} [dict get $group devices] {
        foreach key {d g s fingers} {
            if {![dict exists $terminals $key]} {
                error "device $device of group $name has no $key"
            }
        }
        set count [dict get $terminals fingers]
        if {![string is integer -strict $count] || $count <= 0} {
            error "device $device of group $name has $count fingers"
        }
    }
    return $group
}

# placement in doubled grid units: x = 2c - (columns - 1), y = 2k - (rows - 1)
proc mirror_of {position rows columns} {
    lassign $position k c
    return [list [expr {$rows - 1 - $k}] [expr {$columns - 1 - $c}]]
}

proc free_at {grid position rows columns} {
    lassign $position k c
    return [expr {$k >= 0 && $k < $rows && $c >= 0 && $c < $columns && ![dict exists $grid $position]}]
}

proc nearest_pair {grid rows columns pitch row_pitch} {
    set best {}
    set best_distance Inf
    for {set k 0} {$k < $rows} {incr k} {
        for {set c 0} {$c < $columns} {incr c} {
            set position [list $k $c]
            set other [mirror_of $position $rows $columns]
            if {$position eq $other || [dict exists $grid $position] || [dict exists $grid $other]} {
                continue
            }
            set x [expr {(2 * $c - ($columns - 1)) * $pitch / 2.0}]
            set y [expr {(2 * $k - ($rows - 1)) * $row_pitch / 2.0}]
            set distance [expr {$x * $x + $y * $y}]
            if {$distance < $best_distance - 1e-9} {
                set best $position
                set best_distance $distance
            }
        }
    }
    return $best
}

# three fingers whose doubled x add up to zero, one in a row, one in its mirror and one in the middle row;
# the mirror image of the three is kept free for a second device
proc find_triple {grid rows columns pitch row_pitch} {
    set middle [expr {$rows / 2}]
    set best {}
    set best_cost Inf
    for {set k 0} {$k < $middle} {incr k} {
        set mirror_row [expr {$rows - 1 - $k}]
        for {set c1 0} {$c1 < $columns} {incr c1} {
            for {set c2 0} {$c2 < $columns} {incr c2} {
                set x1 [expr {2 * $c1 - ($columns - 1)}]
                set x2 [expr {2 * $c2 - ($columns - 1)}]
                set x3 [expr {-($x1 + $x2)}]
                if {$x1 == -$x2 || ($x3 + $columns - 1) % 2} {
                    continue
                }
                set c3 [expr {($x3 + $columns - 1) / 2}]
                set triple [list [list $k $c1] [list $mirror_row $c2] [list $middle $c3]]
                set image [lmap position $triple {mirror_of $position $rows $columns}]
                set all [concat $triple $image]
                if {[llength [lsort -unique $all]] != 6} {
                    continue
                }
                set usable 1
                foreach position $all {
                    if {![free_at $grid $position $rows $columns]} {
                        set usable 0
                        break
                    }
                }
                if {!$usable} {
                    continue
                }
                set y [expr {($middle - $k) * $row_pitch}]
                set cost [expr {(abs($x1) + abs($x2) + abs($x3)) * $pitch / 2.0 + 2 * $y}]
                if {$cost < $best_cost - 1e-9} {
                    set best [list $triple $image]
                    set best_cost $cost
                }
            }
        }
    }
    return $best
}

# fingers of each device on a rows x columns grid, or nothing where the counts do not fit
proc arrange {counts rows columns centre_pad pitch row_pitch} {
    set total [tcl::mathop::+ {*}$counts]
    set pads [expr {$rows * $columns - $total}]
    if {$pads < 0} {
        return {}
    }
    set centre {}
    if {$rows % 2 && $columns % 2} {
        set centre [list [expr {$rows / 2}] [expr {$columns / 2}]]
    }
    if {$centre_pad && ($centre eq "" || $pads % 2 == 0)} {
        return {}
    }
    set grid [dict create]

    # pads at the row ends, middle rows first
    set placed 0
    set depth 0
    while {$placed < $pads / 2} {
        if {$depth >= $columns} {
            return {}
        }
        for {set k [expr {($rows - 1) / 2}]} {$k >= 0 && $placed < $pads / 2} {incr k -1} {
            foreach c [list $depth [expr {$columns - 1 - $depth}]] {
                set position [list $k $c]
                set other [mirror_of $position $rows $columns]
                if {$placed < $pads / 2 && $position ne $other \
                        && ![dict exists $grid $position] && ![dict exists $grid $other]} {
                    dict set grid $position pad
                    dict set grid $other pad
                    incr placed
                }
            }
        }
        incr depth
    }
    set lone_pad 0
    if {$pads % 2} {
        if {$centre_pad} {
            dict set grid $centre pad
        } else {
            set lone_pad 1
        }
    }

    # odd counts: the centre, then pairs of devices on a triple and its image, then what is left
    set left $counts
    set odd {}
    foreach single {1 0} {
        for {set i 0} {$i < [llength $counts]} {incr i} {
            set count [lindex $counts $i]
            if {$count % 2 && ($count == 1) == $single} {
                lappend odd $i
            }
        }
    }
    if {$centre ne "" && ![dict exists $grid $centre] && [llength $odd]} {
        set i [lindex $odd 0]
        dict set grid $centre $i
        lset left $i [expr {[lindex $left $i] - 1}]
        set odd [lrange $odd 1 end]
    }
    if {$centre ne "" && $rows >= 3} {
        while 1 {
            set large [lmap i $odd {expr {[lindex $left $i] >= 3 ? $i : [continue]}}]
            if {[llength $large] < 2} {
                break
            }
            set found [find_triple $grid $rows $columns $pitch $row_pitch]
            if {$found eq ""} {
                break
            }
            foreach i [lrange $large 0 1] part $found {
                foreach position $part {
                    dict set grid $position $i
                }
                lset left $i [expr {[lindex $left $i] - 3}]
                set odd [lsearch -all -inline -not -exact $odd $i]
            }
        }
    }
    while {[llength $odd] >= 2} {
        set position [nearest_pair $grid $rows $columns $pitch $row_pitch]
        if {$position eq ""} {
            return {}
        }
        foreach i [lrange $odd 0 1] place [list $position [mirror_of $position $rows $columns]] {
            dict set grid $place $i
            lset left $i [expr {[lindex $left $i] - 1}]
        }
        set odd [lrange $odd 2 end]
    }
    if {[llength $odd] != $lone_pad} {
        return {}
    }
    if {$lone_pad} {
        set position [nearest_pair $grid $rows $columns $pitch $row_pitch]
        if {$position eq ""} {
            return {}
        }
        set i [lindex $odd 0]
        dict set grid $position $i
        dict set grid [mirror_of $position $rows $columns] pad
        lset left $i [expr {[lindex $left $i] - 1}]
    }

    # even rest in pairs, spread in raster order
    set representatives {}
    for {set k 0} {$k < $rows} {incr k} {
        for {set c 0} {$c < $columns} {incr c} {
            set position [list $k $c]
            set other [mirror_of $position $rows $columns]
            if {[lindex $other 0] > $k || ([lindex $other 0] == $k && [lindex $other 1] > $c)} {
                if {![dict exists $grid $position] && ![dict exists $grid $other]} {
                    lappend representatives $position
                }
            }
        }
    }
    set pairs [lmap count $left {expr {$count / 2}}]
    set pair_total [tcl::mathop::+ {*}$pairs]
    if {$pair_total != [llength $representatives]} {
        return {}
    }
    set given [lmap count $pairs {expr 0}]
    set index 0
    foreach position $representatives {
        incr index
        set chosen -1
        set best -Inf
        for {set i 0} {$i < [llength $pairs]} {incr i} {
            if {[lindex $given $i] >= [lindex $pairs $i]} {
                continue
            }
            set deficit [expr {double([lindex $pairs $i]) * $index / $pair_total - [lindex $given $i]}]
            if {$deficit > $best + 1e-9} {
                set best $deficit
                set chosen $i
            }
        }
        dict set grid $position $chosen
        dict set grid [mirror_of $position $rows $columns] $chosen
        lset given $chosen [expr {[lindex $given $chosen] + 1}]
    }

    # devices whose fingers do not centre
    set off {}
    for {set i 0} {$i < [llength $counts]} {incr i} {
        set sum_x 0
        set sum_y 0
        dict for {position value} $grid {
            if {$value eq $i} {
                lassign $position k c
                incr sum_x [expr {2 * $c - ($columns - 1)}]
                incr sum_y [expr {2 * $k - ($rows - 1)}]
            }
        }
        if {$sum_x || $sum_y} {
            lappend off $i
        }
    }
    set rows_out {}
    for {set k 0} {$k < $rows} {incr k} {
        set row {}
        for {set c 0} {$c < $columns} {incr c} {
            lappend row [dict get $grid [list $k $c]]
        }
        lappend rows_out $row
    }
    return [dict create rows $rows_out off $off pads $pads]
}

# pads that do not touch a row end need their own tie to the ring net
proc inner_pads {row} {
    set columns [llength $row]
    set inner {}
    set low 0
    while {$low < $columns && [lindex $row $low] eq "pad"} {
        incr low
    }
    set high [expr {$columns - 1}]
    while {$high >= 0 && [lindex $row $high] eq "pad"} {
        incr high -1
    }
    for {set c $low} {$c <= $high} {incr c} {
        if {[lindex $row $c] eq "pad"} {
            lappend inner $c
        }
    }
    return [list $low [expr {$columns - 1 - $high}] $inner]
}

# gates, then drains and sources, of a row in the order they first appear
proc row_nets {group names ring_net row} {
    set gates {}
    set drains {}
    set sources {}
    foreach value $row {
        if {$value eq "pad"} {
            continue
        }
        set terminals [dict get $group devices [lindex $names $value]]
        lappend gates [dict get $terminals g]
        lappend drains [dict get $terminals d]
        lappend sources [dict get $terminals s]
    }
    set gate_order {}
    foreach net $gates {
        if {$net ni $gate_order} {
            lappend gate_order $net
        }
    }
    set order {}
    foreach net [concat $drains $sources] {
        if {$net ni $order} {
            lappend order $net
        }
    }
    if {[llength [lindex [inner_pads $row] 2]] && $ring_net ni $order} {
        lappend order $ring_net
    }
    return [list $gate_order $order]
}

proc rows_fit {group names ring_net capacity rows} {
    foreach row $rows {
        if {[llength [lindex [row_nets $group $names $ring_net $row] 1]] > $capacity} {
            return 0
        }
    }
    return 1
}

# the two halves of a group: where exactly two devices share a finger count, each net of one maps to the
# net of the other; nothing where a net would map two ways
proc pairing {group} {
    set buckets [dict create]
    dict for {device_name terminals} [dict get $group devices] {
        dict lappend buckets [dict get $terminals fingers] $terminals
    }
    set swap [dict create]
    dict for {count members} $buckets {
        if {[llength $members] != 2} {
            continue
        }
        lassign $members one other
        foreach key {d g s} {
            set a [dict get $one $key]
            set b [dict get $other $key]
            foreach {from to} [list $a $b $b $a] {
                if {[dict exists $swap $from] && [dict get $swap $from] ne $to} {
                    return {}
                }
                dict set swap $from $to
            }
        }
    }
    return $swap
}

proc swapped {swap nets} {
    return [lmap net $nets {expr {[dict exists $swap $net] ? [dict get $swap $net] : $net}}]
}

proc choose_arrangement {counts pitch row_pitch side_width {fits {}}} {
    global tap_reach
    set total [tcl::mathop::+ {*}$counts]

    # a middle row breaks the mirror of rows and the gate channels, so it is taken only for odd counts
    set odd 0
    foreach count $counts {
        if {$count % 2} {
            set odd 1
        }
    }
    set best {}
    set best_score Inf
    for {set rows 1} {$rows <= $total} {incr rows} {

        # with the strip across the middle, half the rows lie between it and the ring
        if {($rows + 1) / 2 * $row_pitch > 2 * $tap_reach - 2} {
            break
        }
        set least [expr {($total + $rows - 1) / $rows}]
        for {set columns $least} {$columns <= $least + 2} {incr columns} {
            foreach centre_pad {0 1} {
                set found [arrange $counts $rows $columns $centre_pad $pitch $row_pitch]
                if {$found eq "" || ($fits ne "" && ![{*}$fits [dict get $found rows]])} {
                    continue
                }
                set width [expr {($columns + 2) * $pitch + $side_width}]
                set height [expr {$rows * $row_pitch + 2.0}]
                set inner 0
                foreach row [dict get $found rows] {
                    incr inner [llength [lindex [inner_pads $row] 2]]
                }
                set score [expr {100 * [llength [dict get $found off]] + abs(log($width / $height)) \
                    + 0.01 * [dict get $found pads] + 0.05 * $inner + ($rows % 2 && !$odd ? 1.0 : 0.0)}]
                if {$score < $best_score - 1e-9} {
                    set best $found
                    set best_score $score
                }
            }
        }
    }
    return $best
}

proc draw {name group} {
    global kinds finger_space channel_track channel_clear end_clear end_track
    global ring_clear ring_width contact_width well_surround wire_width via_size via_end track_pitch

    # sizes
    set kind [dict get $group device]
    if {![dict exists $kinds $kind]} {
        error "group $name is $kind, drawn are only [dict keys $kinds]"
    }
    set layers [dict get $kinds $kind]
    set device sky130_fd_pr__$kind
    set width [dict get $group finger]
    set length [dict get $group l]
    set ring_net [dict get $group well]
    if {![string is double -strict $width] || ![on_grid $width 0.01] || ![on_grid $length 0.01]} {
        error "finger width $width um and l $length um must be multiples of 0.01 um"
    }
    set names [dict keys [dict get $group devices]]
    set counts {}
    foreach device_name $names {
        lappend counts [dict get $group devices $device_name fingers]
    }

    # finger
    set parameters [dict merge [sky130::${device}_defaults] \
        [dict create w [format %.2f $width] l $length nf 1 m 1 guard 0]]
    set checked [sky130::${device}_check $parameters]
    foreach key {w l nf m} {
        if {[dict get $checked $key] != [dict get $parameters $key]} {
            error "the kit refuses $key [dict get $parameters $key] for $device"
        }
    }
    set finger ${device}_[magic::get_gencell_hash $checked]
    cellname create $finger
    load $finger
    sky130::${device}_draw $checked
    property library sky130
    property gencell $device
    property parameters $checked

    # finger geometry
    set big 100.0
    set half_y [lindex [extent * -$big -$big $big $big] 3]
    set diffusion_x [lindex [extent [dict get $layers diffusion] -$big -$big $big $big] 2]
    set drain [extent m1 -$big -0.01 0 0.01]
    set drain_x [expr {([lindex $drain 0] + [lindex $drain 2]) / 2.0}]
    set source [extent m1 0 -0.01 $big 0.01]
    set source_x [expr {([lindex $source 0] + [lindex $source 2]) / 2.0}]
    set top_pad [extent m1 -0.01 0 0.01 $big]
    set bottom_pad [extent m1 -0.01 -$big 0.01 0]
    set finger_li [extent li -$big -$big $big $big]
    set column [extent m1 [lindex $drain 0] [expr {[lindex $bottom_pad 3] + 0.01}] \
        [lindex $drain 2] [expr {[lindex $top_pad 1] - 0.01}]]
    set via_reach [expr {$via_size / 2.0 + $via_end}]
    set track_span [expr {min([lindex $column 3], -[lindex $column 1]) - $via_reach}]

    # placement
    set pitch [expr {ceil(($diffusion_x * 2 + $finger_space) * 100.0 - 1e-6) / 100.0}]
    set nets {}
    dict for {device_name terminals} [dict get $group devices] {
        foreach key {g d s} {
            lappend nets [dict get $terminals $key]
        }
    }
    set nets [lsort -unique $nets]
    set side_width [expr {2 * ($end_clear + [llength $nets] * $end_track + $ring_clear + $ring_width)}]
    set gate_nets [lsort -unique [lmap terminals [dict values [dict get $group devices]] {dict get $terminals g}]]
    set rough_pitch [expr {2 * $half_y + $channel_clear + ([llength $gate_nets] - 1) * $channel_track + $ring_clear}]
    if {$track_span < 0} {
        error "finger width $width um is too narrow for a track over the row"
    }

    # a narrow finger holds few tracks, so only rows whose nets fit over it are taken
    set capacity [expr {int(2 * $track_span / $track_pitch + 1e-6) + 1}]
    set fits [list rows_fit $group $names $ring_net $capacity]
    set arrangement [choose_arrangement $counts $pitch $rough_pitch $side_width $fits]
    if {$arrangement eq ""} {
        error "group $name: no rows of at most $capacity tracks hold the finger counts $counts"
    }
    set grid [dict get $arrangement rows]
    set rows [llength $grid]
    set columns [llength [lindex $grid 0]]
    set middle_row [expr {$rows % 2 ? $rows / 2 : -1}]

    # nets of each row: gates in the channel on the far side from the middle, drains and sources over the row
    set row_gates {}
    set row_tracks {}
    for {set k 0} {$k < $rows} {incr k} {
        lassign [row_nets $group $names $ring_net [lindex $grid $k]] gate_order order
        lappend row_gates $gate_order
        lappend row_tracks $order
    }

    # a row below the middle takes the order of its mirror row above with the two halves swapped, and the
    # middle row puts each net opposite its partner with the shared nets at the edges, so that the gates of
    # one half see the same neighbours as those of the other
    set swap [pairing $group]
    if {[dict size $swap]} {
        for {set k [expr {($rows + 1) / 2}]} {$k < $rows} {incr k} {
            set above [expr {$rows - 1 - $k}]
            foreach name_list {row_gates row_tracks} {
                set image [swapped $swap [lindex [set $name_list] $above]]
                if {[lsort $image] eq [lsort [lindex [set $name_list] $k]]} {
                    lset $name_list $k $image
                }
            }
        }
        if {$middle_row >= 0} {
            set order [lindex $row_tracks $middle_row]
            if {[lsort [swapped $swap $order]] eq [lsort $order]} {
                set shared {}
                set halves {}
                foreach net $order {
                    if {[dict exists $swap $net] && [dict get $swap $net] ne $net} {
                        if {[dict get $swap $net] ni $halves} {
                            lappend halves $net
                        }
                    } else {
                        lappend shared $net
                    }
                }
                set cut [expr {([llength $shared] + 1) / 2}]
                lset row_tracks $middle_row [concat [lrange $shared 0 $cut-1] $halves \
                    [lreverse [swapped $swap $halves]] [lrange $shared $cut end]]
            }
        }
    }
    set gate_most 0
    set most_tracks 0
    foreach gates $row_gates order $row_tracks {
        set gate_most [expr {max($gate_most, [llength $gates])}]
        set most_tracks [expr {max($most_tracks, [llength $order])}]
    }
    if {$most_tracks > 1} {
        set spacing [expr {floor(2 * $track_span / ($most_tracks - 1) * 100.0 + 1e-6) / 100.0}]
    } else {
        set spacing 0
    }

    # rows outside the middle take their gates from the side away from it; the middle row of an odd count from above
    set pad_edge [lindex $top_pad 3]
    set channel [expr {$channel_clear + ($gate_most - 1) * $channel_track + $ring_clear}]
    set row_pitch [expr {2 * $half_y + $channel}]

    # a tap strip across the middle keeps every finger within latch-up reach of a tap
    set strip_gap [expr {2 * $ring_clear + $ring_width}]
    set row_y 0.0
    set strip_y {}
    for {set k 0} {$k < $rows - 1} {incr k} {
        set gap $channel
        if {$rows % 2 && ($k == $middle_row - 1 || $k == $middle_row)} {
            set gap [expr {max($channel, $strip_gap)}]
        } elseif {$rows % 2 == 0 && $k == $rows / 2 - 1} {
            set gap $strip_gap
        }
        set y [expr {[lindex $row_y end] - 2 * $half_y - $gap}]
        if {($rows % 2 && $k == $middle_row) || ($rows % 2 == 0 && $k == $rows / 2 - 1)} {
            set strip_y [expr {[lindex $row_y end] - $half_y - $gap / 2.0}]
        }
        lappend row_y $y
    }
    set shift [expr {-([lindex $row_y 0] + [lindex $row_y end]) / 2.0}]
    set row_y [lmap y $row_y {to_grid [expr {$y + $shift}]}]
    if {$strip_y ne ""} {
        set strip_y [to_grid [expr {$strip_y + $shift}]]
    }

    cellname create $name
    load $name
    set slots [expr {$columns + 2}]
    set first [expr {-($slots - 1) * $pitch / 2.0}]
    set last [expr {-$first}]
    set net_tracks [dict create]
    set top -Inf
    set bottom Inf
    for {set k 0} {$k < $rows} {incr k} {
        set y [lindex $row_y $k]
        set upward [expr {$k < $rows / 2 || $k == $middle_row}]
        set sign [expr {$upward ? 1 : -1}]
        set top [expr {max($top, $y + $half_y)}]
        set bottom [expr {min($bottom, $y - $half_y)}]

        # tracks
        set tracks [dict create]
        set index 0
        set order [lindex $row_tracks $k]
        foreach net $order {
            set offset [expr {[llength $order] > 1 ? $track_span - $index * $spacing : 0}]
            set track_y [to_grid [expr {$y + $sign * $offset}]]
            dict set tracks $net $track_y
            dict lappend net_tracks $net $track_y
            incr index
        }
        set gate_tracks [dict create]
        set index 0
        foreach net [lindex $row_gates $k] {
            set track_y [to_grid [expr {$y + $sign * ($pad_edge + $channel_clear + $index * $channel_track)}]]
            dict set gate_tracks $net $track_y
            dict lappend net_tracks $net $track_y
            set top [expr {max($top, $track_y + $via_reach)}]
            set bottom [expr {min($bottom, $track_y - $via_reach)}]
            incr index
        }

        # fingers
        set row [lindex $grid $k]
        for {set slot 0} {$slot < $slots} {incr slot} {
            set x [expr {$first + $slot * $pitch}]
            getcell $finger child 0 0 parent [um $x] [um $y]
        }
        set pad_inner [expr {$y + ($upward ? [lindex $top_pad 1] : [lindex $bottom_pad 3])}]
        for {set c 0} {$c < $columns} {incr c} {
            set x [expr {$first + ($c + 1) * $pitch}]
            set value [lindex $row $c]
            if {$value eq "pad"} {
                continue
            }
            set terminals [dict get $group devices [lindex $names $value]]
            set gate_y [dict get $gate_tracks [dict get $terminals g]]
            rect m1 [expr {$x - $wire_width / 2.0}] [expr {min($pad_inner, $gate_y)}] \
                [expr {$x + $wire_width / 2.0}] [expr {max($pad_inner, $gate_y)}]
            via $x $gate_y
            via [expr {$x + $drain_x}] [dict get $tracks [dict get $terminals d]]
            via [expr {$x + $source_x}] [dict get $tracks [dict get $terminals s]]
        }

        # a pad inside the row is shorted in li and taken to the ring net's track
        foreach c [lindex [inner_pads $row] 2] {
            set x [expr {$first + ($c + 1) * $pitch}]
            rect li [expr {$x + [lindex $finger_li 0]}] [expr {$y + [lindex $finger_li 1]}] \
                [expr {$x + [lindex $finger_li 2]}] [expr {$y + [lindex $finger_li 3]}]
            via [expr {$x + $drain_x}] [dict get $tracks $ring_net]
        }
    }

    # columns at both ends join each net's tracks
    # gates keep the sources between them and the drains, and the right end takes gates and drains in reverse,
    # so that two matched gates see the same neighbours
    set kept [list $ring_net]
    foreach key {g s d} {
        set $key {}
        dict for {device_name terminals} [dict get $group devices] {
            set net [dict get $terminals $key]
            if {$net ni $kept} {
                lappend $key $net
                lappend kept $net
            }
        }
    }
    set column_nets [concat $g $s $d]
    set edge [expr {$last + $diffusion_x + $end_clear}]
    set ends [dict create]
    foreach sign {-1 1} order [list $column_nets [concat [lreverse $g] $s [lreverse $d]]] {
        set index 0
        foreach net $order {
            dict set ends $net $sign [expr {$sign * ($edge + $index * $end_track)}]
            incr index
        }
    }
    set outer_track [expr {$edge + max(0, [llength $column_nets] - 1) * $end_track}]

    # guard ring
    set inner_x [expr {$outer_track + $wire_width / 2.0 + $ring_clear}]
    set outer_x [expr {$inner_x + $ring_width}]
    set middle_x [expr {$inner_x + $ring_width / 2.0}]
    set inner_top [to_grid [expr {$top + $ring_clear}]]
    set inner_bottom [to_grid [expr {$bottom - $ring_clear}]]
    set outer_top [expr {$inner_top + $ring_width}]
    set outer_bottom [expr {$inner_bottom - $ring_width}]
    set middle_top [expr {$inner_top + $ring_width / 2.0}]
    set middle_bottom [expr {$inner_bottom - $ring_width / 2.0}]

    dict for {net ys} $net_tracks {
        set ys [lsort -real -unique $ys]
        if {$net eq $ring_net} {
            foreach track_y $ys {
                horizontal $track_y -$middle_x $middle_x
                via -$middle_x $track_y
                via $middle_x $track_y
            }
            continue
        }
        foreach sign {-1 1} {
            set x [dict get $ends $net $sign]
            vertical $x [lindex $ys 0] [lindex $ys end]
            foreach track_y $ys {
                via $x $track_y
            }
        }
        foreach track_y $ys {
            horizontal $track_y [dict get $ends $net -1] [dict get $ends $net 1]
        }
    }

    set half_contact [expr {$contact_width / 2.0}]
    set corner_gap [expr {$ring_width + $contact_width}]
    foreach layer [list [dict get $layers tap] li m1] {
        rect $layer -$outer_x $outer_bottom $outer_x $inner_bottom
        rect $layer -$outer_x $inner_top $outer_x $outer_top
        rect $layer -$outer_x $outer_bottom -$inner_x $outer_top
        rect $layer $inner_x $outer_bottom $outer_x $outer_top
    }

    # contacts stop short of the corners so that the cut arrays of two sides do not meet
    foreach layer [list [dict get $layers tap_contact] mcon] {
        foreach y [list $middle_bottom $middle_top] {
            rect $layer [expr {-$middle_x + $half_contact}] [expr {$y - $half_contact}] \
                [expr {$middle_x - $half_contact}] [expr {$y + $half_contact}]
        }
        foreach x [list -$middle_x $middle_x] {
            rect $layer [expr {$x - $half_contact}] [expr {$middle_bottom + $corner_gap}] \
                [expr {$x + $half_contact}] [expr {$middle_top - $corner_gap}]
        }
    }
    if {$strip_y ne ""} {
        set half_strip [expr {$ring_width / 2.0}]
        set strip_x [expr {$inner_x - $ring_clear}]

        # the strip's diffusion stops short of the ring so that the ring stays one closed loop; li joins them
        rect [dict get $layers tap] -$strip_x [expr {$strip_y - $half_strip}] $strip_x [expr {$strip_y + $half_strip}]
        rect li -$outer_x [expr {$strip_y - $half_strip}] $outer_x [expr {$strip_y + $half_strip}]
        rect [dict get $layers tap_contact] [expr {-$strip_x + $contact_width}] [expr {$strip_y - $half_contact}] \
            [expr {$strip_x - $contact_width}] [expr {$strip_y + $half_contact}]
    }
    set left_edge -$outer_x
    set right_edge $outer_x
    set low_edge $outer_bottom
    set high_edge $outer_top
    if {[dict get $layers well] ne ""} {
        set left_edge [expr {-$outer_x - $well_surround}]
        set right_edge [expr {$outer_x + $well_surround}]
        set low_edge [expr {$outer_bottom - $well_surround}]
        set high_edge [expr {$outer_top + $well_surround}]
        rect [dict get $layers well] $left_edge $low_edge $right_edge $high_edge
    }

    # dummies tied to the ring, with the pads next to them
    for {set k 0} {$k < $rows} {incr k} {
        set y [lindex $row_y $k]
        lassign [inner_pads [lindex $grid $k]] left_pads right_pads
        set low [expr {$y + [lindex $finger_li 1]}]
        set high [expr {$y + [lindex $finger_li 3]}]
        rect li -$middle_x $low [expr {$first + $left_pads * $pitch + [lindex $finger_li 2]}] $high
        rect li [expr {$last - $right_pads * $pitch + [lindex $finger_li 0]}] $low $middle_x $high
    }

    # ports
    set half_wire [expr {$wire_width / 2.0}]
    set index 1
    foreach port [dict get $group ports] {
        if {$port eq $ring_net} {
            box values [um -$half_wire] [um $inner_top] [um $half_wire] [um $outer_top]
            label $port c m1
        } elseif {[dict exists $net_tracks $port]} {
            set y [lindex [dict get $net_tracks $port] 0]
            box values [um -$half_wire] [um [expr {$y - $half_wire}]] [um $half_wire] [um [expr {$y + $half_wire}]]
            label $port c m2
        } else {
            error "port $port of group $name is on no device"
        }
        port make $index
        incr index
    }

    # where the level above may land on each port: the net's metal2 tracks, and for the ring's net also the ring's
    # metal1 sides at the top and the bottom, which the level above widens outwards
    set reach [expr {$via_size / 2.0 + $via_end}]
    set access [dict create]
    foreach port [dict get $group ports] {
        set spots {}
        if {[dict exists $net_tracks $port]} {
            if {$port eq $ring_net} {
                set x1 -$middle_x
                set x2 $middle_x
            } else {
                set x1 [dict get $ends $port -1]
                set x2 [dict get $ends $port 1]
            }
            foreach track_y [lsort -real -unique [dict get $net_tracks $port]] {
                lappend spots [list m2 [expr {$x1 - $reach}] [expr {$track_y - $half_wire}] \
                    [expr {$x2 + $reach}] [expr {$track_y + $half_wire}] track]
            }
        }
        if {$port eq $ring_net} {
            lappend spots [list m1 -$outer_x $inner_top $outer_x $outer_top up]
            lappend spots [list m1 -$outer_x $outer_bottom $outer_x $inner_bottom down]
        }
        dict set access $port $spots
    }
    write_access matched_group.tcl $access

    # report
    set letters {}
    set legend {}
    for {set i 0} {$i < [llength $names]} {incr i} {
        set letter [format %c [expr {65 + $i}]]
        lappend letters $letter
        lappend legend "$letter [lindex $names $i] [lindex $counts $i]"
    }
    set patterns {}
    foreach row $grid {
        set text ""
        foreach value $row {
            append text [expr {$value eq "pad" ? "d" : [lindex $letters $value]}]
        }
        lappend patterns $text
    }
    set off [dict get $arrangement off]
    if {[llength $off]} {
        set centring "interdigitated, not centred: [lmap i $off {lindex $names $i}]"
    } else {
        set centring "common centroid"
    }
    select top cell
    puts "$name: [join $legend {, }]; $rows rows of $columns, [join $patterns /]; $centring;\
        [format %.3f [expr {$right_edge - $left_edge}]] x [format %.3f [expr {$high_edge - $low_edge}]] um"
}

# Magic reports an error in a script and still exits 0, so catch it, leave no GDS and exit 1
if {[catch {
    foreach key {SIZES GROUP GDS} {
        if {![info exists env($key)]} {
            error "SIZES, GROUP and GDS must be set"
        }
    }
    file delete $env(GDS)
    drc off
    draw $env(GROUP) [read_group $env(SIZES) $env(GROUP)]
    gds write $env(GDS)
} message]} {
    puts stderr "matched_group: $message"
    exit 1
}
quit -noprompt
