# The amplifier's top cell: places the group cells in rows and routes them in the channels between the rows.
#
# Floorplan: rows from the top down, each a list of cells from the left; the cell named in CENTRE sits on the
# vertical axis and the others pack outwards from it, so that a row whose flanks mirror each other (output_1 and
# output_2, the second drawn flipped) is mirrored about the axis. Routing: every port of a cell leaves on a
# metal3 spine to the channel above or below its row, each net runs on one metal4 track a channel, and a net in more
# than one channel joins its tracks by a metal3 trunk across the rows between. Spines and trunks take columns that
# no other vertical metal3 of another net uses over the same height; the capacitor cells, whose plates are metal3
# and metal4, are kept clear of them. A net with a mirror partner takes the mirror image of the partner's columns
# where its cell is the mirror image of the partner's.
#
# Environment: SIZES (the engine's sizes file), CELLS (the folder of the group cells' GDS and their .pins files),
# GDS (the top cell written).

source [file join [file dirname [file normalize [info script]]] common.tcl]

# rows, top down
set floorplan {
    {cm_cascode_diode cm_cascode_bias cm_cascode cmfb}
    {cascode_bias bias_n bias_p switches_p mirror cascodes ccm}
    {output_1 cc output_2 rs}
    {switches_n iq_mirror input_pair rz fold}
    {iq_ref rq cq sinks}
}
# the cell on the axis in each row
set centre {cm_cascode mirror cc input_pair sinks}
# cells drawn flipped left to right
set flipped {output_2}
# mirror partners among the nets
set partners {
    vinp vinn voutp voutn first_p first_n czp czn cascode_p cascode_n mirror_p mirror_n
}
set power {vdd vddo vss}

# geometry, um
set cell_gap 4.0
set channel_margin 3.6
set column_step 0.45
set signal_width 0.4
set power_width 1.2
set track_width 0.5
set track_gap 0.5
set power_track 4.0
set power_trunk 3.0
set strap_pitch 12.0
# metal3 beside a wide trunk keeps 0.4 um (met3.3c); via pads reach 0.25 um past a vertical's ends
set metal3_space 0.45
set pad_reach 0.25
# Magic writes no cut for a via whose centre is off the 10 nm grid
set grid 0.01

proc snap {value} {
    global grid
    return [expr {round($value / $grid) * $grid}]
}

proc partner {net} {
    global partners
    foreach {a b} $partners {
        if {$net eq $a} {return $b}
        if {$net eq $b} {return $a}
    }
    return ""
}

proc net_width {net} {
    global power power_width signal_width
    return [expr {$net in $power ? $power_width : $signal_width}]
}

proc read_pins {path} {
    if {![file readable $path]} {
        error "no landing spots: $path is missing"
    }
    set file [open $path]
    set text [read $file]
    close $file
    set body [regsub -all -line {^#.*$} $text ""]
    if {[catch {dict get $body ports} ports]} {
        error "$path holds no ports entry"
    }
    dict for {net spots} $ports {
        foreach spot $spots {
            if {[llength $spot] != 6 || [lindex $spot 5] ni {track up down left right pad plate}} {
                error "$path: a landing spot of $net is garbled: $spot"
            }
            foreach value [lrange $spot 1 4] {
                if {![string is double -strict $value]} {
                    error "$path: a landing spot of $net is garbled: $spot"
                }
            }
        }
    }
    return $ports
}

# a cell's bounding box in its own um
proc cell_box {name} {
    load $name
    select top cell
    set found [lmap value [select bbox] {magic::i2u $value}]
    select clear
    return $found
}

# occupancy of vertical metal3: {x width y1 y2 net}
set verticals {}

proc clashes {x width y1 y2 net} {
    global verticals metal3_space pad_reach
    lassign [list [expr {min($y1, $y2)}] [expr {max($y1, $y2)}]] y1 y2
    foreach item $verticals {
        lassign $item x0 w0 a0 b0 n0
        if {$b0 < $y1 - $metal3_space - 2 * $pad_reach || $a0 > $y2 + $metal3_space + 2 * $pad_reach} {
            continue
        }
        if {abs($x - $x0) < ($width + $w0) / 2.0 + $metal3_space} {
            return 1
        }
    }
    return 0
}

proc occupy {x width y1 y2 net} {
    global verticals
    lappend verticals [list $x $width [expr {min($y1, $y2)}] [expr {max($y1, $y2)}] $net]
}

# the free column nearest to target within x1..x2, on the column grid
proc free_column {x1 x2 target width y1 y2 net} {
    global column_step
    set low [expr {min($y1, $y2)}]
    set high [expr {max($y1, $y2)}]
    set first [expr {int(ceil(($x1 + $width / 2.0) / $column_step))}]
    set last [expr {int(floor(($x2 - $width / 2.0) / $column_step))}]
    set candidates {}
    for {set k $first} {$k <= $last} {incr k} {
        set x [expr {$k * $column_step}]
        lappend candidates [list [expr {abs($x - $target)}] $x]
    }
    foreach candidate [lsort -real -index 0 $candidates] {
        set x [lindex $candidate 1]
        if {![clashes $x $width $low $high $net]} {
            return $x
        }
    }
    return ""
}

proc paint_rect {layer x1 y1 x2 y2} {
    rect $layer [snap [expr {min($x1, $x2)}]] [snap [expr {min($y1, $y2)}]] \
        [snap [expr {max($x1, $x2)}]] [snap [expr {max($y1, $y2)}]]
}

# a cut between two metals centred at x y, at least least wide a side: the lower metal lower_half high, the upper
# upper_half high, and the cut cut_half high and inset from the metals' ends (Magic draws the cuts inside it)
proc stack {x y width least lower lower_half upper upper_half cut cut_half inset} {
    set half [expr {max($least, $width / 2.0)}]
    paint_rect $lower [expr {$x - $half}] [expr {$y - $lower_half}] [expr {$x + $half}] [expr {$y + $lower_half}]
    paint_rect $upper [expr {$x - $half}] [expr {$y - $upper_half}] [expr {$x + $half}] [expr {$y + $upper_half}]
    set reach [expr {max($cut_half, $half - $inset)}]
    paint_rect $cut [expr {$x - $reach}] [expr {$y - $cut_half}] [expr {$x + $reach}] [expr {$y + $cut_half}]
}

# a via2 (metal2 to metal3) centred at x y
proc via2_at {x y width} {
    stack $x $y $width 0.2 m2 0.16 m3 0.2 via2 0.14 0.06
}

# a via3 (metal3 to metal4) centred at x y
proc via3_at {x y width} {
    stack $x $y $width 0.25 m3 0.25 m4 0.25 via3 0.16 0.05
}

# a via1 and a via2 stacked at x y, for a metal1 landing
proc via12_at {x y width} {
    stack $x $y $width 0.25 m1 0.25 m2 0.25 via1 0.13 0.06
    via2_at $x $y $width
}

# a point or a box of a placed cell in the top cell's um
proc placed_x {place x} {
    return [expr {[dict get $place x] + ([dict get $place flip] ? -$x : $x)}]
}

proc placed_spot {place spot} {
    lassign $spot layer x1 y1 x2 y2 kind
    set a [placed_x $place $x1]
    set b [placed_x $place $x2]
    if {[dict get $place flip]} {
        set kind [string map {left right right left} $kind]
    }
    set dy [dict get $place y]
    return [list $layer [expr {min($a, $b)}] [expr {$y1 + $dy}] [expr {max($a, $b)}] [expr {$y2 + $dy}] $kind]
}

proc mean {values} {
    if {![llength $values]} {
        return 0.0
    }
    return [expr {[tcl::mathop::+ {*}$values] / double([llength $values])}]
}

proc build {} {
    global env floorplan centre flipped cell_gap channel_margin power power_track track_width track_gap
    global signal_width verticals power power_trunk

    # the cells, read from their GDS with their landing spots
    gds readonly true
    gds noduplicates true
    set cells [dict create]
    foreach row $floorplan {
        foreach name $row {
            set path [file join $env(CELLS) $name.gds]
            if {![file readable $path]} {
                error "no GDS of $name: $path is missing"
            }
            gds read $path
            dict set cells $name pins [read_pins [file join $env(CELLS) $name.pins]]
            dict set cells $name box [cell_box $name]
        }
    }
    cellname create adc_driver
    load adc_driver

    # placement across: each row's cells pack outwards from the one on the axis
    set placed [dict create]
    set heights {}
    set index 0
    foreach row $floorplan anchor $centre {
        set at [lsearch -exact $row $anchor]
        if {$at < 0} {
            error "row $index has no cell $anchor on the axis"
        }
        set height 0
        foreach name $row {
            lassign [dict get $cells $name box] x1 y1 x2 y2
            set height [expr {max($height, $y2 - $y1)}]
        }
        lappend heights [expr {ceil($height * 50.0 - 1e-6) / 50.0}]
        lassign [dict get $cells $anchor box] x1 y1 x2 y2
        set left_edge [expr {-($x2 - $x1) / 2.0}]
        set right_edge [expr {-$left_edge}]
        set order [list [list $anchor 0]]
        for {set k [expr {$at - 1}]} {$k >= 0} {incr k -1} {
            lappend order [list [lindex $row $k] -1]
        }
        for {set k [expr {$at + 1}]} {$k < [llength $row]} {incr k} {
            lappend order [list [lindex $row $k] 1]
        }
        foreach item $order {
            lassign $item name side
            lassign [dict get $cells $name box] x1 y1 x2 y2
            set width [expr {$x2 - $x1}]
            if {$side == 0} {
                set left [expr {-$width / 2.0}]
            } elseif {$side < 0} {
                set left [expr {$left_edge - $cell_gap - $width}]
                set left_edge $left
            } else {
                set left [expr {$right_edge + $cell_gap}]
                set right_edge [expr {$left + $width}]
            }
            set flip [expr {$name in $flipped}]
            set origin_x [snap [expr {$flip ? $left + $x2 : $left - $x1}]]
            dict set placed $name [dict create x $origin_x flip $flip row $index]
        }
        incr index
    }
    set rows [llength $floorplan]

    # the rows of each net's cells
    set net_rows [dict create]
    set net_xs [dict create]
    dict for {name place} $placed {
        lassign [dict get $cells $name box] x1 y1 x2 y2
        set middle [placed_x $place [expr {($x1 + $x2) / 2.0}]]
        dict set placed $name centre $middle
        foreach net [dict keys [dict get $cells $name pins]] {
            dict lappend net_rows $net [dict get $place row]
            dict lappend net_xs $net $middle
        }
    }

    # each port leaves to the channel above or below its row: plates only upwards, otherwise towards most of the
    # net's other cells, or else the nearer side
    set legs {}
    dict for {name place} $placed {
        set row [dict get $place row]
        lassign [dict get $cells $name box] x1 y1 x2 y2
        set middle_y [expr {($y1 + $y2) / 2.0}]
        dict for {net spots} [dict get $cells $name pins] {
            set kinds [lsort -unique [lmap spot $spots {lindex $spot 5}]]
            set above 0
            set below 0
            foreach other [dict get $net_rows $net] {
                if {$other < $row} {incr above}
                if {$other > $row} {incr below}
            }
            if {"plate" in $kinds} {
                set direction up
            } elseif {$row == 0} {
                set direction down
            } elseif {$row == $rows - 1} {
                set direction up
            } elseif {$above > $below} {
                set direction up
            } elseif {$below > $above} {
                set direction down
            } else {
                set top -Inf
                foreach spot $spots {
                    set top [expr {max($top, ([lindex $spot 2] + [lindex $spot 4]) / 2.0)}]
                }
                set direction [expr {$top >= $middle_y ? "up" : "down"}]
            }
            if {$direction eq "up" && $row == 0 || $direction eq "down" && $row == $rows - 1} {
                error "$net of $name must leave $direction, where there is no channel"
            }
            set channel [expr {$direction eq "up" ? $row - 1 : $row}]
            lappend legs [dict create cell $name net $net direction $direction channel $channel]
        }
    }

    # lanes of each channel: the power nets at its edges, partners side by side
    set channel_nets [dict create]
    foreach leg $legs {
        dict lappend channel_nets [dict get $leg channel] [dict get $leg net]
    }
    set lanes [dict create]
    set channel_height [dict create]
    for {set c 0} {$c < $rows - 1} {incr c} {
        if {![dict exists $channel_nets $c]} {
            error "channel $c between rows $c and [expr {$c + 1}] carries no net"
        }
        set nets [lsort -unique [dict get $channel_nets $c]]
        set order {}
        foreach net {vdd vddo} {
            if {$net in $nets} {lappend order $net}
        }
        foreach net $nets {
            if {$net in $power || $net in $order} {
                continue
            }
            lappend order $net
            set other [partner $net]
            if {$other ne "" && $other in $nets && $other ni $order} {
                lappend order $other
            }
        }
        if {"vss" in $nets} {
            lappend order vss
        }
        set offset $channel_margin
        set list {}
        foreach net $order {
            set width [expr {$net in $power ? $power_track : $track_width}]
            lappend list [list $net [expr {$offset + $width / 2.0}] $width]
            set offset [expr {$offset + $width + $track_gap}]
        }
        dict set lanes $c $list
        dict set channel_height $c [expr {$offset - $track_gap + $channel_margin}]
    }

    # placement down: rows and channels from y = 0
    set y 0.0
    set row_top {}
    set row_bottom {}
    set channel_top {}
    for {set r 0} {$r < $rows} {incr r} {
        set height [lindex $heights $r]
        lappend row_top $y
        set middle [expr {$y - $height / 2.0}]
        foreach name [lindex $floorplan $r] {
            lassign [dict get $cells $name box] x1 y1 x2 y2
            dict set placed $name y [snap [expr {$middle - ($y1 + $y2) / 2.0}]]
        }
        set y [expr {$y - $height}]
        lappend row_bottom $y
        if {$r < $rows - 1} {
            lappend channel_top $y
            set y [expr {$y - [dict get $channel_height $r]}]
        }
    }
    set lane_y [dict create]
    dict for {c list} $lanes {
        foreach lane $list {
            lassign $lane net offset width
            dict set lane_y $c $net [snap [expr {[lindex $channel_top $c] - $offset}]]
            dict set lane_width $c $net $width
        }
    }

    # the cells, and the capacitors' plates kept clear of vertical metal3
    dict for {name place} $placed {
        set orientation [expr {[dict get $place flip] ? "h" : ""}]
        getcell $name {*}$orientation child 0 0 parent [um [dict get $place x]] [um [dict get $place y]]
        lassign [dict get $cells $name box] x1 y1 x2 y2
        set a [placed_x $place $x1]
        set b [placed_x $place $x2]
        dict set placed $name box [list [expr {min($a, $b)}] [expr {$y1 + [dict get $place y]}] \
            [expr {max($a, $b)}] [expr {$y2 + [dict get $place y]}]]
        if {[lsearch -glob [dict values [dict get $cells $name pins]] *plate*] >= 0} {
            # metal3 keeps 1.34 um from a plate (capm.11), and the plate's own landing sits above that
            lassign [dict get $placed $name box] a b c d
            occupy [expr {($a + $c) / 2.0}] [expr {$c - $a + 3.0}] [expr {$b - 1.4}] [expr {$d + 1.4}] ""
        }
    }
    load adc_driver

    # each leg's landing and its column; the legs with one column choose first, then the cells nearest the axis; a
    # partner's leg in the mirror image takes the mirror column
    set done [dict create]
    set spines {}
    set order [lsort -real -index 0 [lmap leg $legs {
        set land [landing $cells $placed $leg $lane_y $row_top $row_bottom $channel_top $channel_height]
        set first [expr {[dict get $land fixed] ne "" ? 0 : 10000}]
        list [expr {$first + abs([dict get $placed [dict get $leg cell] centre])}] $leg
    }]]
    foreach item $order {
        set leg [lindex $item 1]
        set name [dict get $leg cell]
        set net [dict get $leg net]
        if {[dict exists $done $name $net]} {
            continue
        }
        set land [landing $cells $placed $leg $lane_y $row_top $row_bottom $channel_top $channel_height]
        set others [lmap x [dict get $net_xs $net] {
            if {abs($x - [dict get $placed $name centre]) < 1e-6} {continue}
            set x
        }]
        set target [expr {[llength $others] ? [mean $others] : [dict get $placed $name centre]}]
        # a supply is wide only where devices draw current from it; a ring or a guard ring carries none. Where it
        # does, straps spread over the cell take every track of the supply they cross
        set width [expr {[dict get $land kind] eq "track" ? [net_width $net] : $signal_width}]
        if {$net in $power && [dict get $land kind] eq "track"} {
            straps $land $name $net $width spines
            dict set done $name $net 1
            continue
        }
        set x ""
        set twin ""
        set other_net [partner $net]
        set other_cell [mirror_cell $name $placed]
        if {$other_net ne "" && $other_cell ne "" && ![dict exists $done $other_cell $other_net]} {
            foreach candidate $legs {
                if {[dict get $candidate cell] eq $other_cell && [dict get $candidate net] eq $other_net} {
                    set twin [landing $cells $placed $candidate $lane_y $row_top $row_bottom $channel_top \
                        $channel_height]
                }
            }
        }
        if {$twin ne ""} {
            set x [twin_column $land $twin $target $width $net $other_net]
        }
        if {$x eq ""} {
            set twin ""
            set x [choose_column $land $target $width $net]
            if {$x eq ""} {
                error "no free column for $net of $name: [dict remove $land spot] against [lsearch -all -inline -index 4 -not $::verticals $net]"
            }
        }
        occupy $x $width [dict get $land y] [dict get $land far] $net
        lappend spines [dict merge $land [dict create x $x net $net cell $name width $width]]
        dict set done $name $net 1
        if {$twin ne ""} {
            set mirror_x [expr {-$x}]
            occupy $mirror_x $width [dict get $twin y] [dict get $twin far] $other_net
            lappend spines [dict merge $twin [dict create x $mirror_x net $other_net cell $other_cell width $width]]
            dict set done $other_cell $other_net 1
        }
    }

    # trunks: a net on more than one channel joins its lanes across the rows between
    set net_channels [dict create]
    set net_spine_x [dict create]
    foreach spine $spines {
        dict lappend net_channels [dict get $spine net] [dict get $spine channel]
        dict lappend net_spine_x [dict get $spine net] [dict get $spine x]
    }
    set left [expr {min(0, [tcl::mathfunc::min {*}[lmap box [dict values $placed] {lindex [dict get $box box] 0}]])}]
    set right [expr {max(0, [tcl::mathfunc::max {*}[lmap box [dict values $placed] {lindex [dict get $box box] 2}]])}]
    set trunks {}
    set trunk_done {}
    foreach net [lsort [dict keys $net_channels]] {
        set used [lsort -integer -unique [dict get $net_channels $net]]
        if {[llength $used] < 2 || $net in $trunk_done} {
            continue
        }
        set top [dict get $lane_y [lindex $used 0] $net]
        set bottom [dict get $lane_y [lindex $used end] $net]
        set target [mean [dict get $net_spine_x $net]]
        set width [net_width $net]
        if {$net in $power} {
            # a supply takes three wide trunks, across the left, the middle and the right of the block
            foreach share {0.2 0.5 0.8} {
                lappend trunks [trunk $left $right [expr {$left + $share * ($right - $left)}] $power_trunk \
                    $bottom $top $net $used]
            }
            lappend trunk_done $net
            continue
        }
        set other [partner $net]
        set x ""
        if {$other ne "" && [dict exists $net_channels $other] &&
                [lsort -integer -unique [dict get $net_channels $other]] eq $used} {
            set other_top [dict get $lane_y [lindex $used 0] $other]
            set other_bottom [dict get $lane_y [lindex $used end] $other]
            foreach candidate [column_candidates $left $right $target $width] {
                if {![clashes $candidate $width $bottom $top $net] &&
                        ![clashes [expr {-$candidate}] $width $other_bottom $other_top $other] &&
                        abs($candidate) > $width + 0.5} {
                    set x $candidate
                    break
                }
            }
            if {$x ne ""} {
                occupy $x $width $bottom $top $net
                occupy [expr {-$x}] $width $other_bottom $other_top $other
                lappend trunks [dict create net $net x $x top $top bottom $bottom width $width channels $used]
                lappend trunks [dict create net $other x [expr {-$x}] top $other_top bottom $other_bottom \
                    width $width channels $used]
                lappend trunk_done $net $other
                continue
            }
        }
        lappend trunks [trunk $left $right $target $width $bottom $top $net $used]
        lappend trunk_done $net
    }

    # the routes, beside the GDS
    set file [open [file rootname $env(GDS)].routes w]
    puts $file "# written by layout/adc_driver.tcl: each spine and trunk, in the top cell's um"
    foreach spine $spines {
        puts $file "spine [dict get $spine net] [dict get $spine cell] x [dict get $spine x] y [dict get $spine y]\
            [dict get $spine kind] to channel [dict get $spine channel] width [dict get $spine width]"
    }
    foreach trunk $trunks {
        puts $file "trunk [dict get $trunk net] x [dict get $trunk x] from [dict get $trunk bottom] to\
            [dict get $trunk top] width [dict get $trunk width]"
    }
    close $file

    # paint: landings, spines, trunks, lanes
    foreach spine $spines {
        paint_landing $spine
        set x [dict get $spine x]
        set width [dict get $spine width]
        set lane [dict get $lane_y [dict get $spine channel] [dict get $spine net]]
        paint_rect m3 [expr {$x - $width / 2.0}] [dict get $spine y] [expr {$x + $width / 2.0}] $lane
        via3_at $x $lane $width
    }
    foreach trunk $trunks {
        set x [dict get $trunk x]
        set width [dict get $trunk width]
        paint_rect m3 [expr {$x - $width / 2.0}] [dict get $trunk bottom] [expr {$x + $width / 2.0}] [dict get $trunk top]
        foreach c [dict get $trunk channels] {
            via3_at $x [dict get $lane_y $c [dict get $trunk net]] $width
        }
    }
    set lane_extent [dict create]
    foreach item [concat $spines $trunks] {
        set net [dict get $item net]
        set channels [expr {[dict exists $item channels] ? [dict get $item channels] : [list [dict get $item channel]]}]
        foreach c $channels {
            set half [expr {[dict get $item width] / 2.0 + 0.25}]
            set x [dict get $item x]
            if {[dict exists $lane_extent $c $net]} {
                lassign [dict get $lane_extent $c $net] a b
                dict set lane_extent $c $net [list [expr {min($a, $x - $half)}] [expr {max($b, $x + $half)}]]
            } else {
                dict set lane_extent $c $net [list [expr {$x - $half}] [expr {$x + $half}]]
            }
        }
    }
    set wiring [dict create]
    dict for {c nets} $lane_extent {
        dict for {net extent} $nets {
            lassign $extent a b
            if {$b - $a < 2.0} {
                set b [expr {$a + 2.0}]
            }
            set y [dict get $lane_y $c $net]
            set width [dict get $lane_width $c $net]
            paint_rect m4 $a [expr {$y - $width / 2.0}] $b [expr {$y + $width / 2.0}]
            dict set lane_extent $c $net [list $a $b]
            dict set wiring $net [expr {[dict exists $wiring $net] ? [dict get $wiring $net] : 0} + $b - $a]
        }
    }
    foreach item [concat $spines $trunks] {
        set net [dict get $item net]
        set length [expr {[dict exists $item far] ? abs([dict get $lane_y [dict get $item channel] $net] - [dict get $item y]) : [dict get $item top] - [dict get $item bottom]}]
        dict set wiring $net [expr {[dict get $wiring $net] + $length}]
    }
    return [dict create placed $placed lanes $lanes lane_y $lane_y lane_extent $lane_extent wiring $wiring \
        spines [llength $spines] trunks [llength $trunks] left $left right $right \
        top 0.0 bottom [lindex $row_bottom end]]
}

# a trunk in the free column nearest to target
proc trunk {left right target width bottom top net channels} {
    set x [free_column $left $right $target $width $bottom $top $net]
    if {$x eq ""} {
        error "no free column for a trunk of $net"
    }
    occupy $x $width $bottom $top $net
    return [dict create net $net x $x top $top bottom $bottom width $width channels $channels]
}

# a cell in the same row whose box mirrors this one's about the axis: the cell itself on the axis
proc mirror_cell {name placed} {
    set place [dict get $placed $name]
    lassign [dict get $place box] x1 y1 x2 y2
    dict for {other there} $placed {
        if {[dict get $there row] != [dict get $place row]} {
            continue
        }
        lassign [dict get $there box] a b c d
        if {abs($a + $x2) < 0.01 && abs($c + $x1) < 0.01} {
            return $other
        }
    }
    return ""
}

# where a leg lands on its cell: the spot, the range of columns it may take (or one fixed column), the height
# of its via and the far edge of its channel
proc landing {cells placed leg lane_y row_top row_bottom channel_top channel_height} {
    set name [dict get $leg cell]
    set net [dict get $leg net]
    set direction [dict get $leg direction]
    set channel [dict get $leg channel]
    set place [dict get $placed $name]
    set far [expr {$direction eq "up" ? [lindex $channel_top $channel] :
        [lindex $channel_top $channel] - [dict get $channel_height $channel]}]
    set spots [lmap spot [dict get $cells $name pins $net] {placed_spot $place $spot}]
    set sign [expr {$direction eq "up" ? 1 : -1}]

    # the landing nearest the channel: a track where the net has one, else the ring's side that faces the channel
    set best ""
    foreach spot $spots {
        lassign $spot layer x1 y1 x2 y2 kind
        set facing [expr {$kind eq "track" ? 2 : ($kind eq $direction ? 1 : 0)}]
        set score [list $facing [expr {$sign * ($y1 + $y2) / 2.0}]]
        if {$best eq "" || [lindex $score 0] > [lindex $best 0 0] ||
                ([lindex $score 0] == [lindex $best 0 0] && [lindex $score 1] > [lindex $best 0 1])} {
            set best [list $score $spot]
        }
    }
    lassign [lindex $best 1] layer x1 y1 x2 y2 kind
    set land [dict create channel $channel direction $direction far $far kind $kind layer $layer \
        spot [list $x1 $y1 $x2 $y2] fixed ""]
    set tracks {}
    foreach spot $spots {
        if {[lindex $spot 5] eq "track"} {
            lappend tracks [list [expr {([lindex $spot 2] + [lindex $spot 4]) / 2.0}] [lindex $spot 1] [lindex $spot 3]]
        }
    }
    dict set land tracks $tracks
    switch -- $kind {
        track {
            dict set land x1 [expr {$x1 + 0.4}]
            dict set land x2 [expr {$x2 - 0.4}]
            dict set land y [expr {($y1 + $y2) / 2.0}]
        }
        up - down {
            if {$x2 - $x1 > 2.0} {
                dict set land x1 [expr {$x1 + 0.6}]
                dict set land x2 [expr {$x2 - 0.6}]
                dict set land y [expr {$kind eq "up" ? $y2 + 0.3 : $y1 - 0.3}]
            } else {
                # a short side lands beside one of its ends, on metal1 drawn out along it
                dict set land fixed [snap [expr {$x1 - 0.8}]]
                dict set land beside [list [snap [expr {$x2 + 0.8}]]]
                dict set land kind left
                dict set land y [expr {($y1 + $y2) / 2.0}]
            }
        }
        left - right {
            dict set land fixed [snap [expr {$kind eq "left" ? $x1 - 0.3 : $x2 + 0.3}]]
            dict set land y [expr {($y1 + $y2) / 2.0}]
        }
        pad {
            if {$x2 - $x1 > 0.9} {
                dict set land x1 [expr {$x1 + 0.25}]
                dict set land x2 [expr {$x2 - 0.25}]
            } else {
                dict set land fixed [snap [expr {($x1 + $x2) / 2.0}]]
                if {$layer eq "m1"} {
                    # a narrow metal1 pad may also land beside itself, on metal1 drawn out to either side
                    dict set land beside [list [snap [expr {$x1 - 1.2}]] [snap [expr {$x2 + 1.2}]]]
                }
            }
            dict set land y [expr {($y1 + $y2) / 2.0}]
        }
        plate {
            if {$direction ne "up"} {
                error "the plate $net of $name can only leave upwards"
            }
            dict set land fixed [snap [expr {($x1 + $x2) / 2.0}]]
            dict set land y [expr {[lindex [dict get $place box] 3] + 2.5}]
        }
    }
    dict set land y [snap [dict get $land y]]
    return $land
}

# supply straps over a cell: one every strap_pitch um of its tracks, each from the track farthest from the channel
proc straps {land name net width spines_name} {
    global strap_pitch
    upvar $spines_name spines
    set x1 [dict get $land x1]
    set x2 [dict get $land x2]
    set count [expr {max(2, int(round(($x2 - $x1) / $strap_pitch)))}]
    set ys [lmap track [dict get $land tracks] {lindex $track 0}]
    set deep [expr {[dict get $land direction] eq "up" ? [tcl::mathfunc::min {*}$ys] : [tcl::mathfunc::max {*}$ys]}]
    set strap [dict replace $land y [snap $deep] deep 1]
    set placed_any 0
    for {set k 0} {$k < $count} {incr k} {
        set target [expr {$x1 + ($k + 0.5) * ($x2 - $x1) / $count}]
        set x [choose_column $strap $target $width $net]
        if {$x eq "" || abs($x - $target) > ($x2 - $x1) / $count} {
            continue
        }
        occupy $x $width [dict get $strap y] [dict get $strap far] $net
        lappend spines [dict merge $strap [dict create x $x net $net cell $name width $width]]
        incr placed_any
    }
    if {!$placed_any} {
        error "no free column for a strap of $net over $name"
    }
}

proc column_candidates {x1 x2 target width} {
    global column_step
    set first [expr {int(ceil(($x1 + $width / 2.0) / $column_step - 1e-9))}]
    set last [expr {int(floor(($x2 - $width / 2.0) / $column_step + 1e-9))}]
    set candidates {}
    for {set k $first} {$k <= $last} {incr k} {
        set x [expr {$k * $column_step}]
        lappend candidates [list [expr {abs($x - $target)}] $x]
    }
    return [lmap candidate [lsort -real -index 0 $candidates] {lindex $candidate 1}]
}

proc leg_candidates {land target width} {
    if {[dict get $land fixed] ne ""} {
        return [list [dict get $land fixed]]
    }
    set candidates [column_candidates [dict get $land x1] [dict get $land x2] $target $width]
    if {![llength $candidates]} {
        # a spot narrower than the column grid takes its middle
        set candidates [list [snap [expr {([dict get $land x1] + [dict get $land x2]) / 2.0}]]]
    }
    return $candidates
}

proc fits {land x width} {
    if {[dict get $land fixed] ne ""} {
        return [expr {abs($x - [dict get $land fixed]) < 1e-6}]
    }
    return [expr {$x - $width / 2.0 >= [dict get $land x1] - 1e-6 && $x + $width / 2.0 <= [dict get $land x2] + 1e-6}]
}

proc choose_column {land target width net} {
    set candidates [leg_candidates $land $target $width]
    if {[dict exists $land beside]} {
        lappend candidates {*}[dict get $land beside]
    }
    foreach x $candidates {
        if {![clashes $x $width [dict get $land y] [dict get $land far] $net]} {
            return $x
        }
    }
    return ""
}

# a column for a leg and the mirror column for its partner's leg, both free
proc twin_column {land twin target width net other} {
    foreach x [leg_candidates $land $target $width] {
        set mirror [expr {-$x}]
        if {![fits $twin $mirror $width] || abs($x) < $width + 0.5} {
            continue
        }
        if {![clashes $x $width [dict get $land y] [dict get $land far] $net] &&
                ![clashes $mirror $width [dict get $twin y] [dict get $twin far] $other]} {
            return $x
        }
    }
    return ""
}

proc paint_landing {spine} {
    set x [dict get $spine x]
    set y [dict get $spine y]
    set width [dict get $spine width]
    set half [expr {max(0.25, $width / 2.0)}]
    lassign [dict get $spine spot] x1 y1 x2 y2
    switch -- [dict get $spine kind] {
        track {
            via2_at $x $y $width
            if {[dict exists $spine deep]} {
                foreach track [dict get $spine tracks] {
                    lassign $track track_y a b
                    if {$x - $width / 2.0 >= $a + 0.2 && $x + $width / 2.0 <= $b - 0.2} {
                        via2_at $x [snap $track_y] $width
                    }
                }
            }
        }
        up - down {
            paint_rect m1 [expr {$x - $half}] [expr {min($y1, $y - 0.25)}] [expr {$x + $half}] [expr {max($y2, $y + 0.25)}]
            via12_at $x $y $width
        }
        left - right {
            paint_rect m1 [expr {min($x1, $x - $half)}] [expr {$y - 0.25}] [expr {max($x2, $x + $half)}] [expr {$y + 0.25}]
            via12_at $x $y $width
        }
        pad {
            if {[dict get $spine layer] eq "m1"} {
                if {$x < $x1 || $x > $x2} {
                    paint_rect m1 [expr {min($x1, $x - $half)}] [expr {$y - 0.25}] [expr {max($x2, $x + $half)}] \
                        [expr {$y + 0.25}]
                }
                via12_at $x $y $width
            } else {
                via2_at $x $y $width
            }
        }
        plate {
            paint_rect m4 [expr {$x - 0.25}] $y1 [expr {$x + 0.25}] [expr {$y + 0.25}]
            via3_at $x $y $width
        }
    }
}

# the symbol's pins in the schematic's order, and the inner nets that the loop bench breaks
set ports {vinp vinn voutp voutn vocm ibias pd vdd vddo vss}
set inner_labels {cm_sense sink_gate}

# Magic reports an error in a script and still exits 0, so catch it, leave no GDS and exit 1
if {[catch {
    foreach key {CELLS GDS} {
        if {![info exists env($key)]} {
            error "CELLS and GDS must be set"
        }
    }
    file delete $env(GDS)
    drc off
    set result [build]
    load adc_driver
    set lane_y [dict get $result lane_y]
    set lane_extent [dict get $result lane_extent]
    set index 1
    foreach net [concat $ports $inner_labels] {
        set found ""
        foreach c [lsort -integer [dict keys $lane_extent]] {
            if {[dict exists $lane_extent $c $net]} {
                set found $c
                break
            }
        }
        if {$found eq ""} {
            error "$net reaches no channel, so it has no label"
        }
        lassign [dict get $lane_extent $found $net] a b
        set x [snap [expr {($a + $b) / 2.0}]]
        set y [dict get $lane_y $found $net]
        box values [um [expr {$x - 0.2}]] [um [expr {$y - 0.2}]] [um [expr {$x + 0.2}]] [um [expr {$y + 0.2}]]
        label $net c m4
        if {$net in $ports} {
            port make $index
            incr index
        }
    }
    select top cell
    set found [lmap value [select bbox] {magic::i2u $value}]
    select clear
    set width [expr {[lindex $found 2] - [lindex $found 0]}]
    set height [expr {[lindex $found 3] - [lindex $found 1]}]
    gds write $env(GDS)

    # the top level's wiring of each net, metal3 and metal4 in um, for the engine's estimate of its capacitance
    set file [open [file rootname $env(GDS)].wiring w]
    puts $file "# written by layout/adc_driver.tcl: each net's length of top-level wiring in um"
    puts $file [list wiring [dict map {net length} [dict get $result wiring] {format %.1f $length}]]
    close $file
    puts [format "adc_driver: %.3f x %.3f um, %d rows, %d channels, %d spines, %d trunks" $width $height \
        [llength $floorplan] [dict size $lane_extent] [dict get $result spines] [dict get $result trunks]]
} message]} {
    puts stderr "adc_driver: $message\n$::errorInfo"
    if {[info exists env(GDS)]} {
        file delete $env(GDS)
    }
    exit 1
}
quit -noprompt
