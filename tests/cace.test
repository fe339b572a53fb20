package require tcltest
tcltest::configure {*}$argv

set root [file normalize [file join [file dirname [info script]] ..]]
set scratch [file join $root build tests cace]
foreach library {spice limits compare live loopgain writer cace} {
    source [file join $root engine $library.tcl]
}
file delete -force $scratch
file mkdir $scratch

set limits_file [file join $root signoff adc_driver.limits.toml]
set limits [limits::read $limits_file]
set corners [limits::corners $limits_file]
set combinations [limits::combinations $limits]
set parameters [cace::parameters $corners $combinations $limits]
set in [open [file join $root spec adc_driver.tcl]]
set spec [dict get [read $in] adc_driver]
close $in

# the datasheet's parameters

tcltest::test cace-1.1 {a parameter of each bench at every locked corner, the offset at tt alone with its 30 samples} -body {
    set byname [dict create]
    foreach parameter $parameters {
        dict set byname [dict get $parameter name] $parameter
    }
    set ss_hot [dict get $byname ac_ss_hot]
    set offset [dict get $byname offset_tt]
    list [llength $parameters] [dict get $ss_hot states] [llength [cace::runs $ss_hot]] \
        [llength [cace::runs [dict get $byname settle_sf_hot]]] [dict get $offset states corner] \
        [llength [dict get $offset samples]] [dict exists $byname offset_ss_hot]
} -result {36 {corner ss res high cap high rescap res_high__cap_high} 6 1 tt_mm 30 0}

tcltest::test cace-1.2 {an unknown corner is refused by name} -body {
    cace::chosen $parameters {tt nokit}
} -returnCodes error -match glob -result {cace: nokit is no corner of the datasheet*}

tcltest::test cace-1.3 {the written templates hold their conditions escaped for xschem, and a run leaves none of them} -body {
    set folder [file join $scratch written]
    set in [open [file join $root build design adc_driver.sizes.tcl]]
    set sizes [dict get [read $in] adc_driver]
    close $in
    cace::write $folder $spec $sizes $corners $combinations $limits
    set result {}
    foreach bench {ac loop op fft settle offset} {
        set in [open [file join $folder templates $bench.sch]]
        set text [read $in]
        close $in
        set values [dict create corner tt res nom cap nom rescap res_typical__cap_typical temperature 27 vdd 3.0 \
            PDK_ROOT /opt/pdk PDK sky130A DUT_path dut.spice simpath run filename $bench N 0 iterations 1]
        lappend result [expr {![regexp {CACE\{} $text] && [regexp {CACE\\\{corner\\\}} $text]}] \
            [regexp {CACE\\\{|CACE\[} [cace::substitute $text $values]]
    }
    set result
} -result {1 0 1 0 1 0 1 0 1 0 1 0}

tcltest::test cace-1.4 {a condition of a template without a value fails} -body {
    cace::substitute {.temp CACE\{temperature\} CACE\{vdd\}} {temperature 27}
} -returnCodes error -result {cace: the condition vdd of a template has no value}

# the worst of each row

proc row {parameter figure corner temp vdd value} {
    return [list $parameter $figure $corner $temp $vdd "" $value cace]
}

tcltest::test cace-2.1 {the least of a minimum and the greatest of a maximum, unequal values in both orders} -body {
    set result {}
    foreach order {{70 68} {68 70}} {
        set rows [list [row ac_tt gain_db tt 27 3.0 [lindex $order 0]] [row ac_tt gain_db tt 125 3.0 [lindex $order 1]] \
            [row op_tt idd_ma tt 27 3.0 [expr {[lindex $order 0] / 50.0}]] [row op_tt idd_ma tt 125 3.0 [expr {[lindex $order 1] / 50.0}]]]
        set summary [cace::summary $rows $limits]
        lappend result [dict get $summary dc_gain value] [dict get $summary supply_current value]
    }
    set result
} -result {68 1.4 68 1.4}

tcltest::test cace-2.2 {a value just past a limit fails and just inside meets; a maximum met by a negative value fails} -body {
    set result {}
    foreach {figure value} {gain_db 65.99 gain_db 66.01 idd_ma 2.001 idd_ma 1.999 idd_ma -0.5} {
        set row [expr {$figure eq "gain_db" ? "dc_gain" : "supply_current"}]
        set bench [expr {$figure eq "gain_db" ? "ac_tt" : "op_tt"}]
        lappend result [dict get [cace::summary [list [row $bench $figure tt 27 3.0 $value]] $limits] $row verdict]
    }
    set result
} -result {fails meets fails meets fails}

tcltest::test cace-2.3 {a row without values is not run; the offset is the sigma of its samples, at least two} -body {
    set rows [lmap value {1 2 3 4 10} {list offset_tt vos_mv tt 27 3.3 1 $value cace}]
    set summary [cace::summary $rows $limits]
    list [dict get $summary sfdr verdict] [format %.6f [dict get $summary offset_sigma value]] \
        [dict get $summary offset_sigma verdict] \
        [dict get [cace::summary [list {offset_tt vos_mv tt 27 3.3 1 1.0 cace}] $limits] offset_sigma verdict]
} -result {{not run} 3.535534 fails {not run}}

# against sign-off

tcltest::test cace-3.1 {the dc gain within 0.5 dB and the unity-gain frequency within 5 %, just past and inside, both ways} -body {
    list [cace::against_signoff 87.51 87.0 61.0 61.0] [cace::against_signoff 87.49 87.0 61.0 61.0] \
        [cace::against_signoff 86.49 87.0 61.0 61.0] [cace::against_signoff 86.51 87.0 61.0 61.0] \
        [cace::against_signoff 87.0 87.0 64.06 61.0] [cace::against_signoff 87.0 87.0 64.04 61.0] \
        [cace::against_signoff 87.0 87.0 57.94 61.0] [cace::against_signoff 87.0 87.0 57.96 61.0]
} -result {{0 1} {1 1} {0 1} {1 1} {1 0} {1 1} {1 0} {1 1}}

tcltest::test cace-3.2 {a garbled figure or a frequency of zero fails the cross-check} -body {
    list [catch {cace::against_signoff 87.0 nan 61.0 61.0} one] $one [catch {cace::against_signoff 87.0 87.0 0 61.0}]
} -result {1 {cace: 'nan' is not a number} 1}

# result files

proc written {name text} {
    global scratch
    set path [file join $scratch $name]
    set out [open $path w]
    puts -nonewline $out $text
    close $out
    return $path
}

tcltest::test cace-4.1 {a result file of the wrong count, a garbled value, an empty or missing file fail} -body {
    list [catch {cace::data [written one.data "87.1\n"] 2} one] $one \
        [catch {cace::data [written two.data "87.1 nan\n"] 2} two] $two \
        [catch {cace::data [written three.data "\n"] 1}] [catch {cace::data [file join $scratch none.data] 1}]
} -match glob -result {1 {cace: 1 values in a line of * 2 expected} 1 {cace: garbled value 'nan' in *} 1 1}

tcltest::test cace-4.2 {a run of a parameter without its result is named, the others are read in the figure's unit} -body {
    set folder [file join $scratch runs]
    set parameter [dict create name op_tt bench op corner tt states {} temps {27 125} supplies 3.0 samples {}]
    foreach set {0 1} temp {27 125} {
        file mkdir [file join $folder parameters op_tt run_$set]
        written [file join runs parameters op_tt run_$set conditions.yaml] "N: $set\ntemperature: '$temp'\nvdd: '3.0'\n"
    }
    written [file join runs parameters op_tt run_0 op_0.data] "0.001334 0.000341\n"
    lassign [cace::read_runs $folder [list $parameter] cace] rows missing
    set rows [lmap row $rows {lreplace $row 6 6 [format %.6g [lindex $row 6]]}]
    list $rows [llength $missing] [string match "op_tt: cace: no result file at *" [lindex $missing 0]]
} -result {{{op_tt idd_ma tt 27 3.0 {} 1.334 cace} {op_tt iq_ua tt 27 3.0 {} 341 cace}} 1 1}

tcltest::test cace-4.3 {a run dead at its active point gives no rows, a live one does, just past 10 % of the engine's} -body {
    set predicted [compare::prediction [file join $root build design adc_driver.predicted.tcl]]
    set expected [live::expected $predicted tt 27 3.0]
    set parameter [dict create name op_tt bench op corner tt states {} temps 27 supplies 3.0 samples {}]
    set result {}
    foreach {name share} {dead 0.099 live 0.101} {
        set folder [file join $scratch $name]
        file mkdir [file join $folder parameters op_tt run_0]
        written [file join $name parameters op_tt run_0 conditions.yaml] "N: 0\ntemperature: '27'\nvdd: '3.0'\n"
        written [file join $name parameters op_tt run_0 op_0.data] [format "0.001334 %.9g\n" [expr {$share * $expected * 1e-6}]]
        lassign [cace::read_runs $folder [list $parameter] cace $predicted] rows missing
        lappend result [llength $rows] [string match "op_tt: live: the amplifier is dead at tt, 27 C, 3.0 V (op_tt): *" [lindex $missing 0]]
    }
    set result
} -result {0 1 2 0}

tcltest::test cace-4.4 {a plain run whose shell status is not zero is named, though it left a result file} -body {
    set folder [file join $scratch status]
    set parameter [dict create name op_tt bench op corner tt states {} temps 27 supplies 3.0 samples {}]
    file mkdir [file join $folder parameters op_tt run_0]
    written [file join status parameters op_tt run_0 conditions.yaml] "N: 0\ntemperature: '27'\nvdd: '3.0'\n"
    written [file join status parameters op_tt run_0 op_0.data] "0.001334 0.000341\n"
    written [file join status parameters op_tt run_0 status] "1\n"
    lassign [cace::read_runs $folder [list $parameter] ngspice] rows missing
    list [llength $rows] $missing
} -result {0 {{op_tt: run_0 ended with status 1}}}

tcltest::test cace-4.5 {CACE's exit status is returned, zero or not, and a CACE that does not start is named} -body {
    set result {}
    foreach code {0 3} {
        set executable [written cace_$code.sh "#!/bin/sh\necho fake CACE\nexit $code\n"]
        file attributes $executable -permissions 0755
        set runs [file join $scratch runs_$code]
        file mkdir $runs
        lappend result [cace::run_cace $executable adc_driver.yaml $runs 1 op_tt]
    }
    lappend result [expr {[cace::run_cace [file join $scratch no_cace] adc_driver.yaml $runs 1 op_tt] ne "0"}]
} -result {0 3 1}

# one text in the sign-off bench and the CACE template

proc control_block {path} {
    set in [open $path]
    set text [read $in]
    close $in
    regexp {code_shown.sym\} \S+ \S+ \S+ \S+ \{name=control only_toplevel=false value="(.*)"\}} $text -> block
    return $block
}

tcltest::test cace-6.1 {the fft bench and its template hold the same coherent record and ratio} -body {
    set bench [control_block [file join $root build xschem fft.sch]]
    set template [control_block [file join $root build cace templates fft.sch]]
    set record [writer::fft_record $spec]
    list [expr {[string first $record $bench] >= 0}] [expr {[string first $record $template] >= 0}] \
        [llength [split $record \n]]
} -result {1 1 14}

tcltest::test cace-6.2 {the offset bench and its template measure with the same lines} -body {
    set measure [writer::offset_measure $spec]
    list [expr {[string first $measure [control_block [file join $root build xschem offset.sch]]] >= 0}] \
        [expr {[string first $measure [control_block [file join $root build cace templates offset.sch]]] >= 0}]
} -result {1 1}

# Tian's formula in ngspice, evaluated on constant complex vectors, against the loop bench's own in Tcl
tcltest::test cace-6.3 {the loop template's Tian formula equals loopgain::tian within 1e-9 at two points} -body {
    set result {}
    foreach point {{0.3 0.2 -0.01 0.004 1.2 -0.5 0.07 0.02} {-2.0 1.5 0.3 -0.1 0.5 0.25 -0.6 1.1}} {
        lassign $point var vai iar iai vbr vbi ibr ibi
        set deck "tian\nr1 a 0 1\n.control\nset numdgt=12\nop\nlet va = $var + j($vai)\nlet ia = $iar + j($iai)\nlet vb = $vbr + j($vbi)\nlet ib = $ibr + j($ibi)\n"
        append deck "[loopgain::tian_spice va ia vb ib t]\nlet tr = real(t)\nlet ti = imag(t)\nprint tr ti > tian.txt\n.endc\n.end\n"
        set folder [file join $scratch tian]
        spice::run $folder tian $deck
        set printed [live::printed [file join $folder tian.txt]]
        lassign [loopgain::tian [list $var $vai] [list $iar $iai] [list $vbr $vbi] [list $ibr $ibi]] re im
        lappend result [expr {abs([dict get $printed tr] - $re) < 1e-9 * max(1, abs($re)) && abs([dict get $printed ti] - $im) < 1e-9 * max(1, abs($im))}]
    }
    set result
} -result {1 1}

# the plain path against a second simulation: the op template at tt, 27 C, 3.0 V by substitution, xschem and
# ngspice, beside ngspice on the sign-off op bench's own deck
tcltest::test cace-5.1 {the plain path's supply current equals the op bench's within 1e-6} -body {
    global env
    set folder [file join $scratch plain]
    set parameter [dict create name op_tt bench op corner tt \
        states {corner tt res nom cap nom rescap res_typical__cap_typical} temps 27 supplies 3.0 samples {}]
    set jobs [cace::plain $folder [file join $root build cace templates] [list $parameter] \
        [file join $root build netlist adc_driver.spice] [file join $root build xschem adc_driver.sym]]
    cace::spread $jobs 1 $scratch
    lassign [cace::read_runs $folder [list $parameter] ngspice] rows missing
    set in [open [file join $root build netlist op.spice]]
    set deck "* op bench at tt\n.lib [spice::library] tt\n.temp 27\n.param vdd=3.0\n[read $in]"
    close $in
    spice::run [file join $scratch op] op $deck
    set bench [lindex [dict get [live::printed [file join $scratch op figures.txt]] idd_ma] 0]
    set plain [lindex $rows 0 6]
    list $missing [expr {abs($plain / $bench - 1) < 1e-6 ? "agree" : "plain $plain mA, bench $bench mA"}]
} -result {{} agree}

tcltest::cleanupTests
