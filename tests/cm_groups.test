package require tcltest
tcltest::configure {*}$argv

set root [file normalize [file join [file dirname [info script]] ..]]
set scratch [file join $root build tests cm_groups]
source [file join $root benches cm_groups.tcl]
file delete -force $scratch
file mkdir $scratch

tcltest::test groups-1.1 {devices outside the group get mult 1e12 and keep m; the group's and other lines stay} -body {
    set text "Xmb0 ibias ibias vss vss sky130_fd_pr__nfet_g5v0d10v5 L=2 W=5 nf=1 mult=4 m=4\nXmt tail bias_p vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=1 W=5 mult=56 m=56\nvdd vdd 0 3.3"
    split [groups::silence $text {mt}] \n
} -result {{Xmb0 ibias ibias vss vss sky130_fd_pr__nfet_g5v0d10v5 L=2 W=5 nf=1 mult=1e12 m=4} {Xmt tail bias_p vdd vdd sky130_fd_pr__pfet_g5v0d10v5 L=1 W=5 mult=56 m=56} {vdd vdd 0 3.3}}

tcltest::test groups-1.2 {a kit device without mult fails} -body {
    groups::silence "Xmb0 a b c d sky130_fd_pr__nfet_g5v0d10v5 L=2 W=5 m=4" {}
} -returnCodes error -result {cm_groups: kit device Xmb0 has no mult}

tcltest::test groups-2.1 {two groups of sigma 3 and 4 that add up sample by sample explain all of a sigma of 5} -body {
    # errors about a common 10 mV: group a -3, +3, group b +4, -4... chosen uncorrelated over four samples
    set a {7 13 7 13}
    set b {14 14 6 6}
    set all [lmap x $a y $b {expr {$x + $y - 10}}]
    lassign [groups::explained $all [dict create a $a b $b] 10] share residual
    list [format %.4f $share] [format %.4f $residual]
} -result {1.0000 0.0000}

tcltest::test groups-2.2 {a part that no group carries shows as a residual and lowers the share} -body {
    set a {7 13 7 13}
    set all [lmap x $a extra {1 -1 -1 1} {expr {$x + $extra}}]
    lassign [groups::explained $all [dict create a $a] 10] share residual
    list [format %.4f $share] [format %.4f $residual]
} -result {0.9000 1.1547}

tcltest::test groups-2.3 {a group with another count of samples fails} -body {
    groups::explained {1 2 3} [dict create a {1 2}] 0
} -returnCodes error -result {cm_groups: group a has 2 samples against 3}

tcltest::test groups-3.1 {a run without its figure, a garbled one and a dead one fail; a live one gives its error} -body {
    set result {}
    foreach {name live figures} {missing "iq_ua = 350" "" garbled "iq_ua = 350" "cm_err_mv = nan" dead "iq_ua = 0.01" "cm_err_mv = 3.5" good "iq_ua = 350" "cm_err_mv = -3.5"} {
        set run [file join $scratch $name]
        file mkdir $run
        set out [open [file join $run live.txt] w]
        puts $out $live
        close $out
        if {$figures ne ""} {
            set out [open [file join $run figures.txt] w]
            puts $out $figures
            close $out
        }
        lappend result [catch {groups::figure $run 340} message] [regsub {in /\S+} $message {in RUN}]
    }
    set result
} -result {1 {cm_groups: no figures.txt in RUN} 1 {cm_groups: no cm_err_mv in RUN} 1 {cm_groups: the run in RUN is dead (0.01 uA against 340 uA expected)} 0 -3.5}

tcltest::cleanupTests
