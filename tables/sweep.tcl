# usage: tclsh tables/sweep.tcl CORNER FOLDER
set corners {tt ss ff sf fs}
set temperatures {-40 27 125}
set vsb_values {0 0.4 0.8 1.2 1.6 2.0}
set vgs_step 0.025
# one finger of the engine's own width (its choice finger), since the kit bins its models by width and a
# 10 um finger reads the 5 um finger's current 4 % high and its channel-length modulation twice too strong
set width 5
set parameters {id gm gds gmbs cgg cgs cgd capbd vth vdsat}
set columns {temp l vds vsb vgs id gm gds gmb cgg cgs cgd cdb vth vdsat}

# one family shares its nodes and its sweep; the pmos sits on mirrored nodes
set families {
    thick {
        devices {nfet_g5v0d10v5 pfet_g5v0d10v5}
        lengths {0.5 0.6 0.8 1 1.5 2 3 4}
        vds {0.1 0.2 0.4 0.8 1.2 1.8 2.5 3.6}
        vgs_max 3.6
    }
    thin {
        devices {nfet_01v8 pfet_01v8}
        lengths {0.15 0.18 0.25 0.35 0.5 1 2}
        vds {0.1 0.2 0.4 0.8 1.2 1.6 2.0}
        vgs_max 2.0
    }
}

if {[llength $argv] != 2} {
    puts stderr "usage: tclsh tables/sweep.tcl CORNER FOLDER"
    exit 2
}
lassign $argv corner folder
if {$corner ni $corners} {
    puts stderr "corner $corner is not one of $corners"
    exit 2
}
set pdk [expr {[info exists env(PDK)] ? $env(PDK) : "sky130A"}]
set library [file join $env(PDK_ROOT) $pdk libs.tech combined sky130.lib.spice]
if {![file readable $library]} {
    puts stderr "no model library at $library"
    exit 1
}
set folder [file normalize $folder]
set run [file join $folder run $corner]
file mkdir $run

proc vectors {device count} {
    global parameters
    set names {}
    for {set index 0} {$index < $count} {incr index} {
        foreach parameter $parameters {
            lappend names @m.x${device}_$index.msky130_fd_pr__$device\[$parameter\]
        }
    }
    return $names
}

# deck
set deck "gm/ID tables at corner $corner\n.lib $library $corner\nvtemp temp 0 27\n"
set control ".control\nset wr_singlescale\nset wr_vecnames\nset appendwrite\n"
dict for {family settings} $families {
    dict with settings {}
    append deck "vgate_$family gate_$family 0 0\n"
    append deck "vdrain_$family drain_$family 0 [lindex $vds 0]\n"
    append deck "vbulk_$family bulk_$family 0 0\n"
    foreach node {gate drain bulk} {
        append deck "e${node}_$family ${node}_${family}_p 0 ${node}_$family 0 -1\n"
    }

    # each point is one finger of the width above with the symbol's diffusion geometry
    set geometry [format "w=%g nf=1 ad=%g as=%g pd=%g ps=%g nrd=%g nrs=%g sa=0 sb=0 sd=0" \
        $width [expr {$width * 0.29}] [expr {$width * 0.29}] \
        [expr {2 * ($width + 0.29)}] [expr {2 * ($width + 0.29)}] \
        [expr {0.29 / $width}] [expr {0.29 / $width}]]
    foreach device $devices {
        set side [expr {[string index $device 0] eq "p" ? "_p" : ""}]
        set index 0
        foreach length $lengths {
            append deck "x${device}_$index drain_$family$side gate_$family$side 0 bulk_$family$side\
                sky130_fd_pr__$device l=$length $geometry\n"
            incr index
        }
        set overlaps {}
        for {set index 0} {$index < [llength $lengths]} {incr index} {
            foreach parameter {cgso cgdo} {
                lappend overlaps @m.x${device}_$index.msky130_fd_pr__$device\[$parameter\]
            }
        }
        append control "save v(temp) v(drain_$family) v(bulk_$family) [join [vectors $device [llength $lengths]]] [join $overlaps]\n"
    }
}
set count 0
dict for {family settings} $families {
    dict with settings {}
    append control "foreach t $temperatures\n  option temp=\$t\n  alter vtemp dc=\$t\n"
    append control "  foreach v $vds\n    alter vdrain_$family dc=\$v\n"
    append control "    foreach s $vsb_values\n      alter vbulk_$family dc=-\$s\n"
    append control "      dc vgate_$family 0 $vgs_max $vgs_step\n"
    foreach device $devices {
        set names {}
        foreach vector [vectors $device [llength $lengths]] {
            set name n[incr count]
            set scale [expr {[string match {*\[v*} $vector] ? 1 : $width}]
            set expression "abs($vector)"
            # the model's cgg, cgs and cgd are intrinsic, so the overlap capacitances are added
            if {[regexp {^(.*)\[(cgg|cgs|cgd)\]$} $vector -> base parameter]} {
                switch -- $parameter {
                    cgg { append expression " + abs($base\[cgso\]) + abs($base\[cgdo\])" }
                    cgs { append expression " + abs($base\[cgso\])" }
                    cgd { append expression " + abs($base\[cgdo\])" }
                }
            }
            append control "      let $name = ($expression) / $scale\n"
            lappend names $name
        }
        append control "      wrdata $device.txt v(temp) v(drain_$family) v(bulk_$family) [join $names]\n"
    }
    append control "      destroy all\n    end\n  end\nend\n"
}
append deck "$control.endc\n.end\n"

set out [open [file join $run sweep.spice] w]
puts -nonewline $out $deck
close $out
dict for {family settings} $families {
    foreach device [dict get $settings devices] {
        file delete [file join $run $device.txt]
    }
}

# one thread a run, since make runs the corners side by side
set out [open [file join $run .spiceinit] w]
puts $out "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1"
close $out
set start [clock milliseconds]
cd $run
if {[catch {exec ngspice -b sweep.spice > sweep.log 2>@1} message]} {
    puts stderr "ngspice failed at corner $corner: $message"
    exit 1
}
set simulated [clock milliseconds]
if {![catch {exec grep -iE {^error|no such vector|fatal} sweep.log} found]} {
    puts stderr "ngspice reported an error at corner $corner:\n$found"
    exit 1
}

# conversion, rows sorted by temp, l, vds, vsb and vgs, normalised to 1 um
proc near {a b} {
    return [expr {abs($a - $b) < 1e-6}]
}

dict for {family settings} $families {
    dict with settings {}
    set points [expr {int(round($vgs_max / $vgs_step)) + 1}]
    set fields [expr {4 + [llength $parameters] * [llength $lengths]}]
    foreach device $devices {
        set in [open $device.txt]
        set blocks {}
        set block {}
        foreach line [split [read $in] \n] {
            if {[string match *v-sweep* $line]} {
                if {[llength $block]} {
                    lappend blocks $block
                }
                set block {}
            } elseif {[string trim $line] ne ""} {
                lappend block $line
            }
        }
        close $in
        if {[llength $block]} {
            lappend blocks $block
        }
        set expected [expr {[llength $temperatures] * [llength $vds] * [llength $vsb_values]}]
        if {[llength $blocks] != $expected} {
            puts stderr "$device $corner: ngspice wrote [llength $blocks] sweeps, $expected expected"
            exit 1
        }

        set out [open [file join $folder $device.$corner.tsv.part] w]
        puts $out [join $columns \t]
        set index 0
        set sorted {}
        foreach temp $temperatures {
            foreach v $vds {
                foreach s $vsb_values {
                    set block [lindex $blocks $index]
                    incr index
                    if {[llength $block] != $points} {
                        puts stderr "$device $corner: sweep at $temp C, vds $v, vsb $s has [llength $block] points, $points expected"
                        exit 1
                    }
                    set first [lindex $block 0]
                    if {![near [lindex $first 1] $temp] || ![near [lindex $first 2] $v] || ![near [lindex $first 3] -$s]} {
                        puts stderr "$device $corner: sweep $index is at [lrange $first 1 3], not $temp $v -$s"
                        exit 1
                    }
                    dict set sorted $temp $v $s $block
                }
            }
        }
        foreach temp $temperatures {
            set offset 4
            foreach length $lengths {
                foreach v $vds {
                    foreach s $vsb_values {
                        set rows {}
                        foreach line [dict get $sorted $temp $v $s] {
                            if {[llength $line] != $fields} {
                                puts stderr "$device $corner: a row of [llength $line] fields, $fields expected"
                                exit 1
                            }
                            lappend rows "$temp\t$length\t$v\t$s\t[format %.4g [lindex $line 0]]\t[join [lrange $line $offset [expr {$offset + 9}]] \t]"
                        }
                        puts $out [join $rows \n]
                    }
                }
                incr offset [llength $parameters]
            }
        }
        close $out
        file rename -force [file join $folder $device.$corner.tsv.part] [file join $folder $device.$corner.tsv]
        file delete $device.txt
    }
}
set done [clock milliseconds]
puts [format "tables %s: ngspice %.1f s, conversion %.1f s" $corner \
    [expr {($simulated - $start) / 1000.0}] [expr {($done - $simulated) / 1000.0}]]
