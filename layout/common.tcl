set via_size 0.26
set via_metal 0.03
set via_end 0.06

proc um {value} {
    return [format %.3fum $value]
}

proc rect {layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    paint $layer
}

proc on_grid {value step} {
    return [expr {abs($value / $step - round($value / $step)) < 1e-6}]
}

# material of a layer inside an area of the edit cell, in um
proc extent {layer x1 y1 x2 y2} {
    box values [um $x1] [um $y1] [um $x2] [um $y2]
    select clear
    select area $layer
    set saved [units]
    units internal
    set found [select bbox]
    units {*}$saved
    select clear
    if {[lindex $found 2] <= [lindex $found 0]} {
        error "no $layer found at $x1 $y1 $x2 $y2"
    }
    return [lmap value $found {magic::i2u $value}]
}

# via1 between a metal1 pad and a metal2 wire
proc via {x y} {
    global via_size via_metal via_end
    set half [expr {$via_size / 2.0}]
    rect m1 [expr {$x - $half - $via_metal}] [expr {$y - $half - $via_end}] \
        [expr {$x + $half + $via_metal}] [expr {$y + $half + $via_end}]
    rect m2 [expr {$x - $half - $via_end}] [expr {$y - $half - $via_metal}] \
        [expr {$x + $half + $via_end}] [expr {$y + $half + $via_metal}]
    rect via1 [expr {$x - $half}] [expr {$y - $half}] [expr {$x + $half}] [expr {$y + $half}]
}

# an entry of one section of the sizes file (groups or passive_groups), with the keys it must hold
proc sizes_entry {path section name keys} {
    set file [open $path]
    set sizes [read $file]
    close $file
    if {[catch {dict size $sizes}] || ![dict exists $sizes $section]} {
        error "$path holds no $section entry"
    }
    if {![dict exists $sizes $section $name]} {
        error "$path has no group $name in $section; it has [lsort [dict keys [dict get $sizes $section]]]"
    }
    set entry [dict get $sizes $section $name]
    foreach key $keys {
        if {![dict exists $entry $key]} {
            error "group $name in $path has no $key"
        }
    }
    return $entry
}

# the ports' landing spots for the level above, beside the GDS (NAME.pins): a dict from each port to a list of
# {layer x1 y1 x2 y2 kind} in the cell's um, where kind says how to land (track: a via anywhere along a metal2 track;
# up, down, left, right: a metal1 side that the level above widens that way; pad: a via in the middle; plate: a
# metal4 spot that leaves the cell on metal4)
proc write_access {writer access} {
    global env
    set path [file rootname $env(GDS)].pins
    set file [open $path w]
    puts $file "# written by layout/$writer from the sizes file; the landing spots of each port"
    puts $file [list ports $access]
    close $file
}
