set limit 1.10
set usage "usage: tclsh checks/symmetry.tcl NETLIST \[--gates GATE_A,GATE_B\] --drains DRAIN_A,DRAIN_B \[--name NAME --pending FILE\]"

proc stop {message} {
    puts stderr "symmetry: cannot run: $message"
    exit 1
}

# rc extraction splits a net into pieces named NET__N, or NET__labelNxnM as Magic writes them
proc whole {net} {
    regsub {__[[:alnum:]]+$} $net {} net
    return $net
}

proc farads {text} {
    set pattern {^([-+]?([0-9]+\.?[0-9]*|\.[0-9]+)(e[-+]?[0-9]+)?)(meg|mil|[tgkmunpf])?f?$}
    if {![regexp -nocase $pattern $text -> number - - scale]} {
        return ""
    }
    set scales {t 1e12 g 1e9 meg 1e6 k 1e3 mil 25.4e-6 m 1e-3 u 1e-6 n 1e-9 p 1e-12 f 1e-15}
    set scale [string tolower $scale]
    return [expr {$number * ($scale eq "" ? 1.0 : [dict get $scales $scale])}]
}

proc read_netlist {path} {
    if {![file isfile $path]} {
        stop "$path: no such file"
    }
    set stream [open $path]
    set text [read $stream]
    close $stream

    # continuation lines
    set lines {}
    set number 0
    foreach line [split $text \n] {
        incr number
        set line [string trim $line]
        regsub {\s*(;|\$ ).*$} $line {} line
        if {$line eq "" || [string index $line 0] eq "*"} {
            continue
        }
        if {[string index $line 0] eq "+"} {
            if {![llength $lines]} {
                stop "$path line $number: continuation with no line before it"
            }
            lset lines end 1 "[lindex $lines end 1] [string range $line 1 end]"
            continue
        }
        lappend lines [list $number $line]
    }

    set nets [dict create]
    set caps [dict create]
    set count 0
    foreach entry $lines {
        lassign $entry number line
        set fields [regexp -all -inline {\S+} [string tolower $line]]
        set kind [string index [lindex $fields 0] 0]
        set nodes {}
        switch -- $kind {
            . {
                if {[lindex $fields 0] eq ".subckt"} {
                    foreach field [lrange $fields 2 end] {
                        if {$field eq "params:" || [string match *=* $field]} {
                            break
                        }
                        lappend nodes $field
                    }
                }
            }
            c {
                if {[llength $fields] < 4 || [string match *=* [lindex $fields 1]] ||
                    [string match *=* [lindex $fields 2]]} {
                    stop "$path line $number: cannot read the capacitor: $line"
                }
                lassign $fields name first second value
                set farad [farads $value]
                if {$farad eq ""} {
                    stop "$path line $number: capacitor value [lindex [regexp -all -inline {\S+} $line] 3] is not a number: $line"
                }
                set nodes [list $first $second]
                set ends [lsort [list [whole $first] [whole $second]]]
                if {![dict exists $caps $ends]} {
                    dict set caps $ends 0.0
                }
                dict set caps $ends [expr {[dict get $caps $ends] + $farad}]
                incr count
            }
            r - l - v - i - d - b {
                set nodes [lrange $fields 1 2]
            }
            m {
                set nodes [lrange $fields 1 4]
            }
            x {
                set nodes {}
                foreach field [lrange $fields 1 end] {
                    if {[string match *=* $field]} {
                        break
                    }
                    lappend nodes $field
                }
                set nodes [lrange $nodes 0 end-1]
            }
        }
        foreach node $nodes {
            dict set nets [whole $node] 1
        }
    }
    if {!$count} {
        stop "$path: no capacitor in the netlist, extracted without parasitics?"
    }
    return [list $nets $caps]
}

proc between {caps a b} {
    set ends [lsort [list $a $b]]
    return [expr {[dict exists $caps $ends] ? [dict get $caps $ends] : 0.0}]
}

# every capacitor of the drain except the one to the other drain, which both sides share;
# supplies, source, well, both gates and any neighbour all count, each being a small-signal ground or a driven node
proc load {caps drain other} {
    set sum 0.0
    dict for {ends farad} $caps {
        if {$drain ni $ends || $other in $ends || [lindex $ends 0] eq [lindex $ends 1]} {
            continue
        }
        set sum [expr {$sum + $farad}]
    }
    return $sum
}

proc compare {label name_a value_a name_b value_b} {
    global limit
    set larger [expr {max($value_a, $value_b)}]
    set smaller [expr {min($value_a, $value_b)}]
    if {$smaller <= 0.0} {
        set ratio Inf
    } else {
        set ratio [expr {$larger / $smaller}]
    }
    set shown [if {$ratio eq "Inf"} {string cat inf} else {format %.3f $ratio}]
    set line [format "%s %s %.3f fF, %s %.3f fF, ratio %s" $label $name_a [expr {$value_a * 1e15}] \
        $name_b [expr {$value_b * 1e15}] $shown]

    # a relative margin for float rounding, so that exactly 10 % passes
    if {$ratio eq "Inf" || $ratio > $limit * (1 + 1e-9)} {
        puts "$line: FAIL past [format %.2f $limit]"
        return 1
    }
    puts "$line: pass"
    return 0
}

proc pair {option value} {
    set names [split [string tolower $value] ,]
    if {[llength $names] != 2 || "" in $names} {
        stop "$option $value: give two nets as A,B"
    }
    return $names
}

proc main {arguments} {
    global usage
    if {![llength $arguments] || [string match -* [lindex $arguments 0]]} {
        stop $usage
    }
    set path [lindex $arguments 0]
    set options [dict create]
    foreach {option value} [lrange $arguments 1 end] {
        if {$option ni {--gates --drains --name --pending} || $value eq ""} {
            stop "$option: $usage"
        }
        dict set options $option [expr {$option in {--gates --drains} ? [pair $option $value] : $value}]
    }
    if {[dict exists $options --name] != [dict exists $options --pending]} {
        stop "--name and --pending go together: $usage"
    }
    if {![dict exists $options --drains]} {
        stop "--drains is required: $usage"
    }

    lassign [read_netlist $path] nets caps
    lassign [dict get $options --drains] drain_a drain_b
    if {$drain_a eq $drain_b} {
        stop "--drains names $drain_a twice"
    }
    set named [list $drain_a $drain_b]
    if {[dict exists $options --gates]} {
        lassign [dict get $options --gates] gate_a gate_b
        lappend named $gate_a $gate_b
    }
    foreach net $named {
        if {![dict exists $nets $net]} {
            stop "$path: no net $net in the netlist"
        }
    }

    # two absent couplings are equal, but that says nothing of the layout
    if {[dict exists $options --gates] && [between $caps $gate_a $drain_b] == 0.0 &&
        [between $caps $gate_b $drain_a] == 0.0} {
        stop "$path: no capacitor from $gate_a to $drain_b nor from $gate_b to $drain_a, no coupling to compare"
    }

    set load_a [load $caps $drain_a $drain_b]
    set load_b [load $caps $drain_b $drain_a]
    set bare [lmap {drain farad} [list $drain_a $load_a $drain_b $load_b] {
        expr {$farad <= 0.0 ? $drain : [continue]}
    }]
    if {[llength $bare]} {
        stop "$path: no capacitor on drain [join $bare { nor on drain }]"
    }

    set failures 0
    if {[dict exists $options --gates]} {
        incr failures [compare coupling "$gate_a-$drain_b" [between $caps $gate_a $drain_b] \
            "$gate_b-$drain_a" [between $caps $gate_b $drain_a]]
    }
    incr failures [compare load $drain_a $load_a $drain_b $load_b]

    # a failure that the pending list holds as rimfire:symmetry:NAME is a listed miss, and a listed pass is stale
    set listed 0
    if {[dict exists $options --name]} {
        set name [dict get $options --name]
        set listed [listed [dict get $options --pending] $name]
    }
    if {$failures && $listed} {
        puts "symmetry: FAIL ($failures), listed as rimfire:symmetry:$name"
        return 0
    }
    if {!$failures && $listed} {
        puts "symmetry: pass, but rimfire:symmetry:$name is listed in the pending list"
        return 1
    }
    puts [expr {$failures ? "symmetry: FAIL ($failures)" : "symmetry: pass"}]
    return [expr {$failures > 0}]
}

# whether the pending list holds rimfire:symmetry:NAME with a reason
proc listed {path name} {
    if {![file readable $path]} {
        stop "no pending list at $path"
    }
    set in [open $path]
    set text [read $in]
    close $in
    foreach line [split $text \n] {
        if {[regexp {^rimfire:symmetry:(\S+)(.*)$} $line -> found reason] && $found eq $name} {
            if {[string trim $reason] eq ""} {
                stop "rimfire:symmetry:$name in $path gives no reason"
            }
            return 1
        }
    }
    return 0
}

exit [main $argv]
