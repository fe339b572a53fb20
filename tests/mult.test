package require tcltest
tcltest::configure {*}$argv

set root [file normalize [file join [file dirname [info script]] ..]]
set cases [file join $root tests cases mult]
set scratch [file join $root build tests mult]
source [file join $root engine spice.tcl]
source [file join $root engine opcheck.tcl]
file delete -force $scratch
file mkdir $scratch

# threshold sigma in mV of 200 copies of a device line at tt_mm, seed 11: gate 0.9 V, source 2.3 V, well 3.3 V
proc sigma {name line} {
    global scratch
    set samples 200
    set deck "threshold mismatch, $name\n.lib [spice::library] tt_mm\n.option seed=11\n"
    append deck "vwell well 0 3.3\nvsource source 0 2.3\nvgate gate 0 0.9\nvdrain drain 0 0.7\n"
    set control ".control\nop\n"
    for {set i 0} {$i < $samples} {incr i} {
        append deck "x$i drain gate source well $line\n"
        append control "echo vth \$&@m.x$i.msky130_fd_pr__pfet_g5v0d10v5\[vth\]\n"
    }
    append deck "$control.endc\n.end\n"
    set values {}
    foreach text [split [spice::run [file join $scratch $name] mismatch $deck] \n] {
        if {[lindex $text 0] eq "vth"} {
            lappend values [lindex $text 1]
        }
    }
    if {[llength $values] != $samples} {
        error "$name: [llength $values] of $samples thresholds"
    }
    set mean [expr {[tcl::mathop::+ {*}$values] / $samples}]
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + ($value - $mean) ** 2}]
    }
    return [expr {sqrt($sum / ($samples - 1)) * 1e3}]
}

tcltest::test mult-1.1 {m=16 with mult=16 passes} -body {
    opcheck::mult_mismatches [file join $cases both.spice]
} -result {}

tcltest::test mult-1.2 {m=16 alone fails} -body {
    lindex [opcheck::mult_mismatches [file join $cases m_alone.spice]] 0 1
} -result {m=16 without mult}

tcltest::test mult-1.3 {mult=8 beside m=16 fails, on a continuation line} -body {
    lindex [opcheck::mult_mismatches [file join $cases unequal.spice]] 0 1
} -result {mult=8 beside m=16}

tcltest::test mult-1.7 {a MIM capacitor carries MF beside m: equal passes, unequal fails} -body {
    lmap entry [opcheck::mult_mismatches [file join $cases mim.spice]] {lindex $entry 1}
} -result {{mf=1 beside m=2}}

tcltest::test mult-1.4 {a garbled multiplier fails} -body {
    opcheck::mult_mismatches [file join $cases garbled.spice]
} -returnCodes error -match glob -result {opcheck: garbled multiplier in *}

tcltest::test mult-1.5 {a missing netlist fails} -body {
    opcheck::mult_mismatches [file join $cases no_such.spice]
} -returnCodes error -match glob -result {opcheck: no netlist at *}

tcltest::test mult-1.6 {a file with no kit device fails} -body {
    opcheck::mult_mismatches [file join $root tests cases limits_garbled.toml]
} -returnCodes error -match glob -result {opcheck: no kit device in *}

tcltest::test mult-2.1 {every netlist that make writes for simulation carries mult beside m} -body {
    set paths [concat [glob -directory [file join $root build netlist] *.spice] \
        [glob -directory [file join $root build netlist groups] *.spice] [list [file join $root build design adc_driver.spice]]]
    list [llength $paths] [exec tclsh [file join $root tests check_mult.tcl] {*}$paths]
} -result {32 {}}

tcltest::test mult-3.1 {the pair's line as written has the threshold sigma of one device of its full area, within 25 %} -body {
    set path [file join $root build netlist groups input_pair.spice]
    set in [open $path]
    set text [read $in]
    close $in
    if {![regexp -line {^Xm1 \S+ \S+ \S+ \S+ (sky130_fd_pr__pfet_g5v0d10v5 .*)$} $text -> line]} {
        error "no device line of m1 in $path"
    }
    regexp {W=(\S+)} $line -> width
    regexp {mult=(\d+)} $line -> fingers
    regexp {L=(\S+)} $line -> length
    set written [sigma written $line]
    set whole [sigma whole "sky130_fd_pr__pfet_g5v0d10v5 L=$length W=[expr {$width * $fingers}] nf=1"]
    set ratio [expr {$written / $whole}]
    puts [format "mult-3.1: threshold sigma %.3f mV as written, %.3f mV for W = %g um, tt_mm, seed 11" \
        $written $whole [expr {$width * $fingers}]]
    expr {$ratio > 0.75 && $ratio < 1.25 ? "within" : "written $written mV, whole $whole mV"}
} -result within

tcltest::cleanupTests
