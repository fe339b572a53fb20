package require tcltest
tcltest::configure {*}$argv

set root [file normalize [file join [file dirname [info script]] ..]]
set scratch [file join $root build tests live]
foreach library {spice compare live} {
    source [file join $root engine $library.tcl]
}
file delete -force $scratch
file mkdir $scratch

set predicted_path [file join $root build design adc_driver.predicted.tcl]
set predicted [compare::prediction $predicted_path]
set tt_point {SIGNOFF_CORNER tt SIGNOFF_TEMP 27 SIGNOFF_VDD 3.3 SIGNOFF_SEED 1}

proc write {path text} {
    file mkdir [file dirname $path]
    set out [open $path w]
    puts -nonewline $out $text
    close $out
    return $path
}

# a run folder with the files that a deck writes
proc run_folder {name live {figures ""}} {
    global scratch
    set folder [file join $scratch $name]
    file delete -force $folder
    file mkdir $folder
    if {$live ne ""} {
        write [file join $folder live.txt] $live
    }
    if {$figures ne ""} {
        write [file join $folder figures.txt] $figures
    }
    return $folder
}

# the offset bench as a mismatch sample at tt, 27 C, 3.3 V, as signoff runs it; changes map the deck's text
proc offset_sample {name seed {changes {}}} {
    global root scratch
    set in [open [file join $root build netlist offset.spice]]
    set text [read $in]
    close $in
    set changed [string map $changes $text]
    if {[llength $changes] && $changed eq $text} {
        error "the offset deck holds none of [dict keys $changes]"
    }
    set folder [file join $scratch $name]
    file delete -force $folder
    spice::run $folder offset "* offset sample at tt, 27 C, 3.3 V\n.lib [spice::library] tt_mm\n.option seed=$seed\n.temp 27\n.param vdd=3.3\n$changed"
    return $folder
}

# the post script of the bench in a run folder at a point, as {status stdout-and-stderr}
proc post {folder point} {
    global root env
    set names [dict keys [dict merge $point {SIGNOFF_DIR {}}]]
    foreach name $names {
        if {[info exists env($name)]} {
            error "$name is set in the test's environment"
        }
    }
    array set env [dict merge $point [list SIGNOFF_DIR $folder]]
    set status [catch {exec tclsh [file join $root benches live.tcl] 2>@1} output]
    foreach name $names {
        unset env($name)
    }
    return [list $status $output]
}

proc read_file {path} {
    set in [open $path]
    set text [read $in]
    close $in
    return $text
}

# the threshold

tcltest::test live-1.1 {a current just under 10 % of the engine's is dead, just over is live, in both orders} -body {
    list [catch {live::judge 9.99 100.0 here} one] [string match "live: the amplifier is dead at here: *" $one] \
        [live::judge 10.01 100.0 here] \
        [catch {live::judge 99.9 1000.0 there} two] [live::judge 100.1 1000.0 there]
} -result {1 1 10.01 1 100.1}

tcltest::test live-1.2 {the halved output nmos, near half the engine's current, is live} -body {
    list [live::judge 47.0 100.0 here] [live::judge 53.0 100.0 here]
} -result {47.0 53.0}

tcltest::test live-1.3 {a current that is no number fails} -body {
    list [catch {live::judge nan 100.0 here} one] $one [catch {live::judge 50 {} here} two] $two \
        [catch {live::judge 50 inf here} three] $three
} -result {1 {live: 'nan' is not a current} 1 {live: '' is not a current} 1 {live: 'inf' is not a current}}

# the engine's value at the point

tcltest::test live-2.1 {the engine's value is taken at the run's own point} -body {
    set tt [dict get $predicted figures tt_27_3v3 quiescent_current]
    set hot [dict get $predicted figures ss_hot_125_3v0 quiescent_current]
    list [expr {[live::expected $predicted tt 27 3.3] == $tt}] [expr {[live::expected $predicted ss_hot 125 3.0] == $hot}] \
        [expr {$tt != $hot}]
} -result {1 1 1}

tcltest::test live-2.2 {a point that the engine does not hold fails} -body {
    live::expected $predicted nokit 27 3.3
} -returnCodes error -result {live: the engine has no point at nokit, 27 C, 3.3 V}

tcltest::test live-2.3 {a point without the environment's corner fails} -body {
    live::point {SIGNOFF_TEMP 27 SIGNOFF_VDD 3.3}
} -returnCodes error -result {live: SIGNOFF_CORNER is not set}

# the files of a run

tcltest::test live-3.1 {a run without live.txt fails} -body {
    live::gate [run_folder missing "" "vos_mv = 1.0\n"] $tt_point $predicted_path
} -returnCodes error -match glob -result {live: no live.txt in *missing, the deck did not reach it}

tcltest::test live-3.2 {a garbled current, a current twice and another name fail} -body {
    set result {}
    foreach {name text} {garbled "iq_ua = lots\n" twice "iq_ua = 300\niq_ua = 310\n" other "idd_ma = 1.3\n" empty "\n"} {
        catch {live::gate [run_folder $name $text "vos_mv = 1.0\n"] $tt_point $predicted_path} message
        lappend result [regsub {/\S+/} $message PATH/]
    }
    set result
} -result {{live: garbled line in PATH/live.txt: iq_ua = lots} {live: PATH/live.txt must hold one iq_ua line, it holds iq_ua} {live: PATH/live.txt must hold one iq_ua line, it holds idd_ma} {live: nothing in PATH/live.txt}}

tcltest::test live-3.3 {a live run without its figures fails, one that needs none passes} -body {
    set folder [run_folder no_figures "iq_ua = 300\n"]
    list [catch {live::gate $folder $tt_point $predicted_path} message] [string match "live: no figures.txt in *" $message] \
        [live::gate $folder $tt_point $predicted_path 0]
} -result {1 1 {}}

tcltest::test live-3.4 {a garbled figure fails} -body {
    live::gate [run_folder garbled_figure "iq_ua = 300\n" "vos_mv = -\n"] $tt_point $predicted_path
} -returnCodes error -match glob -result {live: garbled line in *figures.txt: vos_mv = -}

tcltest::test live-3.5 {a missing predicted file fails} -body {
    live::gate [run_folder no_prediction "iq_ua = 300\n" "vos_mv = 1.0\n"] $tt_point [file join $scratch none.tcl]
} -returnCodes error -match glob -result {compare: no predicted file at *none.tcl}

# the offset bench on the amplifier

tcltest::test live-4.1 {a live mismatch sample prints its offset, common-mode error and current} -body {
    lassign [post [offset_sample live 1] $tt_point] status output
    list $status [lmap line [split $output \n] {lindex $line 0}] \
        [expr {[regexp -line {^iq_ua = (\S+)$} $output -> iq] && $iq > 0.5 * [live::expected $predicted tt 27 3.3]}]
} -result {0 {vos_mv cm_err_mv iq_ua} 1}

tcltest::test live-4.2 {the offset bench on a forced dead state, every current off by pd, fails naming its point and prints no figure} -body {
    lassign [post [offset_sample dead 1 {"vpd pd 0 0" "vpd pd 0 {vdd}"}] $tt_point] status output
    list $status [string match "live: the amplifier is dead at tt, 27 C, 3.3 V, seed 1: *" $output] \
        [regexp -line {^\w+ = } $output]
} -result {1 1 0}

# the noise gain is 1 + rf / rin = 3: a reading of the gain alone, or of no gain, would be off by a factor of 1.5 or 3
tcltest::test live-4.3 {the offset is the differential output over the noise gain measured on the same sample} -body {
    set folder [offset_sample gain 1 {"let vod = v(voutp) - v(voutn)" "let vod = v(voutp) - v(voutn)\nprint vod > outputs.txt"}]
    set vod [dict get [live::printed [file join $folder outputs.txt]] vod]
    set vos [dict get [live::printed [file join $folder figures.txt]] vos_mv]
    set ratio [expr {$vod * 1e3 / $vos}]
    expr {abs($ratio / 3.0 - 1) < 0.02}
} -result 1

tcltest::cleanupTests
