package require tcltest
tcltest::configure {*}$argv

# the top cell's generator on copies of the group cells: a missing or garbled landing spot stops it with no GDS
set root [file normalize [file join [file dirname [info script]] ..]]
set scratch [file join $root build tests top_layout]
set rc [file join $env(PDK_ROOT) sky130A libs.tech magic sky130A.magicrc]
file delete -force $scratch
file mkdir $scratch

# a copy of the group cells of make layout, with one .pins file changed by a script of map pairs, or deleted
proc generate {name change} {
    global root scratch rc
    set cells [file join $scratch $name cells]
    file mkdir $cells
    foreach path [glob -directory [file join $root build gds] *.gds *.pins] {
        if {[file tail $path] ni {adc_driver.gds adc_driver.wiring}} {
            file copy -force $path $cells
        }
    }
    set pins [file join $cells cq.pins]
    if {$change eq "delete"} {
        file delete $pins
    } elseif {$change ne ""} {
        set in [open $pins]
        set text [read $in]
        close $in
        set out [open $pins w]
        puts -nonewline $out [string map $change $text]
        close $out
    }
    set gds [file join $scratch $name adc_driver.gds]
    set status [catch {exec env CELLS=$cells GDS=$gds magic -dnull -noconsole -rcfile $rc \
        [file join $root layout adc_driver.tcl] < /dev/null 2>@1} output]
    set first [lsearch -inline -regexp [split $output \n] {^adc_driver: }]
    return [list [file exists $gds] $first]
}

tcltest::test top-1.1 {the group cells of make layout give a top cell} -body {
    lindex [generate whole ""] 0
} -result 1

tcltest::test top-1.2 {a missing landing file stops the generator} -body {
    generate missing delete
} -match glob -result {0 {adc_driver: no landing spots: *cq.pins is missing}}

tcltest::test top-1.3 {a garbled landing kind stops the generator} -body {
    generate kind {plate plank}
} -match glob -result {0 {adc_driver: *cq.pins: a landing spot of * is garbled: *}}

tcltest::test top-1.4 {a garbled coordinate stops the generator} -body {
    generate coordinate {1.0 one}
} -match glob -result {0 {adc_driver: *cq.pins: a landing spot of * is garbled: *}}

tcltest::cleanupTests
