namespace eval writer {
    variable ports {vinp vinn voutp voutn vocm ibias pd vdd vddo vss}
}

# final values, after every derived quantity; a size fault patches this procedure alone
proc writer::final {sizes} {
    set cc [dict get $sizes passives cc]
    set output_n [dict get $sizes output_n]
    dict set sizes passives cc $cc
    dict set sizes output_n $output_n
    return $sizes
}

proc writer::save {path text} {
    file mkdir [file dirname $path]
    set out [open $path w]
    puts -nonewline $out $text
    close $out
}

proc writer::sizes {path block sizes} {
    set text "written_by {engine/rimfire.tcl size $block}\n"
    append text "$block [list $sizes]\n"
    append text "groups [list [layout_groups $sizes]]\n"
    append text "passive_groups [list [passive_groups $sizes]]\n"
    save $path $text
}

proc writer::predicted {path block design} {
    set text "written_by {engine/rimfire.tcl size $block}\n"
    append text "points [list [dict get $design points]]\n"
    append text "figures [list [dict get $design figures]]\n"
    append text "worst [list [dict get $design worst]]\n"
    append text "targets [list [dict get $design targets]]\n"
    append text "mismatch [list [dict get $design mismatch]]\n"
    save $path $text
}

# one kit device line in the symbols' simulation format, mult beside m
proc writer::mos {name d g s b entry} {
    lassign [finger $entry] w fingers geometry
    return [format "X%s %s %s %s %s sky130_fd_pr__%s L=%g W=%g nf=1 ad=%g as=%g pd=%g ps=%g nrd=%g nrs=%g sa=0 sb=0 sd=0 mult=%d m=%d" \
        $name $d $g $s $b [dict get $entry device] [dict get $entry l] $w {*}$geometry $fingers $fingers]
}

# finger width, finger count and the diffusion geometry of the kit symbol (ad as pd ps nrd nrs) of one finger
proc writer::finger {entry} {
    set fingers [dict get $entry fingers]
    set w [expr {double([dict get $entry w]) / $fingers}]
    return [list $w $fingers [list [expr {$w * 0.29}] [expr {$w * 0.29}] [expr {2 * ($w + 0.29)}] \
        [expr {2 * ($w + 0.29)}] [expr {0.29 / $w}] [expr {0.29 / $w}]]]
}

proc writer::resistor {name a b entry} {
    return [format "X%s %s %s vss sky130_fd_pr__res_high_po W=%g L=%g mult=1 m=1" $name $a $b \
        [dict get $entry w] [dict get $entry l]]
}

proc writer::units {entry} {
    return [expr {[dict exists $entry units] ? [dict get $entry units] : 1}]
}

proc writer::capacitor {name a b entry} {
    set units [units $entry]
    return [format "X%s %s %s sky130_fd_pr__cap_mim_m3_1 W=%g L=%g MF=%d m=%d" $name $a $b \
        [dict get $entry w] [dict get $entry l] $units $units]
}

proc writer::devices {} {
    return {
        mb0 ibias ibias vss vss bias_diode
        mb1 bias_p ibias vss vss bias_mirror
        mb2 bias_p bias_p vdd vdd bias_p
        mb5 bias_cmc ibias vss vss cm_cascode_bias
        mb6 bias_cmc bias_cmc vdd vdd cm_cascode_diode
        mb7 bias_nc bias_p vdd vdd cascode_source
        mb8 bias_nc bias_nc cascode_foot vss cascode_diode
        mb9 cascode_foot cascode_foot vss vss cascode_foot
        mt tail bias_p vdd vdd tail
        m1 first_p vinp tail vdd pair
        m2 first_n vinn tail vdd pair
        msk1 first_p sink_gate vss vss sink
        msk2 first_n sink_gate vss vss sink
        mn1 voutp first_p vss vss output_n
        mn2 voutn first_n vss vss output_n
        ms1 cascode_n first_p vss vss sense
        ms2 cascode_p first_n vss vss sense
        mc1 mirror_n bias_nc cascode_n vss mirror_cascode
        mc2 mirror_p bias_nc cascode_p vss mirror_cascode
        md1 mirror_p mirror_p vdd vddo mirror_diode
        md2 mirror_n mirror_n vdd vddo mirror_diode
        mp1 voutp mirror_p vddo vddo output_p
        mp2 voutn mirror_n vddo vddo output_p
        mq1 iq_sense first_p vss vss iq_sense
        mq2 iq_sense first_n vss vss iq_sense
        mqd iq_sense iq_sense vdd vdd iq_diode
        mqm iq_ctrl iq_sense vdd vdd iq_mirror
        mqx iq_ctrl iq_ctrl vss vss iq_ref
        mct cm_mid bias_p vdd vdd cm_tail
        mcc cm_tail bias_cmc cm_mid vdd cm_cascode
        mcw cm_fold cm_sense cm_tail vdd cm_wide
        mcn vss vocm cm_tail vdd cm_narrow
        mf0 cm_fold cm_fold vss vss fold_diode
        mf1 cascode_p cm_fold vss vss fold
        mf2 cascode_n cm_fold vss vss fold
        mxi pdb pd vdd vdd switch_p
        mxj pdb pd vss vss switch_n
        mx0 ibias pd vss vss switch_n
        mx1 bias_p pdb vdd vdd switch_p
        mx9 bias_cmc pdb vdd vdd switch_p
        mx10 bias_nc pd vss vss switch_n
        mx2 first_p pd vss vss switch_n
        mx3 first_n pd vss vss switch_n
        mx4 mirror_p pdb vdd vdd switch_p
        mx5 mirror_n pdb vdd vdd switch_p
        mx6 cm_fold pd vss vss switch_n
        mx7 sink_gate pd vss vss switch_n
    }
}

proc writer::passive_list {passives} {
    set list {}
    foreach {name kind a b key} {
        cc1 cap voutp czp cc
        cc2 cap voutn czn cc
        rz1 res czp first_p rz
        rz2 res czn first_n rz
        rq res iq_ctrl sink_gate rq
        cq cap sink_gate vss cq
        rs1 res voutp cm_sense rs
        rs2 res voutn cm_sense rs
        ccm cap cm_tail vdd ccm
    } {
        lappend list $name $kind $a $b [dict get $passives $key]
    }
    return $list
}

proc writer::netlist {path sizes} {
    variable ports
    set lines [list "* adc_driver, written by engine/rimfire.tcl size adc_driver" ".subckt adc_driver [join $ports]"]
    foreach {name d g s b role} [devices] {
        lappend lines [mos $name $d $g $s $b [dict get $sizes $role]]
    }
    foreach {name kind a b entry} [passive_list [dict get $sizes passives]] {
        if {$kind eq "res"} {
            lappend lines [resistor $name $a $b $entry]
        } else {
            lappend lines [capacitor $name $a $b $entry]
        }
    }
    lappend lines ".ends adc_driver"
    save $path [join $lines \n]\n
}

# predicted figures, one row a corner, with the worst corner of each below
proc writer::table {spec design} {
    set columns {
        dc_gain {dB %.1f} unity_gain_freq {MHz %.1f} phase_margin {deg %.1f} cm_phase_margin {deg %.1f}
        iq_phase_margin {deg %.1f} supply_current {mA %.3f} slew_rate {V/us %.1f} settling {ns %.1f}
        sfdr {dB %.1f} offset_sigma {mV %.2f} cm_error {mV %.1f} quiescent_current {uA %.1f}
    }
    set header [format %-14s corner]
    set units [format %-14s ""]
    dict for {name format} $columns {
        append header [format " %10s" [string range $name 0 9]]
        append units [format " %10s" [lindex $format 0]]
    }
    set lines [list "predicted figures of adc_driver" $header $units]
    dict for {corner figures} [dict get $design figures] {
        set line [format %-14s $corner]
        dict for {name format} $columns {
            append line [format " %10s" [format [lindex $format 1] [dict get $figures $name]]]
        }
        lappend lines $line
    }
    lappend lines "" [format "%-18s %12s %8s %10s %s" figure worst unit limit corner]
    dict for {name entry} [dict get $design worst] {
        set unit [expr {[dict exists $columns $name] ? [lindex [dict get $columns $name] 0] : ""}]
        if {[dict exists $spec limits $name unit]} {
            set unit [dict get $spec limits $name unit]
        }
        set limit ""
        if {[dict exists $entry limit]} {
            set bound [expr {[dict exists $spec limits $name min] ? ">=" : "<="}]
            set limit "$bound [dict get $entry limit]"
            if {![dict get $entry meets]} {
                append limit " missed"
            }
        }
        lappend lines [format "%-18s %12.4g %8s %10s %s" $name [dict get $entry value] $unit $limit [dict get $entry corner]]
    }
    return [join $lines \n]
}

# xschem views: every device pin meets a net label, so the drawing is a placement grid, not a wiring diagram
namespace eval writer {
    variable pins {
        nfet {D {20 -30} G {-20 0} S {20 30} B {20 0}}
        pfet {D {20 30} G {-20 0} S {20 -30} B {20 0}}
        res {P {0 -30} M {0 30} B {-20 0}}
        cap {c0 {0 -30} c1 {0 30}}
    }
    variable header "v {xschem version=3.4.5 file_version=1.2}\nG {}\nK {}\nV {}\nS {}\nE {}\n"
}

proc writer::label {x y net} {
    variable labels
    incr labels
    return [format "C {lab_pin.sym} %g %g 0 0 {name=l%d sig_type=std_logic lab=%s}" $x $y $labels $net]
}

proc writer::place {kind name x y nets attributes symbol} {
    variable pins
    set lines [list [format "C {%s} %g %g 0 0 {name=%s\n%s\n}" $symbol $x $y $name $attributes]]
    foreach {pin offset} [dict get $pins $kind] net $nets {
        lassign $offset dx dy
        lappend lines [label [expr {$x + $dx}] [expr {$y + $dy}] $net]
    }
    return $lines
}

proc writer::mos_instance {name d g s b entry x y} {
    set device [dict get $entry device]
    lassign [finger $entry] w fingers geometry
    set attributes [format "W=%g\nL=%g\nnf=1\nmult=%d\nad=%g\nas=%g\npd=%g\nps=%g\nnrd=%g\nnrs=%g\nsa=0 sb=0 sd=0\nmodel=%s\nspiceprefix=X" \
        $w [dict get $entry l] $fingers {*}$geometry $device]
    set kind [string range $device 0 3]
    # drain, gate, source and bulk follow the symbol's pin order D G S B
    return [place $kind $name $x $y [list $d $g $s $b] $attributes sky130_fd_pr/$device.sym]
}

proc writer::schematic {path sizes} {
    variable header
    variable ports
    variable labels 0
    set lines [list [string trimright $header \n]]
    lappend lines "T {adc_driver, written by engine/rimfire.tcl size adc_driver} 0 -200 0 0 0.4 0.4 {}"
    set column 0
    set row 0
    foreach {name d g s b role} [devices] {
        lappend lines {*}[mos_instance $name $d $g $s $b [dict get $sizes $role] [expr {$column * 200}] [expr {$row * 150}]]
        if {[incr column] == 10} {
            set column 0
            incr row
        }
    }
    incr row
    set column 0
    set passives [dict get $sizes passives]
    foreach {name kind a b entry} [passive_list $passives] {
        set x [expr {$column * 200}]
        set y [expr {$row * 150}]
        if {$kind eq "res"} {
            set attributes [format "W=%g\nL=%g\nmodel=res_high_po\nspiceprefix=X\nmult=1" [dict get $entry w] [dict get $entry l]]
            lappend lines {*}[place res $name $x $y [list $a $b vss] $attributes sky130_fd_pr/res_high_po.sym]
        } else {
            set attributes [format "model=cap_mim_m3_1 W=%g L=%g MF=%d spiceprefix=X" [dict get $entry w] [dict get $entry l] \
                [units $entry]]
            lappend lines {*}[place cap $name $x $y [list $a $b] $attributes sky130_fd_pr/cap_mim_m3_1.sym]
        }
        incr column
    }
    incr row
    set index 0
    foreach port $ports {
        lappend lines [format "C {iopin.sym} %g %g 0 0 {name=p%d lab=%s}" [expr {$index * 100}] [expr {($row + 1) * 150}] $index $port]
        incr index
    }
    save $path [join $lines \n]\n
}

# a port's pin on the symbol: inputs down the left side, outputs and supplies down the right
proc writer::pin {port} {
    set left {vinp vinn vocm ibias pd}
    set right {voutp voutn vdd vddo vss}
    set side [expr {$port in $left ? -1 : 1}]
    return [list [expr {$side * 100}] [expr {20 * [lsearch -exact [expr {$side < 0 ? $left : $right}] $port]}] $side]
}

proc writer::symbol {path} {
    variable ports
    set height 120
    set lines [list "v {xschem version=3.4.5 file_version=1.2}" \
        "G {}" \
        "K {type=subcircuit\nformat=\"@name @pinlist @symname\"\ntemplate=\"name=x1\"\n}" \
        "V {}" "S {}" "E {}" \
        [format "P 4 5 -80 -20 80 -20 80 %d -80 %d -80 -20 {}" $height $height] \
        "T {@symname} -40 -40 0 0 0.3 0.3 {}" [format "T {@name} -40 %d 0 0 0.2 0.2 {}" [expr {$height + 5}]]]
    foreach port $ports {
        lassign [pin $port] x y side
        lappend lines [format "L 7 %d %d %d %d {}" $x $y [expr {$side * 80}] $y]
        lappend lines [format "B 5 %g %g %g %g {name=%s dir=inout}" [expr {$x - 2.5}] [expr {$y - 2.5}] [expr {$x + 2.5}] [expr {$y + 2.5}] $port]
        lappend lines [format "T {%s} %d %d 0 %d 0.2 0.2 {}" $port [expr {$side * 75}] [expr {$y - 6}] [expr {$side < 0 ? 0 : 1}]]
    }
    save $path [join $lines \n]\n
}

# a bench: the amplifier symbol with its pins on labels, kit and ideal parts, and the control block
proc writer::bench {path title parts control} {
    variable header
    variable ports
    variable labels 0
    set lines [list [string trimright $header \n] "T {$title, written by engine/rimfire.tcl size adc_driver} -200 -300 0 0 0.4 0.4 {}"]
    lappend lines "C {adc_driver.sym} 0 0 0 0 {name=x1}"
    foreach port $ports {
        lassign [pin $port] x y
        lappend lines [label $x $y $port]
    }
    set x -400
    foreach part $parts {
        lassign $part symbol name nets attributes
        # the two-pin sources, capacitors and inductors have the MIM capacitor's pin places
        switch -- $symbol {
            res { set kind res; set file sky130_fd_pr/res_high_po.sym }
            nfet_01v8 - pfet_01v8 { set kind [string range $symbol 0 3]; set file sky130_fd_pr/$symbol.sym }
            default { set kind cap; set file $symbol.sym }
        }
        lappend lines {*}[place $kind $name $x 300 $nets $attributes $file]
        incr x 120
    }
    lappend lines "C {code_shown.sym} -400 450 0 0 {name=control only_toplevel=false value=\"$control\"}"
    save $path [join $lines \n]\n
}

proc writer::feedback_parts {passives {nodes {}}} {
    set parts {}
    foreach {name a b key} {rinp src_p vinn rin rfp vinn voutp rf rinn src_n vinp rin rfn vinp voutn rf} {
        set a [string map $nodes $a]
        set b [string map $nodes $b]
        set entry [dict get $passives $key]
        lappend parts [list res $name [list $a $b vss] \
            [format "W=%g\nL=%g\nmodel=res_high_po\nspiceprefix=X\nmult=1" [dict get $entry w] [dict get $entry l]]]
    }
    return $parts
}

# the supplies, and the load on each output unless the bench places its own
proc writer::supplies {spec {load 1}} {
    set vocm [dict get $spec vocm]
    set ibias [format %gu [dict get $spec ibias_ua]]
    set parts [list \
        {vsource vdd {vdd 0} {value=\{vdd\}}} \
        {vsource vddo {vddo 0} {value=\{vdd\}}} \
        {vsource vss {vss 0} {value=0}} \
        [list vsource vocm {vocm 0} value=$vocm] \
        {vsource vpd {pd 0} {value=0}} \
        {vsource vbias {bias_supply 0} {value=\{vdd\}}} \
        [list isource ibias {bias_supply ibias} value=$ibias]]
    if {$load} {
        set capacitance [format %gp [dict get $spec load_pf]]
        lappend parts [list capa cl1 {voutp 0} value=$capacitance] [list capa cl2 {voutn 0} value=$capacitance]
    }
    return $parts
}

# every DC solution starts from vocm on the outputs, because in unity-gain feedback the amplifier also rests with
# every current off (outputs near vdd, the pmos pair cut off); a bench in unity-gain feedback starts its inputs there
# too. The ac bench, whose inputs sit behind 1 F, does not: with them held there, Newton failed at 21 of the 42
# combinations on the extracted netlist and ngspice fell back to a transient, whose operating point moved the gain by
# 0.5 dB (ff_cold, -40 C, 3.0 V, whole run of 24 December 2026)
proc writer::nodeset {spec {inputs 0}} {
    set nodes {voutp voutn}
    if {$inputs} {
        lappend nodes vinp vinn
    }
    return ".nodeset [join [lmap node $nodes {format "v(%s)=%g" $node [dict get $spec vocm]}]]"
}

# the gain-of-2 circuit at the source common mode: sources, feedback resistors and the load
proc writer::gain_circuit {spec sizes} {
    set cm [dict get $spec source_cm]
    return [concat [supplies $spec] [list [list vsource vsp {src_p 0} value=$cm] [list vsource vsn {src_n 0} value=$cm]] \
        [feedback_parts [dict get $sizes passives]]]
}

# op: gain-of-2 circuit at the source common mode, then pd asserted
proc writer::bench_op {path spec sizes} {
    set iq [dict get $sizes currents iq]
    set control [format {%s
.control
%s
let idd_ma = (-i(vdd) - i(vddo)) * 1e3
let vocm_err_mv = abs((v(voutp) + v(voutn)) / 2 - v(vocm)) * 1e3
let iq_err_pct = abs(iq_ua / %g - 1) * 100
print idd_ma vocm_err_mv iq_ua iq_err_pct > figures.txt
let high = v(vdd)
alter vpd $&high
op
let idd_pd_ua = (-i(vdd) - i(vddo)) * 1e6
print idd_pd_ua >> figures.txt
.endc} [nodeset $spec] [live::control] [format %.6g [expr {$iq * 1e6}]]]
    bench $path "adc_driver op bench" [gain_circuit $spec $sizes] $control
}

# the ac bench's circuit: open loop from 1 Hz up, the inputs coupled by 1 F to the sources, and the DC point held by
# the gain-of-2 network of the op bench behind 1 GH at each end, so that at DC the amplifier sits in the circuit of
# the specification, which finds the working state at every combination, and not in unity-gain feedback, which can
# rest with every current off (finding M2); the CACE template takes the same parts
proc writer::ac_parts {spec sizes} {
    set cm [dict get $spec source_cm]
    return [concat [supplies $spec] [list \
        [list vsource vsp {src_p 0} "value=\"dc $cm ac 0.5\""] [list vsource vsn {src_n 0} "value=\"dc $cm ac -0.5\""] \
        {capa cinp {src_p vinp} {value=1}} {capa cinn {src_n vinn} {value=1}} \
        [list vsource vdc {src_dc 0} value=$cm] \
        {ind lfp {voutp top_p} {value=1G}} {ind lfn {voutn top_n} {value=1G}} \
        {ind lip {tap_n vinn} {value=1G}} {ind lin {tap_p vinp} {value=1G}}] \
        [feedback_parts [dict get $sizes passives] {src_p src_dc src_n src_dc vinn tap_n vinp tap_p voutp top_p voutn top_n}]]
}

# ac: open loop, the differential gain at 1 Hz and its unity crossing
proc writer::bench_ac {path spec sizes} {
    set parts [ac_parts $spec $sizes]
    set control [format {%s
.control
%s
ac dec 20 1 1g
let gain = v(voutp) - v(voutn)
meas ac gain_db find vdb(gain) at=1 > measures.txt
meas ac ugf_hz when vdb(gain)=0 fall=1 >> measures.txt
let ugf_mhz = ugf_hz / 1e6
print gain_db ugf_mhz > figures.txt
.endc} [nodeset $spec] [live::control]]
    bench $path "adc_driver ac bench" $parts $control
}

# the coherent record of the fft bench and its ratio of the fundamental to the largest other bin, DC left out; the
# CACE template holds the same lines
proc writer::fft_record {spec} {
    set fft [dict get $spec fft]
    set frequency [expr {[dict get $spec tone_khz] * 1e3}]
    set points [dict get $fft points]
    set periods [dict get $fft periods]
    set interval [expr {$periods / ($points * $frequency)}]
    set start [expr {[dict get $fft settle_us] * 1e-6}]
    return [format {option reltol=%g
tran %.10g %.10g %.10g %.10g
let vd = v(voutp) - v(voutn)
linearize vd
set wr_singlescale
set wr_vecnames
wrdata fft.txt vd
set specwindow=rectangular
fft vd
let magnitude = mag(vd)
let fundamental = magnitude[%d]
let magnitude[0] = 0
let magnitude[%d] = 0
let sfdr_db = 20 * log10(fundamental / vecmax(magnitude))} [dict get $fft reltol] $interval \
        [expr {$start + ($points - 1) * $interval}] $start [expr {$interval * [dict get $fft step_fraction]}] $periods $periods]
}

# the differential sine of the fft bench, for the specified output swing through the gain
proc writer::fft_sources {spec} {
    set cm [dict get $spec source_cm]
    set frequency [expr {[dict get $spec tone_khz] * 1e3}]
    set amplitude [expr {[dict get $spec output_vppd] / 4.0 / [dict get $spec gain]}]
    return [list [list vsource vsp {src_p 0} [format "value=\"sin(%g %g %g)\"" $cm $amplitude $frequency]] \
        [list vsource vsn {src_n 0} [format "value=\"sin(%g %g %g)\"" $cm [expr {-$amplitude}] $frequency]]]
}

# fft: gain of 2, a differential sine for the specified output swing, read at N coherent instants over M periods
proc writer::bench_fft {path spec sizes} {
    set parts [concat [supplies $spec] [fft_sources $spec] [feedback_parts [dict get $sizes passives]]]
    set control [format {%s
.control
%s
%s
print sfdr_db > figures.txt
.endc} [nodeset $spec] [live::control] [fft_record $spec]]
    bench $path "adc_driver fft bench" $parts $control
}

# settle: gain of 2, each output through the sampling switch onto the load, a sequence of output steps. The time
# step is at most 0.5 ns: on the extracted netlist 0.2 ns took 51 s a run against the plan's 30 s, and 0.5 ns moved
# the settling time by 0.03 ns (ff_hot, 24 December 2026).
proc writer::bench_settle {path spec sizes} {
    set cm [dict get $spec source_cm]
    set gain [dict get $spec gain]
    set settle [dict get $spec settle]
    set switch [dict get $spec sampling_switch]
    set edge [expr {[dict get $settle edge_ns] * 1e-9}]

    # the circuit inverts, so the input steps by minus the output over the gain, half on each side
    set level 0.0
    set times {}
    foreach step [dict get $settle steps] {
        lassign $step name time from to
        if {![llength $times]} {
            set level $from
        }
        lappend times [list [expr {$time * 1e-6}] $from $to]
    }
    foreach side {p n} sign {-1 1} {
        set pwl [list 0 [format %.6g [expr {$cm + $sign * $level / (2.0 * $gain)}]]]
        foreach entry $times {
            lassign $entry time from to
            lappend pwl [format %.10g $time] [format %.6g [expr {$cm + $sign * $from / (2.0 * $gain)}]] \
                [format %.10g [expr {$time + $edge}]] [format %.6g [expr {$cm + $sign * $to / (2.0 * $gain)}]]
        }
        set source($side) "value=\"pwl([join $pwl { }])\""
    }
    set load [format %gp [dict get $spec load_pf]]
    set rail [dict get $switch rail]
    set nfet [format "W=%g\nL=%g\nnf=%d\nmult=1\nmodel=nfet_01v8\nspiceprefix=X" [dict get $switch nfet_w] [dict get $switch l] \
        [dict get $switch fingers]]
    set pfet [format "W=%g\nL=%g\nnf=%d\nmult=1\nmodel=pfet_01v8\nspiceprefix=X" [dict get $switch pfet_w] [dict get $switch l] \
        [dict get $switch fingers]]
    set parts [concat [supplies $spec 0] [list \
        [list vsource vsp {src_p 0} $source(p)] [list vsource vsn {src_n 0} $source(n)] \
        [list vsource vrail {rail 0} value=$rail] \
        [list nfet_01v8 mnp {voutp rail capp 0} $nfet] [list pfet_01v8 mpp {capp 0 voutp rail} $pfet] \
        [list nfet_01v8 mnn {voutn rail capn 0} $nfet] [list pfet_01v8 mpn {capn 0 voutn rail} $pfet] \
        [list capa csp {capp 0} value=$load] [list capa csn {capn 0} value=$load]] \
        [feedback_parts [dict get $sizes passives]]]
    set control [format {%s
.control
%s
option reltol=1e-5
tran 0.1n %gu 0 0.5n
let vin = v(src_p) - v(src_n)
let vout = v(voutp) - v(voutn)
let vcap = v(capp) - v(capn)
set wr_singlescale
set wr_vecnames
wrdata settle.txt vin vout vcap
.endc} [nodeset $spec] [live::control] [dict get $settle record_us]]
    bench $path "adc_driver settle bench" $parts $control
}

# offset: the gain-of-2 circuit at the source common mode with mismatch on. The differential output is the input
# offset times the noise gain, which is one plus the circuit's gain measured on the same sample by a second solution
# with the sources apart by twice the probe step.
proc writer::bench_offset {path spec sizes} {
    set control [format {%s
.control
%s
%s
print vos_mv cm_err_mv iq_ua > figures.txt
.endc} [nodeset $spec] [live::control] [offset_measure $spec]]
    bench $path "adc_driver offset bench" [gain_circuit $spec $sizes] $control
}

# from the first solution with iq_ua in it: vos_mv, cm_err_mv (signed) and iq_ua in the last plot; the CACE template
# holds the same lines
proc writer::offset_measure {spec} {
    set cm [dict get $spec source_cm]
    set step [expr {[dict get $spec offset_probe_mv] * 1e-3}]
    return [format {let vod = v(voutp) - v(voutn)
let cm_err_mv = ((v(voutp) + v(voutn)) / 2 - v(vocm)) * 1e3
alter vsp dc = %.6g
alter vsn dc = %.6g
op
let gain = (op1.vod - (v(voutp) - v(voutn))) / %.6g
let vos_mv = op1.vod / (1 + gain) * 1e3
let cm_err_mv = op1.cm_err_mv
let iq_ua = op1.iq_ua} [expr {$cm + $step}] [expr {$cm - $step}] [expr {2 * $step}]]
}

# the layout's groups: devices of one kind and length drawn together in one cell, each cell's ports the amplifier's
# nets that its devices touch
namespace eval writer {
    variable groups {
        input_pair {m1 m2}
        sinks {msk1 msk2}
        output_1 {mn1 ms1 mq1}
        output_2 {mn2 ms2 mq2}
        mirror {md1 md2 mp1 mp2}
        cmfb {mcw mcn}
        fold {mf0 mf1 mf2}
        cascodes {mc1 mc2}
        bias_p {mb2 mt mb7 mct}
        bias_n {mb0 mb1}
        cm_cascode_bias {mb5}
        iq_mirror {mqd mqm}
        switches_n {mxj mx0 mx10 mx2 mx3 mx6 mx7}
        switches_p {mxi mx1 mx9 mx4 mx5}
        cm_cascode {mcc}
        cm_cascode_diode {mb6}
        cascode_bias {mb8 mb9}
        iq_ref {mqx}
    }
    variable passive_groups {
        cc {cc1 cc2}
        rz {rz1 rz2}
        rs {rs1 rs2}
        rq {rq}
        cq {cq}
        ccm {ccm}
    }
}

# each group as {device l finger well devices {NAME {d g s fingers}}, ports}; a group of two kinds, lengths or finger
# widths, or of two bulks, stops the engine
proc writer::layout_groups {sizes} {
    variable groups
    set table [dict create]
    foreach {name d g s b role} [devices] {
        dict set table $name [list $d $g $s $b $role]
    }
    set result [dict create]
    dict for {group members} $groups {
        set entries [dict create]
        set kinds {}
        set nets {}
        foreach member $members {
            lassign [dict get $table $member] d g s b role
            set entry [dict get $sizes $role]
            lassign [finger $entry] w fingers
            lappend kinds [list [dict get $entry device] [dict get $entry l] [format %g $w] $b]
            dict set entries $member [dict create d $d g $g s $s fingers $fingers]
            lappend nets $d $g $s $b
        }
        if {[llength [lsort -unique $kinds]] != 1} {
            error "writer: group $group holds devices of other kinds, lengths, finger widths or bulks: [lsort -unique $kinds]"
        }
        lassign [lindex $kinds 0] device l w well
        dict set result $group [dict create device $device l $l finger $w well $well devices $entries \
            ports [lsort -unique $nets]]
    }
    return $result
}

# the passives' groups as {NAME {model a b w l units}} and ports
proc writer::passive_groups {sizes} {
    variable passive_groups
    set table [dict create]
    foreach {name kind a b entry} [passive_list [dict get $sizes passives]] {
        dict set table $name [dict merge $entry [dict create a $a b $b units [units $entry]]]
    }
    set result [dict create]
    dict for {group members} $passive_groups {
        set entries [dict create]
        set nets {}
        foreach member $members {
            set entry [dict get $table $member]
            dict set entries $member $entry
            lappend nets [dict get $entry a] [dict get $entry b]
            if {[dict get $entry model] eq "res_high_po"} {
                lappend nets vss
            }
        }
        dict set result $group [dict create devices $entries ports [lsort -unique $nets]]
    }
    return $result
}

# a group's schematic for LVS, each kit device with mult beside m, or MF beside m
proc writer::group_netlist {path name group} {
    set lines [list "* $name, written by engine/rimfire.tcl size adc_driver" ".subckt $name [dict get $group ports]"]
    dict for {member entry} [dict get $group devices] {
        if {[dict exists $group device]} {
            set size [dict create device [dict get $group device] l [dict get $group l] \
                fingers [dict get $entry fingers] w [expr {[dict get $group finger] * [dict get $entry fingers]}]]
            lappend lines [mos $member [dict get $entry d] [dict get $entry g] [dict get $entry s] [dict get $group well] $size]
        } elseif {[dict get $entry model] eq "res_high_po"} {
            lappend lines [resistor $member [dict get $entry a] [dict get $entry b] $entry]
        } else {
            lappend lines [capacitor $member [dict get $entry a] [dict get $entry b] $entry]
        }
    }
    lappend lines ".ends $name"
    save $path [join $lines \n]\n
}
