namespace eval reduce {}

# widest device and worst figure over the corners
# needs and figures are dicts by corner, senses gives min or max and an optional limit for each figure.
# A figure of sense min is worst at its least value.
proc reduce::corners {corners needs figures senses} {
    if {![llength $corners]} {
        error "corner reduction: no corners given"
    }
    foreach corner $corners {
        foreach {kind table} [list widths $needs figures $figures] {
            if {![dict exists $table $corner]} {
                error "corner reduction: corner $corner has no $kind"
            }
        }
    }
    foreach {kind table} [list widths $needs figures $figures] {
        foreach corner [dict keys $table] {
            if {$corner ni $corners} {
                error "corner reduction: $kind of $corner, which is not a corner of this run"
            }
        }
    }

    # every device takes the largest width that any corner needs
    set widths [dict create]
    set devices [lsort -unique [concat {*}[lmap corner $corners {dict keys [dict get $needs $corner]}]]]
    foreach device $devices {
        set chosen ""
        foreach corner $corners {
            if {![dict exists $needs $corner $device]} {
                error "corner reduction: $device has no width at corner $corner"
            }
            set width [dict get $needs $corner $device]
            if {![string is double -strict $width] || $width <= 0} {
                error "corner reduction: width '$width' of $device at $corner is not a positive number"
            }
            if {$chosen eq ""} {
                set chosen $width
                set from $corner
            } elseif {max($chosen, $width) != $chosen} {
                set chosen [expr {max($chosen, $width)}]
                set from $corner
            }
        }
        dict set widths $device [dict create width $chosen corner $from]
    }

    # every figure is reported at its worst corner, and held against its limit where it has one
    set worst [dict create]
    set names [lsort -unique [concat {*}[lmap corner $corners {dict keys [dict get $figures $corner]}]]]
    foreach figure $names {
        if {![dict exists $senses $figure sense]} {
            error "corner reduction: figure $figure has no sense"
        }
        set sense [dict get $senses $figure sense]
        if {$sense ni {min max}} {
            error "corner reduction: sense of $figure is '$sense', not min or max"
        }
        set chosen ""
        foreach corner $corners {
            if {![dict exists $figures $corner $figure]} {
                error "corner reduction: $figure has no value at corner $corner"
            }
            set value [dict get $figures $corner $figure]
            if {![string is double -strict $value]} {
                error "corner reduction: value '$value' of $figure at $corner is not a number"
            }
            if {$chosen eq ""} {
                set chosen $value
                set from $corner
                continue
            }
            set next [expr {$sense eq "min" ? min($chosen, $value) : max($chosen, $value)}]
            if {$next != $chosen} {
                set chosen $next
                set from $corner
            }
        }
        set entry [dict create value $chosen corner $from]
        if {[dict exists $senses $figure limit]} {
            set limit [dict get $senses $figure limit]
            dict set entry limit $limit
            dict set entry meets [expr {$sense eq "min" ? $chosen >= $limit : $chosen <= $limit}]
        }
        dict set worst $figure $entry
    }
    return [dict create widths $widths worst $worst]
}
