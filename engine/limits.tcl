namespace eval limits {}

# the [[table]] entries of a locked limits file as {table fields}
# A line that reads as nothing known fails, so a changed format cannot pass unread.
proc limits::tables {path} {
    if {![file readable $path]} {
        error "limits: no limits file at $path"
    }
    set in [open $path]
    set lines [split [::read $in] \n]
    close $in
    set entries {}
    set table ""
    set current {}
    set number 0
    foreach line $lines {
        incr number
        set text [string trim $line]
        if {$text eq "" || [string index $text 0] eq "#"} {
            continue
        }
        if {[regexp {^\[\[(\w+)\]\]$} $text -> name]} {
            if {$table ne ""} {
                lappend entries [list $table $current]
            }
            set table $name
            set current {}
            continue
        }
        if {![regexp {^(\w+)\s*=\s*(.+)$} $text -> key value]} {
            error "limits: garbled line $number of $path: $text"
        }
        if {[regexp {^"([^"]*)"$} $value -> string]} {
            set value $string
        } elseif {$value in {true false}} {
            set value [expr {$value eq "true"}]
        } elseif {[string is double -strict $value]} {
        } elseif {[regexp {^\{.*\}$} $value]} {
            set value [inline $value $number $path]
        } else {
            error "limits: garbled value on line $number of $path: $text"
        }
        if {$table eq ""} {
            continue
        }
        dict set current $key $value
    }
    if {$table ne ""} {
        lappend entries [list $table $current]
    }
    return $entries
}

# an inline table of number arrays, such as {temp = [-40, 27, 125], vdd = [3.0, 3.6]}, as a dict of lists
proc limits::inline {text number path} {
    set result [dict create]
    set body [string trim [string range $text 1 end-1]]
    while {$body ne ""} {
        if {![regexp {^(\w+)\s*=\s*\[([^\]]*)\]\s*(,\s*|$)(.*)$} $body -> key values - body]} {
            error "limits: garbled inline table on line $number of $path: $text"
        }
        set list {}
        foreach value [split $values ,] {
            set value [string trim $value]
            if {![string is double -strict $value]} {
                error "limits: garbled inline table on line $number of $path: $text"
            }
            lappend list $value
        }
        dict set result $key $list
        set body [string trim $body]
    }
    return $result
}

# the [[spec]] rows as name -> {bound value unit figure stretch at}, at empty for a row held at the corners alone
proc limits::read {path} {
    set rows [dict create]
    foreach entry [tables $path] {
        lassign $entry table fields
        if {$table eq "spec"} {
            set rows [store $rows $fields $path]
        }
    }
    if {![dict size $rows]} {
        error "limits: no \[\[spec\]\] row in $path"
    }
    return $rows
}

proc limits::store {rows row path} {
    if {![dict exists $row name]} {
        error "limits: a \[\[spec\]\] row of $path has no name"
    }
    set name [dict get $row name]
    set bounds [lmap bound {min max} {expr {[dict exists $row $bound] ? $bound : [continue]}}]
    if {[llength $bounds] != 1} {
        error "limits: row $name of $path needs exactly one of min and max"
    }
    set bound [lindex $bounds 0]
    set value [dict get $row $bound]
    if {![string is double -strict $value]} {
        error "limits: row $name of $path has a $bound of '$value'"
    }
    if {[dict exists $row samples] && ![string is digit -strict [dict get $row samples]]} {
        error "limits: row $name of $path has samples = '[dict get $row samples]'"
    }
    dict set rows $name [dict create bound $bound value $value \
        unit [expr {[dict exists $row unit] ? [dict get $row unit] : ""}] \
        figure [expr {[dict exists $row figure] ? [dict get $row figure] : ""}] \
        stretch [expr {[dict exists $row stretch] ? [dict get $row stretch] : 0}] \
        at [expr {[dict exists $row at] ? [dict get $row at] : ""}] \
        samples [expr {[dict exists $row samples] ? [dict get $row samples] : 0}]]
    return $rows
}

# the [[corner]] entries in their order
# res and cap are nominal where the corner leaves both out.
proc limits::corners {path} {
    set corners {}
    foreach entry [tables $path] {
        lassign $entry table fields
        if {$table ne "corner"} {
            continue
        }
        foreach key {name process temp vdd} {
            if {![dict exists $fields $key]} {
                error "limits: a \[\[corner\]\] of $path has no $key"
            }
        }
        set name [dict get $fields name]
        foreach key {temp vdd} {
            if {![string is double -strict [dict get $fields $key]]} {
                error "limits: corner $name of $path has a $key of '[dict get $fields $key]'"
            }
        }
        set given [lmap key {res cap} {expr {[dict exists $fields $key] ? $key : [continue]}}]
        if {[llength $given] == 1} {
            error "limits: corner $name of $path gives $given alone"
        }
        set states {}
        foreach key {res cap} {
            set state [expr {[dict exists $fields $key] ? [dict get $fields $key] : "nominal"}]
            if {$state ni {nominal high low}} {
                error "limits: corner $name of $path has $key '$state'"
            }
            lappend states $state
        }
        lassign $states res cap
        lappend corners [dict create name $name process [dict get $fields process] res $res cap $cap \
            temp [dict get $fields temp] vdd [dict get $fields vdd]]
    }
    if {![llength $corners]} {
        error "limits: no \[\[corner\]\] in $path"
    }
    return $corners
}

# temperatures and supplies of the rows held at combinations
proc limits::combinations {rows} {
    set found ""
    dict for {name row} $rows {
        set at [dict get $row at]
        if {$at eq ""} {
            continue
        }
        foreach key {temp vdd} {
            if {![dict exists $at $key]} {
                error "limits: row $name is held at combinations without $key"
            }
        }
        set combination [dict create temp [dict get $at temp] vdd [dict get $at vdd]]
        if {$found eq ""} {
            set found $combination
            set first $name
        } elseif {$combination ne $found} {
            error "limits: rows $first and $name are held at different combinations"
        }
    }
    if {$found eq ""} {
        error "limits: no row is held at combinations of temperature and supply"
    }
    return $found
}

# every difference between the limits of a specification dict and the locked rows, one line each
proc limits::differences {limits rows} {
    set out {}
    dict for {name row} $rows {
        if {![dict exists $limits $name]} {
            lappend out "$name: in the limits file, not in the specification"
            continue
        }
        set entry [dict get $limits $name]
        set bound [dict get $row bound]
        if {![dict exists $entry $bound]} {
            lappend out "$name: the limits file has a $bound, the specification has none"
            continue
        }
        if {[dict get $entry $bound] != [dict get $row value]} {
            lappend out "$name: $bound [dict get $entry $bound] in the specification, [dict get $row value] in the limits file"
        }
        foreach key {unit figure} {
            set mine [expr {[dict exists $entry $key] ? [dict get $entry $key] : ""}]
            if {$mine ne [dict get $row $key]} {
                lappend out "$name: $key '$mine' in the specification, '[dict get $row $key]' in the limits file"
            }
        }
        set stretch [expr {[dict exists $entry stretch] && [dict get $entry stretch] ? 1 : 0}]
        if {$stretch != [dict get $row stretch]} {
            lappend out "$name: stretch $stretch in the specification, [dict get $row stretch] in the limits file"
        }
    }
    dict for {name entry} $limits {
        if {![dict exists $rows $name]} {
            lappend out "$name: in the specification, not in the limits file"
        }
    }
    return $out
}
