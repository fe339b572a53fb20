namespace eval spice {}

# the adc_driver dict of a specification file; who names the caller in the messages
proc spice::specification {path who} {
    if {![file readable $path]} {
        error "$who: no specification at $path"
    }
    set in [open $path]
    set text [read $in]
    close $in
    if {[catch {dict get $text adc_driver} spec] || [catch {dict size $spec}]} {
        error "$who: garbled specification $path, no adc_driver dict"
    }
    return $spec
}

proc spice::library {} {
    set pdk [expr {[info exists ::env(PDK)] ? $::env(PDK) : "sky130A"}]
    if {![info exists ::env(PDK_ROOT)]} {
        error "PDK_ROOT is not set"
    }
    set path [file join $::env(PDK_ROOT) $pdk libs.tech combined sky130.lib.spice]
    if {![file readable $path]} {
        error "no model library at $path"
    }
    return $path
}

# writes NAME.spice with a .spiceinit of one thread into folder, runs ngspice there and returns what it printed
# on stdout. Its notes on stderr go to NAME.err, because the two streams interleave mid-line in one file
proc spice::run {folder name deck} {
    file mkdir $folder
    set out [open [file join $folder $name.spice] w]
    puts -nonewline $out $deck
    close $out
    set out [open [file join $folder .spiceinit] w]
    puts $out "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1"
    close $out
    if {[catch {exec sh -c "cd [list $folder] && ngspice -b $name.spice > $name.log 2> $name.err"} message]} {
        error "ngspice failed on [file join $folder $name.spice]: $message"
    }
    set in [open [file join $folder $name.log]]
    set log [read $in]
    close $in
    return $log
}

# the lines of a SPICE text with its continuation lines joined
proc spice::cards {text} {
    set cards {}
    foreach line [split $text \n] {
        if {[string index $line 0] eq "+" && [llength $cards]} {
            lset cards end "[lindex $cards end] [string range $line 1 end]"
        } else {
            lappend cards $line
        }
    }
    return $cards
}

# the kit's section of a process corner with the passives at their own corner, as lines to include in a deck;
# the combined library pairs every process with typical passives, so the res and cap lines are swapped here
proc spice::section {process res cap} {
    set library [library]
    set states {nominal {nom typical} high {high high} low {low low}}
    foreach state [list $res $cap] {
        if {![dict exists $states $state]} {
            error "spice: no passive state '$state'"
        }
    }
    if {($res eq "nominal") != ($cap eq "nominal")} {
        error "spice: the kit has no section of res $res with cap $cap"
    }
    set in [open $library]
    set text [read $in]
    close $in
    if {![regexp -lineanchor -- "^\\.lib $process\\s*\$\n(.*?)^\\.endl $process\\s*\$" $text -> body]} {
        error "spice: no section $process in $library"
    }
    lassign [dict get $states $res] res_parameters res_file
    lassign [dict get $states $cap] cap_parameters cap_file
    set folder [file dirname $library]
    set lines {}
    foreach line [split $body \n] {
        if {[regexp {^\.include\s+(\S+)} $line -> path]} {
            set path [string map [list parameters_res_nom parameters_res_$res_parameters \
                parameters_cap_nom parameters_cap_$cap_parameters \
                res_typical__cap_typical res_${res_file}__cap_${cap_file}] $path]
            set path [file join $folder $path]
            if {![file readable $path]} {
                error "spice: the kit has no file $path"
            }
            set line ".include $path"
        }
        lappend lines $line
    }
    return $lines
}
