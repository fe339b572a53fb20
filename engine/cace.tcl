namespace eval cace {
    variable version 2.13.0

    # benches of the datasheet: the figures of its result file in order, each with the row it is held against (or
    # none), its unit and the factor from the base unit that the result file holds; where the bench runs
    variable benches {
        ac {held combinations figures {
            gain_db {row dc_gain unit dB scale 1}
            ugf_mhz {row none unit MHz scale 1e6}
            iq_ua {row none unit uA scale 1e-6}}}
        loop {held combinations figures {
            ugf_mhz {row unity_gain_freq unit MHz scale 1e6}
            pm_deg {row phase_margin unit deg scale 1}
            iq_ua {row none unit uA scale 1e-6}}}
        op {held combinations figures {
            idd_ma {row supply_current unit mA scale 1e-3}
            iq_ua {row none unit uA scale 1e-6}}}
        fft {held corners figures {
            sfdr_db {row sfdr unit dB scale 1}
            iq_ua {row none unit uA scale 1e-6}}}
        settle {held corners figures {
            settle_ns {row settling unit ns scale 1e-9}
            iq_ua {row none unit uA scale 1e-6}}}
        offset {held samples figures {
            vos_mv {row none unit mV scale 1e-3}
            iq_ua {row none unit uA scale 1e-6}}}
    }

    # the loops that no bench of the datasheet can break inside the cell, run by the loop bench's own deck
    variable plain_loops {cm_pm_deg cm_phase_margin iq_pm_deg iq_phase_margin}

    # the kit's files that set the passives' corner over the section of the process
    variable passives {nominal {nom typical} high {high high} low {low low}}
}

# conditions of a corner as CACE names them: process, the passives' parameter files, temperature and supply
proc cace::states {corner} {
    variable passives
    lassign [dict get $passives [dict get $corner res]] res res_file
    lassign [dict get $passives [dict get $corner cap]] cap cap_file
    return [dict create corner [dict get $corner process] res $res cap $cap rescap res_${res_file}__cap_$cap_file]
}

# the lines of the models, the cell and the point, ahead of a template's control block
proc cace::header {process} {
    set combined {CACE\{PDK_ROOT\}/CACE\{PDK\}/libs.tech/combined}
    set lines [list ".lib $combined/sky130.lib.spice $process" \
        ".include $combined/continuous/parameters_res_CACE\\{res\\}.spice" \
        ".include $combined/continuous/parameters_cap_CACE\\{cap\\}.spice" \
        ".include $combined/rescap/CACE\\{rescap\\}.spice" \
        ".include $combined/rescap/CACE\\{rescap\\}__lin.spice" \
        {.include CACE\{DUT_path\}} {.temp CACE\{temperature\}} {.param vdd=CACE\{vdd\}}]
    return [join $lines \n]
}

# the result file of a run, one line of values at ten digits (echo prints six unless csnumprec says more); the
# quiescent output current of the active point ends each line, so that a dead run is judged before its figures are
# read
proc cace::result {values} {
    lappend values iq_a
    return "let iq_a = op1.iq_a\nset csnumprec=10\necho [join [lmap value $values {string cat {$&} $value}]] > CACE\\{simpath\\}/CACE\\{filename\\}_CACE\\{N\\}.data"
}

# the active point of a template, as the sign-off benches take it
proc cace::active {} {
    return "op\nlet iq_a = [live::quiescent]"
}

# the active point of the loop template, taken from a power-up, since its circuit at DC is the unity-gain one
# (finding M2) and the result line reads the first operating point's plot; the template starts again after each
# reset
proc cace::active_powerup {} {
    return "[live::powerup]\n[active]"
}

proc cace::template_ac {path spec sizes} {
    set parts [writer::ac_parts $spec $sizes]
    set control [format {%1$s
%2$s
.control
set num_threads=1
%3$s
ac dec 20 1 1g
let gain = v(voutp) - v(voutn)
let gain_db = -1000
let ugf_hz = -1
meas ac gain_db find vdb(gain) at=1
meas ac ugf_hz when vdb(gain)=0 fall=1
%4$s
.endc} [header {CACE\{corner\}}] [writer::nodeset $spec] [active] [result {gain_db ugf_hz}]]
    writer::bench $path "adc_driver ac template of the CACE datasheet" $parts $control
}

# the main loop by Tian's two probes in the feedback paths, driven in antiphase; the first crossing is read
proc cace::template_loop {path spec sizes} {
    set parts [concat [writer::supplies $spec] [list \
        {vsource vdp {voutp vinn} {value="dc 0 ac \{adm\}"}} {vsource vdn {voutn vinp} {value="dc 0 ac \{-adm\}"}} \
        {isource idp {0 voutp} {value="dc 0 ac \{idm\}"}} {isource idn {0 voutn} {value="dc 0 ac \{-idm\}"}}]]
    set control [format {%1$s
.param adm=0 idm=0
%2$s
.control
set num_threads=1
%3$s
alterparam adm=1
alterparam idm=0
reset
%4$s
ac dec 40 1k 1g
let va = (v(voutp) - v(voutn)) / 2
let ia = (i(vdp) - i(vdn)) / 2
alterparam adm=0
alterparam idm=1
reset
%4$s
ac dec 40 1k 1g
let vb = (v(voutp) - v(voutn)) / 2
let ib = (i(vdp) - i(vdn)) / 2
%5$s
let tdb = db(t)
let tph = 180 / pi * cph(t)
let ugf_hz = -1
let phase = -1000
meas ac ugf_hz when tdb=0 fall=1
meas ac phase find tph when tdb=0 fall=1
let pm_deg = 180 + phase
%6$s
.endc} [header {CACE\{corner\}}] [writer::nodeset $spec 1] [active_powerup] [live::powerup] [loopgain::tian_spice ac1.va ac1.ia vb ib t] \
        [result {ugf_hz pm_deg}]]
    writer::bench $path "adc_driver main-loop template of the CACE datasheet" $parts $control
}

proc cace::template_op {path spec sizes} {
    set control [format {%s
%s
.control
set num_threads=1
%s
let idd_a = -i(vdd) - i(vddo)
%s
.endc} [header {CACE\{corner\}}] [writer::nodeset $spec] [active] [result idd_a]]
    writer::bench $path "adc_driver op template of the CACE datasheet" [writer::gain_circuit $spec $sizes] $control
}

# the fft bench's sine and coherent record, and the same ratio of the fundamental to the largest other bin
proc cace::template_fft {path spec sizes} {
    set parts [concat [writer::supplies $spec] [writer::fft_sources $spec] [writer::feedback_parts [dict get $sizes passives]]]
    set control [format {%s
%s
.control
set num_threads=1
%s
let sfdr_db = -1000
%s
%s
.endc} [header {CACE\{corner\}}] [writer::nodeset $spec] [active] [writer::fft_record $spec] [result sfdr_db]]
    writer::bench $path "adc_driver fft template of the CACE datasheet" $parts $control
}

# settling of each measured step by ngspice's own measures: the last time that the error on the sampling capacitors
# crosses the band, which is a second method beside the settle bench's post script
proc cace::template_settle {path spec sizes} {
    set settle [dict get $spec settle]
    set band [expr {[dict get $spec settle_band] * [dict get $spec step_vppd]}]
    set final [expr {[dict get $settle final_us] * 1e-6}]
    set lines {}
    set index 0
    foreach step [dict get $settle steps] {
        lassign $step name time
        if {$name eq "setup"} {
            continue
        }
        incr index
        set start [expr {$time * 1e-6}]
        lappend lines "let settle_$index = -1" "let exit_$index = 1" \
            [format "meas tran final_%d find vcap at=%.10g" $index [expr {$start + $final}]] \
            "let error_$index = abs(vcap - final_$index)" \
            [format "meas tran exit_%d when error_%d=%g cross=LAST from=%.10g to=%.10g" $index $index $band $start \
                [expr {$start + $final}]] \
            [format "let settle_%d = exit_%d - %.10g" $index $index $start] \
            [string map [list " > " [expr {$index == 1 ? " > " : " >> "}]] [result settle_$index]]
    }
    # the bench's own parts and stimulus, its control block replaced
    writer::bench_settle $path $spec $sizes
    set in [open $path]
    set text [read $in]
    close $in
    set record [dict get $settle record_us]
    set control [format {%s
%s
.control
set num_threads=1
%s
option reltol=1e-5
tran 0.1n %gu 0 0.5n
let vcap = v(capp) - v(capn)
%s
.endc} [header {CACE\{corner\}}] [writer::nodeset $spec] [active] $record [join $lines \n]]
    set lines [split $text \n]
    set index [lsearch -regexp $lines {^C \{code_shown.sym\} }]
    if {$index < 0} {
        error "cace: no control block in the settle bench"
    }
    # the control block may span lines: it ends at the line that closes its value
    set last $index
    while {![regexp {"\}$} [lindex $lines $last]]} {
        incr last
        if {$last >= [llength $lines]} {
            error "cace: the settle bench's control block does not end"
        }
    }
    regexp {^C \{code_shown.sym\} (\S+ \S+ \S+ \S+) } [lindex $lines $index] -> place
    set text [join [lreplace $lines $index $last \
        "C {code_shown.sym} $place {name=control only_toplevel=false value=\"$control\"}"] \n]
    set text [string map {{settle bench, written by} {settle template of the CACE datasheet, written by}} $text]
    writer::save $path $text
}

# offset under mismatch in the gain-of-2 circuit of the offset bench, one sample a run, the sample's number its seed
proc cace::template_offset {path spec sizes} {
    set control [format {%s
.option seed=CACE\{iterations\}
%s
.control
set num_threads=1
%s
let iq_ua = iq_a * 1e6
%s
let vos_v = vos_mv / 1e3
%s
.endc} [header {CACE\{corner\}}] [writer::nodeset $spec] [active] [writer::offset_measure $spec] [result vos_v]]
    writer::bench $path "adc_driver offset template of the CACE datasheet" [writer::gain_circuit $spec $sizes] $control
}

# the parameters of the datasheet: every sign-off corner a parameter of each bench, with the corner's process and
# passives and, for the rows held at combinations, every temperature and supply of them; the offset at tt alone
proc cace::parameters {corners combinations limits} {
    variable benches
    set parameters {}
    foreach corner $corners {
        set name [dict get $corner name]
        foreach bench {ac loop op fft settle offset} {
            set states [states $corner]
            set samples {}
            switch -- [dict get $benches $bench held] {
                combinations {
                    set temps [dict get $combinations temp]
                    set supplies [dict get $combinations vdd]
                }
                corners {
                    set temps [list [dict get $corner temp]]
                    set supplies [list [dict get $corner vdd]]
                }
                samples {
                    if {$name ne "tt"} {
                        continue
                    }
                    dict set states corner tt_mm
                    set temps [list [dict get $corner temp]]
                    set supplies [list [dict get $corner vdd]]
                    for {set sample 1} {$sample <= [dict get $limits offset_sigma samples]} {incr sample} {
                        lappend samples $sample
                    }
                }
            }
            lappend parameters [dict create name ${bench}_$name bench $bench corner $name states $states \
                temps $temps supplies $supplies samples $samples]
        }
    }
    return $parameters
}

# the datasheet in CACE's format 5.2
proc cace::datasheet {path parameters limits} {
    variable benches
    set lines [list "# written by engine/rimfire.tcl size adc_driver; CACE $cace::version reads it (make cace)" \
        "name: adc_driver" "description: 3.3 V fully differential ADC driver amplifier" "PDK: sky130A" \
        "cace_format: 5.2" "" "paths:" "  root: ." "  schematic: ../xschem" "  netlist: netlist" "  templates: templates" \
        "  runs: runs" "" "pins:"]
    foreach {pin type direction about} {
        vinp signal input {positive input} vinn signal input {negative input}
        voutp signal output {positive output} voutn signal output {negative output}
        vocm signal input {output common-mode reference} ibias signal input {bias current, 10 uA into the pin}
        pd signal input {power down, high asserted} vdd power inout {supply of the first stage and the loops}
        vddo power inout {supply of the output stage} vss ground inout ground
    } {
        lappend lines "  $pin:" "    description: $about" "    type: $type" "    direction: $direction"
    }
    lappend lines "" "default_conditions:"
    foreach {name about typical unit} {
        corner {process section of the kit} tt {} res {res_high_po parameter file} nom {}
        cap {cap_mim_m3_1 parameter file} nom {} rescap {passives file} res_typical__cap_typical {}
        temperature {temperature in C} 27 {} vdd {supply of vdd and vddo} 3.3 V iterations {mismatch sample} 1 {}
    } {
        lappend lines "  $name:" "    description: $about" "    typical: $typical"
        if {$unit ne ""} {
            lappend lines "    unit: $unit"
        }
    }
    lappend lines "" "parameters:"
    foreach parameter $parameters {
        dict with parameter {}
        lappend lines "  $name:" "    display: $bench at $corner" "    spec:"
        set variables {}
        dict for {figure about} [dict get $benches $bench figures] {
            set result [result_name $bench $figure]
            lappend variables $result
            lappend lines "      $result:" "        display: $figure" "        unit: [dict get $about unit]"
            set row [dict get $about row]
            if {$row ne "none"} {
                set bound [dict get $limits $row bound]
                lappend lines "        [expr {$bound eq "min" ? "minimum" : "maximum"}]:" \
                    "          value: [dict get $limits $row value]"
            }
            lappend lines "        typical:" "          value: any"
        }
        lappend lines "    tool:" "      ngspice:" "        template: $bench.sch" "        format: ascii" \
            "        suffix: .data" "        spiceinit_path: templates/spiceinit" \
            "        variables: \[[join $variables {, }]\]"
        if {[llength $samples]} {
            lappend lines "        collate: iterations"
        }
        lappend lines "    conditions:"
        dict for {condition value} $states {
            lappend lines "      $condition:" "        enumerate: \[$value\]"
        }
        lappend lines "      temperature:" "        enumerate: \[[join $temps {, }]\]" \
            "      vdd:" "        enumerate: \[[join $supplies {, }]\]"
        if {[llength $samples]} {
            lappend lines "      iterations:" "        enumerate: \[[join $samples {, }]\]"
        }
    }
    writer::save $path [join $lines \n]\n
}

# the name of a figure in the result file, in its base unit
proc cace::result_name {bench figure} {
    if {$figure eq "iq_ua"} {
        return iq_a
    }
    return [dict get {
        ac,gain_db gain_db ac,ugf_mhz ugf_hz loop,ugf_mhz ugf_hz loop,pm_deg pm_deg op,idd_ma idd_a
        fft,sfdr_db sfdr_db settle,settle_ns settle_s offset,vos_mv vos_v
    } $bench,$figure]
}

# the datasheet, its templates and ngspice's start-up file under folder
proc cace::write {folder spec sizes corners combinations limits} {
    datasheet [file join $folder adc_driver.yaml] [parameters $corners $combinations $limits] $limits
    set templates [file join $folder templates]
    foreach bench {ac loop op fft settle offset} {
        template_$bench [file join $templates $bench.sch] $spec $sizes
    }
    writer::save [file join $templates spiceinit] \
        "* written by engine/rimfire.tcl size adc_driver\nset ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"
}

# the parameters of some corners
proc cace::chosen {parameters names} {
    set known [lsort -unique [lmap parameter $parameters {dict get $parameter corner}]]
    foreach name $names {
        if {$name ni $known} {
            error "cace: $name is no corner of the datasheet ([join $known {, }])"
        }
    }
    return [lmap parameter $parameters {expr {[dict get $parameter corner] in $names ? $parameter : [continue]}}]
}

# the runs of a parameter in CACE's order, each a dict of its conditions; the first condition of the template varies
# fastest, and with samples each set of conditions holds its samples in run_SET/run_K
proc cace::runs {parameter} {
    set runs {}
    foreach vdd [dict get $parameter supplies] {
        foreach temp [dict get $parameter temps] {
            set samples [dict get $parameter samples]
            lappend runs [dict create temp $temp vdd $vdd samples $samples]
        }
    }
    return $runs
}

# a conditions.yaml of CACE as a dict of its plain key: value lines
proc cace::conditions {path} {
    if {![file readable $path]} {
        error "cace: no conditions file at $path"
    }
    set in [open $path]
    set text [read $in]
    close $in
    set result [dict create]
    foreach line [split $text \n] {
        if {[regexp {^(\w+): '?([^']*)'?$} $line -> key value]} {
            dict set result $key $value
        }
    }
    return $result
}

# the values of a result file, one list a line
proc cace::data {path count} {
    if {![file readable $path]} {
        error "cace: no result file at $path"
    }
    set in [open $path]
    set text [string trim [read $in]]
    close $in
    set lines {}
    foreach line [split $text \n] {
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != $count} {
            error "cace: [llength $fields] values in a line of $path, $count expected"
        }
        foreach field $fields {
            if {![regexp {^[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?$} $field]} {
                error "cace: garbled value '$field' in $path"
            }
        }
        lappend lines $fields
    }
    if {![llength $lines]} {
        error "cace: no values in $path"
    }
    return $lines
}

# rows {parameter figure corner temp vdd sample value path} of one run folder of a parameter, each value turned from
# the base unit of the result file into the figure's unit; a failed measure leaves its template's value, which fails
# its limit. With the engine's predictions, a run whose active point is dead gives no rows but an error.
proc cace::rows_of {parameter folder path {predicted ""}} {
    variable benches
    set bench [dict get $parameter bench]
    set figures [dict get $benches $bench figures]
    set conditions [conditions [file join $folder conditions.yaml]]
    set lines [data [file join $folder ${bench}_[dict get $conditions N].data] [dict size $figures]]
    set sample [expr {[dict exists $conditions iterations] && [llength [dict get $parameter samples]] ? [dict get $conditions iterations] : ""}]
    set corner [dict get $parameter corner]
    set temp [dict get $conditions temperature]
    set vdd [dict get $conditions vdd]
    set rows {}
    foreach line $lines {
        set values [dict create]
        foreach {figure about} $figures value $line {
            dict set values $figure [expr {$value / [dict get $about scale]}]
        }
        if {$predicted ne ""} {
            set point "$corner, $temp C, $vdd V[expr {$sample eq "" ? "" : ", sample $sample"}] ([dict get $parameter name])"
            live::judge [dict get $values iq_ua] [live::expected $predicted $corner $temp $vdd] $point
        }
        dict for {figure value} $values {
            lappend rows [list [dict get $parameter name] $figure $corner $temp $vdd $sample $value $path]
        }
    }
    return $rows
}

# every row of the parameters from a run folder of either path; a parameter or run without results, or dead at its
# active point, is named in missing
proc cace::read_runs {folder parameters path {predicted ""}} {
    set rows {}
    set missing {}
    foreach parameter $parameters {
        set name [dict get $parameter name]
        set runs [glob -nocomplain -type d -directory [file join $folder parameters $name] run_*]
        set expected [llength [runs $parameter]]
        if {[llength [dict get $parameter samples]]} {
            set expected [expr {$expected * [llength [dict get $parameter samples]]}]
            set runs [concat {*}[lmap run $runs {glob -nocomplain -type d -directory $run run_*}]]
        }
        if {[llength $runs] != $expected} {
            lappend missing "$name: [llength $runs] runs, $expected expected"
            continue
        }
        foreach run $runs {
            # the plain path leaves the shell's status of xschem and ngspice beside each run
            set status [file join $run status]
            if {[file exists $status] && [string trim [read_file $status]] ne "0"} {
                lappend missing "$name: [file tail $run] ended with status [string trim [read_file $status]]"
                continue
            }
            if {[catch {rows_of $parameter $run $path $predicted} found]} {
                lappend missing "$name: $found"
            } else {
                lappend rows {*}$found
            }
        }
    }
    return [list $rows $missing]
}

# the template of a run with its conditions in place, as CACE writes it before xschem netlists it
proc cace::substitute {text values} {
    set map {}
    dict for {name value} $values {
        lappend map "CACE\\{$name\\}" $value
    }
    set text [string map $map $text]
    if {[regexp {CACE\\\{(\w+)\\\}} $text -> name]} {
        error "cace: the condition $name of a template has no value"
    }
    return $text
}

# shell lines of one plain run of a template: xschem netlists it in its own folder beside a primitive copy of the
# amplifier's symbol, whose subcircuit the template includes, and ngspice runs it
proc cace::plain_job {run bench xschemrc} {
    return [format {cd %1$s && mkdir -p .xschem && HOME=%1$s xschem -n -s -q -x --rcfile %2$s --tcl 'set undo_type memory; append XSCHEM_LIBRARY_PATH :%1$s' -o %1$s -N %3$s.spice %1$s/%3$s.sch > xschem.log 2>&1 && ngspice -b %3$s.spice > ngspice.log 2>&1; echo $? > status} \
        [list $run] [list $xschemrc] $bench]
}

# the plain ngspice path of the templates: the runs of every parameter in folder, run_SET (run_SET/run_K with
# samples), each with its conditions.yaml as CACE writes it; returns the shell jobs
proc cace::plain {folder templates parameters dut symbol} {
    global env
    set xschemrc [file join $env(PDK_ROOT) $env(PDK) libs.tech xschem xschemrc]
    set in [open $symbol]
    set primitive [string map {type=subcircuit type=primitive} [read $in]]
    close $in
    set jobs {}
    foreach parameter $parameters {
        set bench [dict get $parameter bench]
        set in [open [file join $templates $bench.sch]]
        set template [read $in]
        close $in
        set set 0
        foreach run [runs $parameter] {
            set samples [dict get $run samples]
            foreach sample [expr {[llength $samples] ? $samples : {{}}}] {
                set path [file join $folder parameters [dict get $parameter name] run_$set]
                if {$sample ne ""} {
                    set path [file join $path run_[expr {$sample - 1}]]
                }
                file mkdir $path
                set values [dict merge [dict get $parameter states] [dict create temperature [dict get $run temp] \
                    vdd [dict get $run vdd] PDK_ROOT $env(PDK_ROOT) PDK $env(PDK) DUT_path $dut simpath $path \
                    filename $bench N $set]]
                if {$sample ne ""} {
                    dict set values iterations $sample
                }
                writer::save [file join $path $bench.sch] [substitute $template $values]
                writer::save [file join $path adc_driver.sym] $primitive
                writer::save [file join $path .spiceinit] "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1\n"
                set yaml {}
                dict for {key value} $values {
                    lappend yaml "$key: $value"
                }
                writer::save [file join $path conditions.yaml] [join [lsort $yaml] \n]\n
                lappend jobs [plain_job $path $bench $xschemrc]
            }
            incr set
        }
    }
    return $jobs
}

# the common-mode and quiescent-current loops by the loop bench's own deck, at every temperature and supply of a
# corner; returns the shell jobs
proc cace::loop_jobs {folder corners combinations dut root} {
    set jobs {}
    foreach corner $corners {
        foreach vdd [dict get $combinations vdd] {
            foreach temp [dict get $combinations temp] {
                set path [file join $folder loops [dict get $corner name]_temp_${temp}_vdd_$vdd]
                file mkdir $path
                set lines [spice::section [dict get $corner process] [dict get $corner res] [dict get $corner cap]]
                lappend lines ".temp $temp" ".param vdd=$vdd"
                writer::save [file join $path header.spice] [join $lines \n]\n
                lappend jobs [format {cd %1$s && SIGNOFF_NETLIST=%2$s SIGNOFF_HEADER=%3$s SIGNOFF_DIR=%4$s SIGNOFF_CORNER=%5$s SIGNOFF_TEMP=%6$s SIGNOFF_VDD=%7$s tclsh benches/loop.tcl > %4$s/figures.txt 2> %4$s/errors.txt; echo $? > %4$s/status} \
                    [list $root] [list $dut] [list [file join $path header.spice]] [list $path] [dict get $corner name] $temp $vdd]
            }
        }
    }
    return $jobs
}

# rows of the loop bench's runs under folder, the common-mode and quiescent-current margins
proc cace::read_loops {folder corners combinations} {
    set rows {}
    set missing {}
    foreach corner $corners {
        foreach vdd [dict get $combinations vdd] {
            foreach temp [dict get $combinations temp] {
                set name [dict get $corner name]_temp_${temp}_vdd_$vdd
                set path [file join $folder loops $name]
                set status [expr {[file readable [file join $path status]] ? [string trim [read_file [file join $path status]]] : ""}]
                if {$status ne "0"} {
                    lappend missing "loop bench at $name: exit status '$status'"
                    continue
                }
                set text [read_file [file join $path figures.txt]]
                foreach figure {cm_pm_deg iq_pm_deg} {
                    if {![regexp -line "^$figure = (\\S+)\$" $text -> value]} {
                        lappend missing "loop bench at $name: no $figure"
                        continue
                    }
                    lappend rows [list loops_[dict get $corner name] $figure [dict get $corner name] $temp $vdd "" $value ngspice]
                }
            }
        }
    }
    return [list $rows $missing]
}

proc cace::read_file {path} {
    set in [open $path]
    set text [read $in]
    close $in
    return $text
}

# runs shell jobs side by side, at most jobs at once
proc cace::spread {jobs count folder} {
    if {![llength $jobs]} {
        return
    }
    set list [file join $folder jobs.txt]
    writer::save $list [join [lmap job $jobs {string map {\n { }} $job}] \n]\n
    exec xargs -P $count -d \n -I JOB sh -c JOB < $list
}

# the rows of the report: the bench that measures each and its figure; offset_sigma is the sigma of the samples
namespace eval cace {
    variable report_rows {
        dc_gain {bench ac figure gain_db label {DC gain}}
        open_loop_ugf {bench ac figure ugf_mhz label {unity-gain frequency, open loop (ac)} unit MHz sense min}
        unity_gain_freq {bench loop figure ugf_mhz label {unity-gain frequency, main loop}}
        phase_margin {bench loop figure pm_deg label {phase margin, main loop}}
        cm_phase_margin {bench loops figure cm_pm_deg label {phase margin, common-mode loop}}
        iq_phase_margin {bench loops figure iq_pm_deg label {phase margin, quiescent-current loop}}
        supply_current {bench op figure idd_ma label {supply current}}
        sfdr {bench fft figure sfdr_db label SFDR}
        settling {bench settle figure settle_ns label {settling to 0.1 %}}
        offset_sigma {bench offset figure vos_mv label {offset sigma} statistic sigma}
    }

    # sign-off's point of the cross-check, and its bounds
    variable check_point {tt temp=27 vdd=3.0}
    variable check_decibels 0.5
    variable check_ratio 0.05
}

# the worst of each report row over rows, as a dict of row to {value where path count verdict}; a row with no value
# is not run, and a value past its limit, or a maximum met only by a negative value, fails
proc cace::summary {rows limits} {
    variable report_rows
    set result [dict create]
    dict for {name about} $report_rows {
        set figure [dict get $about figure]
        set bench [dict get $about bench]
        set found [lmap row $rows {
            expr {[lindex $row 1] eq $figure && [string match ${bench}_* [lindex $row 0]] ? $row : [continue]}
        }]
        if {[dict exists $limits $name]} {
            set sense [dict get $limits $name bound]
            set limit [dict get $limits $name value]
            set unit [dict get $limits $name unit]
        } else {
            set sense [dict get $about sense]
            set limit ""
            set unit [dict get $about unit]
        }
        if {![llength $found]} {
            dict set result $name [dict create value "" where "" path "" count 0 verdict "not run" sense $sense \
                limit $limit unit $unit]
            continue
        }
        if {[dict exists $about statistic]} {
            set values [lmap row $found {lindex $row 6}]
            set count [llength $values]
            if {$count < 2} {
                dict set result $name [dict create value "" where "" path "" count $count verdict "not run" \
                    sense $sense limit $limit unit $unit]
                continue
            }
            set mean [expr {[tcl::mathop::+ {*}$values] / double($count)}]
            set squares 0.0
            foreach value $values {
                set squares [expr {$squares + ($value - $mean) ** 2}]
            }
            set worst [expr {sqrt($squares / ($count - 1))}]
            lassign [lindex $found 0] - - corner temp vdd
            set where "$corner temp=$temp vdd=$vdd, sigma of $count samples"
            set path [lindex $found 0 7]
        } else {
            set values [dict create]
            set index 0
            foreach row $found {
                dict set values [incr index] [lindex $row 6]
            }
            set best [lindex $found [expr {[compare::worst [dict keys $values] $values $sense] - 1}]]
            lassign $best - - corner temp vdd - worst path
            set where "$corner temp=$temp vdd=$vdd"
            set count [llength $found]
        }
        if {$limit eq ""} {
            set verdict reported
        } elseif {$sense eq "max" && $worst < 0} {
            set verdict fails
        } elseif {$sense eq "min" ? $worst >= $limit : $worst <= $limit} {
            set verdict meets
        } else {
            set verdict fails
        }
        dict set result $name [dict create value $worst where $where path $path count $count verdict $verdict \
            sense $sense limit $limit unit $unit]
    }
    return $result
}

# the cross-check of the report against sign-off at one point: the dc gain within 0.5 dB and the main loop's
# unity-gain frequency within 5 %; returns {gain_agrees ugf_agrees}
proc cace::against_signoff {gain signoff_gain ugf signoff_ugf} {
    variable check_decibels
    variable check_ratio
    foreach value [list $gain $signoff_gain $ugf $signoff_ugf] {
        if {![regexp {^[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?$} $value]} {
            error "cace: '$value' is not a number"
        }
    }
    if {$signoff_ugf <= 0 || $ugf <= 0} {
        error "cace: a unity-gain frequency of $ugf or $signoff_ugf MHz"
    }
    return [list [expr {abs($gain - $signoff_gain) <= $check_decibels}] \
        [expr {abs($ugf / $signoff_ugf - 1) <= $check_ratio}]]
}

# the one value of a figure of rows at a point
proc cace::at_point {rows bench figure corner temp vdd} {
    set found [lmap row $rows {
        lassign $row parameter name place t v - value
        expr {[string match ${bench}_* $parameter] && $name eq $figure && $place eq $corner && $t == $temp && $v == $vdd ? $value : [continue]}
    }]
    if {[llength $found] != 1} {
        error "cace: [llength $found] values of $bench $figure at $corner, $temp C, $vdd V, one expected"
    }
    return [lindex $found 0]
}

# the report: the table, the paths that ran, the netlist and the cross-check with sign-off
proc cace::report {summary corners paths netlist check} {
    variable report_rows
    set lines [list "# Characterisation of adc_driver" "" \
        "Written by make cace (engine/rimfire.tcl cace adc_driver) from the runs it made; make update-views copies it here." \
        "" "Corners: [join $corners {, }]. Netlist: $netlist." "" \
        "| parameter | limit | worst | point | runs | path | verdict |" "|---|---|---|---|---|---|---|"]
    dict for {name entry} $summary {
        dict with entry {}
        set bound [expr {$limit eq "" ? "none" : "[expr {$sense eq "min" ? ">=" : "<="}] $limit $unit"}]
        set shown [expr {$value eq "" ? "-" : "[format %.4g $value] $unit"}]
        lappend lines "| [dict get $report_rows $name label] | $bound | $shown | [expr {$where eq "" ? "-" : $where}] | $count | [expr {$path eq "" ? "-" : $path}] | $verdict |"
    }
    lappend lines "" {*}$paths "" {*}$check
    return [join $lines \n]\n
}

# CACE on the datasheet's parameters, its output in runs/cace.log; returns its exit status, or why it did not end
proc cace::run_cace {executable yaml runs jobs names} {
    set home [file join $runs home]
    file mkdir $home
    if {[catch {exec env HOME=$home COLUMNS=160 $executable $yaml -s schematic --run-path [file join $runs cace] \
            --no-progress-bar -j $jobs -p {*}$names > [file join $runs cace.log] 2>@1} message options]} {
        set code [dict get $options -errorcode]
        return [expr {[lindex $code 0] eq "CHILDSTATUS" ? [lindex $code 2] : "'$message'"}]
    }
    return 0
}

# make cace: the datasheet's parameters at some corners by CACE where it runs, else by the plain ngspice path, the
# common-mode and quiescent-current loops by the loop bench's deck, then the report and the cross-check
proc cace::main {root names executable jobs values pending} {
    global env
    variable version
    variable check_point
    foreach name {PDK_ROOT PDK} {
        if {![info exists env($name)]} {
            error "cace: $name is not set"
        }
    }
    set folder [file join $root build cace]
    if {![file readable $values]} {
        error "cace: no whole sign-off run at $values to cross-check against; run make signoff first"
    }
    set predicted [compare::prediction [file join $root build design adc_driver.predicted.tcl]]
    set limits_file [file join $root signoff adc_driver.limits.toml]
    set limits [limits::read $limits_file]
    set all [limits::corners $limits_file]
    set combinations [limits::combinations $limits]
    set parameters [chosen [parameters $all $combinations $limits] $names]
    set corners [lmap corner $all {expr {[dict get $corner name] in $names ? $corner : [continue]}}]
    set runs [file join $folder runs]
    file delete -force $runs
    file mkdir $runs

    # which path runs the templates
    set reason ""
    if {$executable eq ""} {
        set reason "no CACE was given"
    } elseif {![file executable $executable]} {
        set install [file join $folder install.txt]
        set reason [expr {[file readable $install] ? [string trim [read_file $install]] : "no CACE at $executable"}]
    } elseif {[catch {exec env HOME=$runs $executable --version 2>@1} said]} {
        set reason "CACE does not start: [lindex [split $said \n] end]"
    }
    set names_run [lmap parameter $parameters {dict get $parameter name}]
    if {$reason eq ""} {
        set status [run_cace $executable [file join $folder adc_driver.yaml] $runs $jobs $names_run]
        set found [glob -nocomplain -type d -directory [file join $runs cace] RUN_*]
        if {[llength $found] != 1} {
            error "cace: CACE left [llength $found] run folders under [file join $runs cace], see [file join $runs cace.log]"
        }
        lassign [read_runs [lindex $found 0] $parameters cace $predicted] rows missing
        if {$status ne "0"} {
            lappend missing "CACE exited with status $status, see [file join $runs cace.log]"
        }
        set netlist "schematic ([file join build cace netlist schematic adc_driver.spice], netlisted by CACE from the engine's xschem schematic)"
        set paths [list "CACE $version ran every bench of the datasheet (path cace, its run [file tail [lindex $found 0]]), with exit status $status; the plain ngspice path ran the common-mode and quiescent-current loops, which no bench of the datasheet can break inside the cell (path ngspice, the loop bench's own deck)."]
    } else {
        set plain [file join $runs plain]
        set jobs_list [plain $plain [file join $folder templates] $parameters [file join $root build netlist adc_driver.spice] \
            [file join $root build xschem adc_driver.sym]]
        spread $jobs_list $jobs $runs
        lassign [read_runs $plain $parameters ngspice $predicted] rows missing
        set netlist "schematic ([file join build netlist adc_driver.spice], the xschem netlist of make schematics)"
        set paths [list "CACE did not run: $reason. Every bench of the datasheet took the plain ngspice path (path ngspice): each template with its conditions in place, netlisted by xschem and run by ngspice, as CACE would."]
    }

    # the loops inside the cell
    spread [loop_jobs $runs $corners $combinations [file join $root build netlist adc_driver.spice] $root] $jobs $runs
    lassign [read_loops $runs $corners $combinations] loop_rows loop_missing
    lappend rows {*}$loop_rows
    lappend missing {*}$loop_missing

    set summary [summary $rows $limits]

    # cross-check with sign-off at tt, 27 C, 3.0 V
    set check {}
    set disagree {}
    set listed [expr {[file readable $pending] ? [regexp -all -inline -line {^rimfire:cace:\S+} [read_file $pending]] : {}}]
    lassign [compare::place $check_point $all] corner temp vdd
    if {$corner ni $names} {
        lappend check "The cross-check with sign-off at $corner, $temp C, $vdd V did not run: $corner is not among the corners run."
        lappend disagree "cross-check not run"
    } else {
        set signoff [compare::values $values]
        set gain [at_point $rows ac gain_db $corner $temp $vdd]
        set ugf [at_point $rows loop ugf_mhz $corner $temp $vdd]
        set signoff_gain [single $signoff dc_gain $check_point]
        set signoff_ugf [single $signoff unity_gain_freq $check_point]
        lassign [against_signoff $gain $signoff_gain $ugf $signoff_ugf] gain_agrees ugf_agrees
        foreach {key agrees text} [list dc_gain $gain_agrees [format "dc gain %.4g dB against sign-off's %.4g dB (within 0.5 dB)" $gain $signoff_gain] \
                unity_gain_freq $ugf_agrees [format "unity-gain frequency %.4g MHz against sign-off's %.4g MHz (within 5 %%)" $ugf $signoff_ugf]] {
            set verdict [expr {$agrees ? "agree" : ("rimfire:cace:$key" in $listed ? "disagree, listed" : "disagree")}]
            lappend check "At $corner, $temp C, $vdd V: $text, $verdict."
            if {$verdict eq "disagree"} {
                lappend disagree $key
            }
        }
    }
    writer::save [file join $folder report.md] [report $summary $names $paths $netlist $check]

    # verdict
    set failed [dict keys [dict filter $summary script {name entry} {expr {[dict get $entry verdict] in {fails {not run}}}}]]
    foreach line $missing {
        puts "cace: $line"
    }
    puts [read_file [file join $folder report.md]]
    if {[llength $failed] || [llength $missing] || [llength $disagree]} {
        puts "cace: failed or not run: [join [concat $failed $disagree] {, }][expr {[llength $missing] ? " ([llength $missing] runs without results)" : ""}]"
        return 1
    }
    return 0
}

# the one value of a row of sign-off's values file at a place
proc cace::single {rows figure where} {
    set found [lmap row $rows {expr {[lindex $row 0] eq $figure && [lindex $row 1] eq $where ? [lindex $row 2] : [continue]}}]
    if {[llength $found] != 1} {
        error "cace: [llength $found] values of $figure at $where in sign-off's values, one expected"
    }
    return [lindex $found 0]
}
