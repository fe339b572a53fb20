# usage: tclsh tests/cases/make_loop_cases.tcl FOLDER
# writes small adc_driver netlists of ideal loops for tests/loop.test; the test evaluates the same parameters by hand
set folder [lindex $argv 0]
if {$folder eq ""} {
    puts stderr "usage: tclsh tests/cases/make_loop_cases.tcl FOLDER"
    exit 2
}
source [file join [file dirname [info script]] loop_cases.tcl]
file mkdir $folder

proc netlist {case} {
    dict with case {}
    set lines [list "* ideal loops: $about" ".subckt adc_driver vinp vinn voutp voutn vocm ibias pd vdd vddo vss"]
    # the bench feeds ibias from a current source, so the port has a path to ground as in the amplifier; a floating
    # node with a current source into it crashes ngspice's DC solution once the bench gives it a nodeset
    lappend lines "ribias ibias vss 10k"
    # differential path, two poles
    lappend lines "g1p vocm mp vinp vinn $gm1" "g1n vocm mn vinn vinp $gm1" \
        "r1p mp vocm $r1" "r1n mn vocm $r1" "c1p mp vocm $c1" "c1n mn vocm $c1" \
        "g2p vocm voutp mp vocm $gm2" "g2n vocm voutn mn vocm $gm2" "r2p voutp vocm $r2" "r2n voutn vocm $r2"
    # common-mode path: a low-pass branch and a high-pass branch, buffered from cm_sense
    lappend lines "ebuf cmb vocm $sense vocm 1"
    if {$ga ne "0"} {
        lappend lines "ga vocm ca vocm cmb $ga" "ra ca vocm $ra"
        if {$ca ne "0"} { lappend lines "cca ca vocm $ca" }
        lappend lines "goap vocm voutp ca vocm $go" "goan vocm voutn ca vocm $go"
    }
    if {$gb ne "0"} {
        lappend lines "ch cmb h $ch" "rh h vocm $rh" "gb vocm cb vocm h $gb" "rb cb vocm $rb"
        if {$cb ne "0"} { lappend lines "ccb cb vocm $cb" }
        lappend lines "gobp vocm voutp cb vocm $go" "gobn vocm voutn cb vocm $go"
    }
    if {$rs} {
        lappend lines "xrs1 voutp $sense vss sky130_fd_pr__res_high_po w=0.69 l=2" \
            "xrs2 voutn $sense vss sky130_fd_pr__res_high_po w=0.69 l=2"
    }
    # quiescent-current path through Rq
    lappend lines "gq vocm iq_ctrl vocm sink_gate $gq" "rqq iq_ctrl vocm $rqq" "cqq iq_ctrl vocm $cqq" "cs sink_gate vocm $cs"
    if {$rq} {
        lappend lines "xrq iq_ctrl sink_gate vss sky130_fd_pr__res_high_po w=$rq_width l=$rq_length"
    }
    if {$ends} {
        lappend lines ".ends adc_driver"
    }
    return [join $lines \n]\n
}

dict for {name case} [cases] {
    set out [open [file join $folder $name.spice] w]
    puts -nonewline $out [netlist [dict merge [defaults] $case]]
    close $out
}
