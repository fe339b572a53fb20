namespace eval opcheck {}

# the lines of a SPICE file with its continuation lines joined
proc opcheck::cards {path} {
    if {![file readable $path]} {
        error "opcheck: no netlist at $path"
    }
    set in [open $path]
    set text [read $in]
    close $in
    return [spice::cards $text]
}

# kit transistors of a netlist as {name gate model}
proc opcheck::transistors {path} {
    if {![file readable $path]} {
        error "opcheck: no netlist at $path"
    }
    set devices {}
    foreach line [cards $path] {
        if {![regexp -nocase {^x(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+sky130_fd_pr__([np]fet_\S+)} $line -> name d g s b model]} {
            continue
        }
        lappend devices [list [string tolower $name] $g $model]
    }
    if {![llength $devices]} {
        error "opcheck: no kit transistor in $path"
    }
    return $devices
}

# the op bench at one corner, an operating point at each condition {temp vdd vsp vsn}
# The temperature and the sources are set after the reset that alterparam needs, because the reset undoes them.
proc opcheck::deck {bench corner conditions} {
    if {![file readable $bench]} {
        error "opcheck: no bench deck at $bench"
    }
    set cards [cards $bench]
    set start [lsearch -exact -nocase $cards .control]
    set end [lsearch -exact -nocase $cards .endc]
    if {$start < 1 || $end < $start} {
        error "opcheck: no control block in $bench"
    }
    set devices [transistors $bench]
    lassign [lindex $conditions 0] temp vdd
    set header [spice::section [dict get $corner process] [dict get $corner res] [dict get $corner cap]]
    lappend header ".temp $temp" ".param vdd=$vdd"
    set control [list .control]
    set index 0
    foreach condition $conditions {
        lassign $condition temp vdd vsp vsn
        lappend control "alterparam vdd=$vdd" reset "option temp=$temp" "alter vsp dc=$vsp" "alter vsn dc=$vsn" op \
            "echo condition $index" "echo applied \$&v(vdd) \$&v(src_p) \$&v(src_n)" "echo supply \$&i(vdd) \$&i(vddo)" "echo output \$&v(voutp) \$&v(voutn)"
        foreach device $devices {
            lassign $device name gate model
            set vector "@m.x1.x$name.msky130_fd_pr__$model"
            lappend control "echo device $name \$&$vector\[vds\] \$&$vector\[vdsat\] \$&$vector\[id\]"
        }
        incr index
    }
    lappend control .endc
    set cards [lreplace $cards $start $end {*}$control]
    return [join [linsert $cards 1 {*}$header] \n]\n
}

# the operating point of every condition, in their order
proc opcheck::run {bench corner conditions folder} {
    if {[catch {spice::run $folder op [deck $bench $corner $conditions]} log]} {
        error "opcheck: $log"
    }
    return [results $log $conditions [transistors $bench]]
}

# the ngspice output cut at its condition markers, each part parsed and held against its condition
proc opcheck::results {log conditions devices} {
    set results {}
    set parts [regexp -all -inline -line -indices {^condition \d+\s*$} $log]
    if {[llength $parts] != [llength $conditions]} {
        error "opcheck: [llength $parts] of [llength $conditions] operating points in the ngspice output"
    }

    # each condition must have been applied, since a reset can silently undo an option or an alter
    set temperatures [regexp -all -inline -line {^Doing analysis at TEMP = (\S+)} $log]
    if {[llength $temperatures] != 2 * [llength $conditions]} {
        error "opcheck: [expr {[llength $temperatures] / 2}] analyses in the ngspice output for [llength $conditions] conditions"
    }
    lappend parts [list [string length $log] [string length $log]]
    for {set i 0} {$i < [llength $conditions]} {incr i} {
        set from [lindex $parts $i 0]
        set to [expr {[lindex $parts $i+1 0] - 1}]
        set result [parse [string range $log $from $to] $devices]
        lassign [lindex $conditions $i] temp vdd vsp vsn
        set applied [list [lindex $temperatures [expr {2 * $i + 1}]] {*}[dict get $result applied]]
        foreach wanted [list $temp $vdd $vsp $vsn] value $applied {
            if {![number $value] || abs($value - $wanted) > 1e-6} {
                error "opcheck: condition $i ran at [join $applied {, }], not at [join [list $temp $vdd $vsp $vsn] {, }]"
            }
        }
        lappend results $result
    }
    return $results
}

proc opcheck::number {value} {
    return [regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value]
}

# every device must report, and every number must read as one
proc opcheck::parse {log devices} {
    set result [dict create devices {}]
    foreach line [split $log \n] {
        set fields [regexp -all -inline {\S+} $line]
        switch -- [lindex $fields 0] {
            supply {
                lassign $fields - idd iddo
                foreach value [list $idd $iddo] {
                    if {![number $value]} {
                        error "opcheck: garbled supply line '$line'"
                    }
                }
                dict set result supply [expr {abs($idd) + abs($iddo)}]
            }
            applied {
                lassign $fields - vdd vsp vsn
                if {[llength $fields] != 4 || ![number $vdd] || ![number $vsp] || ![number $vsn]} {
                    error "opcheck: garbled applied line '$line'"
                }
                dict set result applied [list $vdd $vsp $vsn]
            }
            output {
                lassign $fields - voutp voutn
                if {[llength $fields] != 3 || ![number $voutp] || ![number $voutn]} {
                    error "opcheck: garbled output line '$line'"
                }
                dict set result output [list $voutp $voutn]
            }
            device {
                if {[llength $fields] != 5} {
                    error "opcheck: garbled device line '$line'"
                }
                lassign $fields - name vds vdsat id
                foreach value [list $vds $vdsat $id] {
                    if {![number $value]} {
                        error "opcheck: garbled device line '$line'"
                    }
                }
                dict set result devices $name [dict create vds [expr {abs($vds)}] vdsat [expr {abs($vdsat)}] id [expr {abs($id)}]]
            }
        }
    }
    foreach key {applied supply output} {
        if {![dict exists $result $key]} {
            error "opcheck: no $key line in the ngspice output"
        }
    }
    foreach device $devices {
        set name [lindex $device 0]
        if {![dict exists $result devices $name]} {
            error "opcheck: no operating point of $name in the ngspice output"
        }
    }
    return $result
}

# devices whose vds is less than vdsat plus the margin, as {name vds vdsat}
# The power-down switches (gated by pd or pdb) are off by design and left out.
proc opcheck::unsaturated {result devices margin} {
    set out {}
    foreach device $devices {
        lassign $device name gate
        if {$gate in {pd pdb}} {
            continue
        }
        set point [dict get $result devices $name]
        if {[dict get $point vds] < [dict get $point vdsat] + $margin} {
            lappend out [list $name [dict get $point vds] [dict get $point vdsat]]
        }
    }
    return $out
}

# simulated within a fraction of predicted, above or below
proc opcheck::within {simulated predicted fraction} {
    foreach value [list $simulated $predicted] {
        if {![string is double -strict $value] || $value <= 0} {
            error "opcheck: '$value' is not a positive current"
        }
    }
    return [expr {abs($simulated - $predicted) <= $fraction * $predicted}]
}

# kit devices with m= and no equal multiplier of the kit's own, as {line reason}. The kit scales mismatch by
# mult, and by mf for the MIM capacitor, and ngspice hands neither m to them
proc opcheck::mult_mismatches {path} {
    set found {}
    set devices 0
    foreach card [cards $path] {
        if {![regexp -nocase {^x\S+\s.*\m(sky130_fd_pr__\S+)} $card -> model]} {
            continue
        }
        incr devices
        set key [expr {[string match -nocase *cap_mim* $model] ? "mf" : "mult"}]
        set m ""
        set mult ""
        foreach word [regexp -all -inline {\S+} $card] {
            if {[regexp -nocase {^m=(.*)$} $word -> value]} {
                set m $value
            } elseif {[regexp -nocase "^$key=(.*)\$" $word -> value]} {
                set mult $value
            }
        }
        if {$m eq ""} {
            continue
        }
        if {![string is double -strict $m] || ($mult ne "" && ![string is double -strict $mult])} {
            error "opcheck: garbled multiplier in '$card'"
        }
        if {$mult eq ""} {
            lappend found [list $card "m=$m without $key"]
        } elseif {$mult != $m} {
            lappend found [list $card "$key=$mult beside m=$m"]
        }
    }
    if {!$devices} {
        error "opcheck: no kit device in $path"
    }
    return $found
}
