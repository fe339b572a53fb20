package require tcltest
tcltest::configure {*}$argv

set root [file normalize [file join [file dirname [info script]] ..]]
set cases [file join $root build cases gmid]
set tables [file join $root build tables]
set scratch [file join $root build tests gmid]
source [file join $root engine gmid.tcl]

file delete -force $cases
if {[catch {exec tclsh [file join $root tests cases make_gmid_cases.tcl] $cases 2>@1} message]} {
    puts stderr "make_gmid_cases.tcl failed: $message"
    exit 1
}
file mkdir $scratch

proc use {folder} {
    set gmid::folder $folder
    array unset gmid::tables
}

proc near {a b tolerance} {
    return [expr {abs($a - $b) <= $tolerance * max(abs($a), abs($b))}]
}

# rows of the built table at one temp, l, vds and vsb, by vgs
proc rows {device corner temp l vds vsb} {
    global tables
    set in [open [file join $tables $device.$corner.tsv]]
    gets $in header
    set found {}
    while {[gets $in line] >= 0} {
        set fields [split $line \t]
        if {[lindex $fields 0] == $temp && [lindex $fields 1] == $l && [lindex $fields 2] == $vds
                && [lindex $fields 3] == $vsb} {
            dict set found [format %.4f [lindex $fields 4]] [dict create {*}[concat {*}[lmap name [split $header \t] value $fields {list $name $value}]]]
        }
    }
    close $in
    return $found
}

proc ngspice {name deck} {
    global scratch
    set folder [file join $scratch $name]
    file mkdir $folder
    set out [open [file join $folder .spiceinit] w]
    puts $out "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1"
    close $out
    set out [open [file join $folder deck.spice] w]
    puts $out $deck
    close $out
    return [exec sh -c "cd [list $folder] && ngspice -b deck.spice 2>&1"]
}

set library [file join $env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]

# synthetic tables

tcltest::test synthetic-grid-point {a grid point by vgs returns its own row} -setup {use $cases/good} -body {
    set point [gmid::lookup nfet_g5v0d10v5 tt 27 1 0.5 0 vgs 0.5]
    format "%.6g %.6g %.6g" [dict get $point id] [dict get $point gm_id] [dict get $point vdsat]
} -result {3.81e-06 20 0.3}

tcltest::test synthetic-interpolation {a point between grid values blends its neighbours linearly} -setup {use $cases/good} -body {
    # id = 1e-6 (index + 1) (1 + vds) (1 + vsb) (1 + temp / 100) / l at index 1
    set point [gmid::lookup nfet_g5v0d10v5 tt 27 1.5 1.0 0.5 vgs 0.5]
    set corners {}
    foreach l {1 2} {
        foreach vds {0.5 1.5} {
            foreach vsb {0 1} {
                lappend corners [expr {2e-6 * (1 + $vds) * (1 + $vsb) * 1.27 / $l}]
            }
        }
    }
    set expected [expr {[tcl::mathop::+ {*}$corners] / 8.0}]
    near [dict get $point id] $expected 1e-6
} -result 1

tcltest::test synthetic-branch-peak-inside {gm/ID 12 is read on the falling side of a peak at the second point} -setup {use $cases/good} -body {
    # gm/ID 10 20 15 5 at vgs 0 0.5 1 1.5: 12 lies 0.3 of the way from 15 to 5
    format %.6g [dict get [gmid::lookup nfet_g5v0d10v5 tt 27 1 0.5 0 gmid 12] vgs]
} -result 1.15

tcltest::test synthetic-branch-peak-first {gm/ID 12 in a table that falls from its first point} -setup {use $cases/good} -body {
    # gm/ID 20 10 8 4 at vgs 0 0.5 1 1.5: 12 lies 0.8 of the way from 20 to 10
    format %.6g [dict get [gmid::lookup pfet_g5v0d10v5 tt 27 1 0.5 0 gmid 12] vgs]
} -result 0.4

tcltest::test synthetic-gmid-above-peak {gm/ID just above the peak is refused} -setup {use $cases/good} -body {
    gmid::lookup nfet_g5v0d10v5 tt 27 1 0.5 0 gmid 20.01
} -returnCodes error -result {nfet_g5v0d10v5 tt: gm/ID 20.01 1/V is outside the table (5 to 20 1/V at 27 1 0.5 0)}

tcltest::test synthetic-gmid-below-end {gm/ID just below the top of the sweep is refused} -setup {use $cases/good} -body {
    gmid::lookup nfet_g5v0d10v5 tt 27 1 0.5 0 gmid 4.99
} -returnCodes error -match glob -result {nfet_g5v0d10v5 tt: gm/ID 4.99 1/V is outside the table (5 to 20 *}

tcltest::test synthetic-temperature {a temperature past the table is refused} -setup {use $cases/good} -body {
    gmid::lookup nfet_g5v0d10v5 tt 126 1 0.5 0 vgs 0.5
} -returnCodes error -result {nfet_g5v0d10v5 tt: temperature 126 C is outside the table (27 to 125 C)}

tcltest::test garbled-letter {a letter in a row fails with its line when its sweep is read} -setup {use $cases/letter} -body {
    gmid::lookup nfet_g5v0d10v5 tt 27 1 1.5 0 vgs 0.5
} -returnCodes error -match glob -result {nfet_g5v0d10v5 tt: garbled table */letter/nfet_g5v0d10v5.tt.tsv, line 10}

tcltest::test garbled-fields {a row with a field missing fails with its line when its sweep is read} -setup {use $cases/fields} -body {
    gmid::lookup nfet_g5v0d10v5 tt 27 1 1.5 0 vgs 0.5
} -returnCodes error -match glob -result {nfet_g5v0d10v5 tt: garbled table */fields/nfet_g5v0d10v5.tt.tsv, line 10}

tcltest::test garbled-header {a wrong header fails} -setup {use $cases/header} -body {
    gmid::lookup nfet_g5v0d10v5 tt 27 1 0.5 0 vgs 0.5
} -returnCodes error -match glob -result {nfet_g5v0d10v5 tt: garbled table *, line 1 is not the header}

tcltest::test garbled-cut {a sweep with a row missing fails} -setup {use $cases/cut} -body {
    gmid::lookup nfet_g5v0d10v5 tt 27 1 0.5 0 vgs 0.5
} -returnCodes error -match glob -result {nfet_g5v0d10v5 tt: garbled table *, 63 rows are not whole sweeps of 4}

tcltest::test garbled-number {a malformed number fails when its sweep is read} -setup {use $cases/number} -body {
    gmid::lookup nfet_g5v0d10v5 tt 27 1 1.5 0 vgs 0.5
} -returnCodes error -match glob -result {nfet_g5v0d10v5 tt: garbled value *e-0.6 in the sweep at 27/1/1.5/0}

tcltest::test garbled-empty {an empty table fails} -setup {use $cases/empty} -body {
    gmid::lookup nfet_g5v0d10v5 tt 27 1 0.5 0 vgs 0.5
} -returnCodes error -match glob -result {nfet_g5v0d10v5 tt: garbled table *, line 1 is not the header}

tcltest::test missing-table {a missing table fails and names make tables} -setup {use $cases/missing} -body {
    gmid::lookup nfet_g5v0d10v5 tt 27 1 0.5 0 vgs 0.5
} -returnCodes error -match glob -result {nfet_g5v0d10v5 tt: no table at */missing/nfet_g5v0d10v5.tt.tsv (make tables builds it)}

tcltest::test pelgrom-read {the fit is read by device} -setup {use $cases/good} -body {
    gmid::pelgrom nfet_g5v0d10v5
} -result 12

tcltest::test pelgrom-garbled {a fit that is not a number fails} -setup {use $cases/letter} -body {
    gmid::pelgrom nfet_g5v0d10v5
} -returnCodes error -match glob -result {garbled Pelgrom fit *, avt_mv_um of nfet_g5v0d10v5 is '1x2'}

tcltest::test pelgrom-header {a fit without its columns fails} -setup {use $cases/header} -body {
    gmid::pelgrom nfet_g5v0d10v5
} -returnCodes error -match glob -result {garbled Pelgrom fit *, no device and avt_mv_um columns}

tcltest::test pelgrom-missing {a missing fit fails} -setup {use $cases/missing} -body {
    gmid::pelgrom nfet_g5v0d10v5
} -returnCodes error -match glob -result {no Pelgrom fit at *}

tcltest::test pelgrom-device {a device without a fit fails} -setup {use $cases/good} -body {
    gmid::pelgrom pfet_g5v0d10v5
} -returnCodes error -match glob -result {no Pelgrom fit for pfet_g5v0d10v5 in *}

# built tables

set points {
    nfet_g5v0d10v5 {l 1 vds 1.2 vsb 0.4 vgs 1.2}
    pfet_g5v0d10v5 {l 1 vds 1.2 vsb 0.8 vgs 1.5}
    nfet_01v8 {l 0.18 vds 0.8 vsb 0 vgs 0.9}
    pfet_01v8 {l 0.18 vds 0.8 vsb 0.4 vgs 1.0}
}
set names {id id gm gm gds gds gmb gmbs cgg cgg cgs cgs cgd cgd cdb capbd vth vth vdsat vdsat}

# one operating point of each device at tt, 27 C, W = 5 um, on the table's own grid
set deck "direct operating points\n.lib $library tt\n"
set control ".control\nop\n"
dict for {device point} $points {
    dict with point {}
    set sign [expr {[string index $device 0] eq "p" ? -1 : 1}]
    append deck "vg_$device g_$device 0 [expr {$sign * $vgs}]\n"
    append deck "vd_$device d_$device 0 [expr {$sign * $vds}]\n"
    append deck "vb_$device b_$device 0 [expr {-$sign * $vsb}]\n"
    append deck "x$device d_$device g_$device 0 b_$device sky130_fd_pr__$device l=$l w=5 nf=1 ad=1.45 as=1.45\
        pd=10.58 ps=10.58 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0\n"
    foreach {column parameter} [concat $names {cgso cgso cgdo cgdo}] {
        append control "echo direct $device $column \$&@m.x$device.msky130_fd_pr__$device\[$parameter\]\n"
    }
}
append deck "$control.endc\n.end"
set direct [dict create]
foreach line [split [ngspice direct $deck] \n] {
    if {[lindex $line 0] eq "direct"} {
        dict set direct [lindex $line 1] [lindex $line 2] [lindex $line 3]
    }
}

foreach device [dict keys $points] {
    tcltest::test table-point-$device "one row of $device against a direct operating point, within 1 %" -setup {
        use $tables
    } -body {
        dict with points $device {}
        set point [gmid::lookup $device tt 27 $l $vds $vsb vgs $vgs]
        set misses {}
        foreach {column parameter} $names {
            set simulated [expr {abs([dict get $direct $device $column])}]
            # the tables add the overlap capacitances to the model's intrinsic ones
            set overlap [dict create cgg {cgso cgdo} cgs cgso cgd cgdo]
            if {[dict exists $overlap $column]} {
                foreach part [dict get $overlap $column] {
                    set simulated [expr {$simulated + abs([dict get $direct $device $part])}]
                }
            }
            if {$column ni {vth vdsat}} {
                set simulated [expr {$simulated / 5.0}]
            }
            if {![near [dict get $point $column] $simulated 0.01]} {
                lappend misses "$column [dict get $point $column] against $simulated"
            }
        }
        join $misses \n
    } -result {}
}

tcltest::test interpolation-vds {between two vds rows, id follows the Hermite curve of the rows' id and gds, the rest their mean} -setup {use $tables} -body {
    set low [dict get [rows pfet_g5v0d10v5 tt 27 1 0.8 0.8] 1.5000]
    set high [dict get [rows pfet_g5v0d10v5 tt 27 1 1.2 0.8] 1.5000]
    set point [gmid::lookup pfet_g5v0d10v5 tt 27 1 1.0 0.8 vgs 1.5]
    set misses {}
    foreach column {id gm gds cgg vdsat} {
        set expected [expr {([dict get $low $column] + [dict get $high $column]) / 2.0}]
        if {$column eq "id"} {
            # the Hermite curve at its midpoint: the mean plus h (d0 - d1) / 8
            set expected [expr {$expected + 0.4 * ([dict get $low gds] - [dict get $high gds]) / 8.0}]
        }
        if {![near [dict get $point $column] $expected 1e-6]} {
            lappend misses "$column [dict get $point $column] against $expected"
        }
    }
    join $misses \n
} -result {}

tcltest::test interpolation-vds-by-id {between two vds rows, vgs at a current follows the Hermite curve with slopes -gds/gm} -setup {use $tables} -body {
    set density 2e-6
    set low [gmid::lookup nfet_g5v0d10v5 tt 27 1 0.8 0 id $density]
    set high [gmid::lookup nfet_g5v0d10v5 tt 27 1 1.2 0 id $density]
    set point [gmid::lookup nfet_g5v0d10v5 tt 27 1 1.0 0 id $density]
    set expected [expr {([dict get $low vgs] + [dict get $high vgs]) / 2.0
        + 0.4 * ([dict get $high gds] / [dict get $high gm] - [dict get $low gds] / [dict get $low gm]) / 8.0}]
    list [near [dict get $point vgs] $expected 1e-9] [near [dict get $point id] $density 1e-9]
} -result {1 1}

tcltest::test interpolation-vds-direct {midway between two vds rows the Hermite current is within 0.05 % of a direct operating point, where the straight line is not} -setup {use $tables} -body {
    set deck "direct operating points between vds rows\n.lib $library tt\n"
    append deck "vgn gn 0 1.0\nvdn dn 0 1.0\nvgp gp 0 -1.3\nvdp dp 0 -1.0\n"
    set geometry "l=1 w=5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 nrd=0.058 nrs=0.058 sa=0 sb=0 sd=0"
    append deck "xn dn gn 0 0 sky130_fd_pr__nfet_g5v0d10v5 $geometry\nxp dp gp 0 0 sky130_fd_pr__pfet_g5v0d10v5 $geometry\n"
    append deck ".control\nop\necho between \$&@m.xn.msky130_fd_pr__nfet_g5v0d10v5\[id\] \$&@m.xp.msky130_fd_pr__pfet_g5v0d10v5\[id\]\n.endc\n.end"
    set direct {}
    foreach line [split [ngspice between $deck] \n] {
        if {[lindex $line 0] eq "between"} {
            set direct [list [expr {abs([lindex $line 1]) / 5.0}] [expr {abs([lindex $line 2]) / 5.0}]]
        }
    }
    if {[llength $direct] != 2} {
        error "no direct operating point"
    }
    set result {}
    foreach device {nfet_g5v0d10v5 pfet_g5v0d10v5} vgs {1.0 1.3} simulated $direct {
        set point [dict get [gmid::lookup $device tt 27 1 1.0 0 vgs $vgs] id]
        set line [expr {([dict get [gmid::lookup $device tt 27 1 0.8 0 vgs $vgs] id]
            + [dict get [gmid::lookup $device tt 27 1 1.2 0 vgs $vgs] id]) / 2.0}]
        lappend result [near $point $simulated 5e-4] [near $line $simulated 5e-4]
    }
    set result
} -result {1 0 1 0}

tcltest::test interpolation-gmid {a gm/ID between two rows gives the vgs between them in proportion} -setup {use $tables} -body {
    set sweep [rows nfet_g5v0d10v5 tt 27 1 1.2 0]
    set low [dict get $sweep 1.0000]
    set high [dict get $sweep 1.0250]
    set ratio_low [expr {[dict get $low gm] / [dict get $low id]}]
    set ratio_high [expr {[dict get $high gm] / [dict get $high id]}]
    set target [expr {0.75 * $ratio_low + 0.25 * $ratio_high}]
    set point [gmid::lookup nfet_g5v0d10v5 tt 27 1 1.2 0 gmid $target]
    set expected_id [expr {0.75 * [dict get $low id] + 0.25 * [dict get $high id]}]
    list [format %.5f [dict get $point vgs]] [near [dict get $point id] $expected_id 1e-6]
} -result {1.00625 1}

tcltest::test input-pair-corners {the input pair's point at ss and ff, 3.6 V, well on vdd, is in the tables} -setup {use $tables} -body {
    # gate at 0.9 V, drain near 0.9 V, gm/ID 12.6, L = 1 um; the source settles with the body effect
    set found {}
    foreach corner {ss ff} {
        foreach temp {-40 125} {
            set vsb 1.0
            for {set step 0} {$step < 20} {incr step} {
                set source [expr {0.9 + [dict get [gmid::lookup pfet_g5v0d10v5 $corner $temp 1 1.4 $vsb gmid 12.6] vgs]}]
                set next [expr {3.6 - $source}]
                if {abs($next - $vsb) < 1e-4} {
                    break
                }
                set vsb $next
            }
            set point [gmid::lookup pfet_g5v0d10v5 $corner $temp 1 [expr {$source - 0.9}] $vsb gmid 12.6]
            lappend found [expr {$vsb > 0.6 && $vsb < 1.6 && [dict get $point id] > 0}]
        }
    }
    set found
} -result {1 1 1 1}

tcltest::test past-l {an L just below the table fails} -setup {use $tables} -body {
    gmid::lookup pfet_g5v0d10v5 tt 27 0.49 1.2 0.8 gmid 12
} -returnCodes error -result {pfet_g5v0d10v5 tt: L 0.49 um is outside the table (0.5 to 4 um)}

tcltest::test past-vds {a VDS just above the table fails} -setup {use $tables} -body {
    gmid::lookup pfet_g5v0d10v5 tt 27 1 3.61 0.8 gmid 12
} -returnCodes error -result {pfet_g5v0d10v5 tt: VDS 3.61 V is outside the table (0.1 to 3.6 V)}

tcltest::test past-vsb {a VSB just above the table fails} -setup {use $tables} -body {
    gmid::lookup pfet_g5v0d10v5 tt 27 1 1.2 2.01 gmid 12
} -returnCodes error -result {pfet_g5v0d10v5 tt: VSB 2.01 V is outside the table (0 to 2 V)}

tcltest::test past-gmid {a gm/ID just above the sweep's peak fails} -setup {use $tables} -body {
    set peak 0.0
    dict for {vgs row} [rows pfet_g5v0d10v5 tt 27 1 1.2 0.8] {
        if {[dict get $row id] > 0} {
            set peak [expr {max($peak, [dict get $row gm] / [dict get $row id])}]
        }
    }
    gmid::lookup pfet_g5v0d10v5 tt 27 1 1.2 0.8 gmid [expr {$peak * 1.001}]
} -returnCodes error -match glob -result {pfet_g5v0d10v5 tt: gm/ID * 1/V is outside the table (*)}

tcltest::test corner-nokit {a corner that is not in the tables fails} -setup {use $tables} -body {
    gmid::lookup pfet_g5v0d10v5 nokit 27 1 1.2 0.8 gmid 12
} -returnCodes error -result {pfet_g5v0d10v5: corner nokit is not a table corner (tt, ss, ff, sf, fs)}

# pelgrom fit against a third size, 200 samples with a seed of its own
foreach device {nfet_g5v0d10v5 pfet_g5v0d10v5} {
    tcltest::test pelgrom-third-size-$device "the fit of $device predicts W = 5 um, L = 1 um within 25 %" -setup {
        use $tables
    } -body {
        set measured [exec tclsh [file join $root tables mismatch.tcl] sigma $scratch $device 5 1 2]
        set predicted [expr {[gmid::pelgrom $device] / sqrt(2) / sqrt(5.0)}]
        set ratio [expr {$measured / $predicted}]
        puts "pelgrom $device: [format {%.3f mV measured, %.3f mV predicted}  $measured $predicted]"
        expr {$ratio > 0.75 && $ratio < 1.25}
    } -result 1
}

tcltest::test gmid-id-1.1 {lookup by current density returns the vgs of a lookup by vgs} -setup {
    use $tables
} -body {
    set by_vgs [gmid::lookup nfet_g5v0d10v5 tt 27 1 0.9 0 vgs 1.0125]
    set by_id [gmid::lookup nfet_g5v0d10v5 tt 27 1 0.9 0 id [dict get $by_vgs id]]
    expr {abs([dict get $by_id vgs] - 1.0125) < 1e-3}
} -result 1

tcltest::test gmid-id-1.2 {a current density above the top of the sweep is refused} -setup {
    use $tables
} -body {
    gmid::lookup nfet_g5v0d10v5 tt 27 1 0.9 0 id 1.0
} -returnCodes error -match glob -result {nfet_g5v0d10v5 tt: current density 1 A/um is outside the table *}

tcltest::test gmid-id-1.3 {a zero current density is refused} -setup {
    use $tables
} -body {
    gmid::lookup pfet_g5v0d10v5 ss 27 1 0.9 0 id 0
} -returnCodes error -match glob -result {pfet_g5v0d10v5 ss: current density 0 A/um is outside the table *}

tcltest::cleanupTests
