set engine [file dirname [file normalize [info script]]]
set root [file dirname $engine]
foreach library {gmid passives loopgain mna reduce amplifier operate loops distortion predict mismatch sizing writer limits compare live spice cace} {
    source [file join $engine $library.tcl]
}
source [file join $root benches montecarlo.tcl]

proc usage {} {
    puts stderr "usage: tclsh engine/rimfire.tcl size BLOCK ?--spec FILE? ?--limits FILE? ?--out FOLDER?
       tclsh engine/rimfire.tcl compare BLOCK ?--spec FILE? ?--limits FILE? ?--predicted FILE? ?--runs FOLDER?
           ?--values FILE? ?--pending FILE? ?--netlist layout|schematic? ?--ac-log FILE? ?--fft-log FILE?
       tclsh engine/rimfire.tcl cace BLOCK ?--corners LIST? ?--cace EXECUTABLE? ?--jobs N? ?--values FILE? ?--pending FILE?"
    exit 2
}

proc read_dict {path what} {
    if {![file readable $path]} {
        error "no $what at $path"
    }
    set in [open $path]
    set text [read $in]
    close $in
    if {[catch {dict size $text}]} {
        error "garbled $what $path"
    }
    return $text
}

# the one value of a row at a place of the values file
proc single {rows figure where netlist path} {
    set values [lmap row $rows {
        lassign $row name place value unit kind
        expr {$name eq $figure && $place eq $where && $kind eq $netlist ? $value : [continue]}
    }]
    if {[llength $values] != 1} {
        error "[llength $values] values of $figure at $where in $path, one expected"
    }
    return [lindex $values 0]
}

# the verdict of a cross-check; a disagreement is open where the pending list holds its key, else a miss
proc judge {agree key miss} {
    upvar 1 listed listed open open misses misses
    if {$agree} {
        return agree
    }
    if {$key in $listed} {
        lappend open $key
        return "disagree, listed"
    }
    lappend misses $miss
    return disagree
}

lassign $argv command block
set options [lrange $argv 2 end]
if {$command ni {size compare cace} || $block eq "" || [llength $options] % 2} {
    usage
}
set settings [dict create --spec [file join $root spec $block.tcl] --out [file join $root build] \
    --predicted [file join $root build design $block.predicted.tcl] \
    --limits [file join $root signoff $block.limits.toml] \
    --runs [file join $root build signoff $block spec] \
    --values [file join $root build signoff $block spec values.csv] \
    --pending [file join $root signoff pending] --netlist layout \
    --ac-log [file join $root build signoff $block spec ac tt_temp_27_vdd_3.0 post.log] \
    --fft-log [file join $root build signoff $block spec fft tt post.log] \
    --corners {tt ss_hot} --cace [file join $root build cace venv bin cace] --jobs 8]
foreach {option value} $options {
    if {![dict exists $settings $option]} {
        usage
    }
    dict set settings $option $value
}
if {$block ne "adc_driver"} {
    puts stderr "rimfire: no sizing procedure for block $block"
    exit 1
}
set out [dict get $settings --out]

if {[catch {
    set text [read_dict [dict get $settings --spec] specification]
    if {![dict exists $text $block]} {
        error "garbled specification [dict get $settings --spec], no $block dict"
    }
    set spec [dict get $text $block]
    if {$command eq "cace"} {
        set status [cace::main $root [dict get $settings --corners] [dict get $settings --cace] [dict get $settings --jobs] \
            [dict get $settings --values] [dict get $settings --pending]]
    } elseif {$command eq "size"} {
        set locked [limits::read [dict get $settings --limits]]
        set design [amplifier::size $spec [limits::corners [dict get $settings --limits]] [limits::combinations $locked]]
        set sizes [writer::final [dict get $design sizes]]
        writer::sizes [file join $out design $block.sizes.tcl] $block $sizes
        writer::predicted [file join $out design $block.predicted.tcl] $block $design
        writer::netlist [file join $out design $block.spice] $sizes
        dict for {group entry} [dict merge [writer::layout_groups $sizes] [writer::passive_groups $sizes]] {
            writer::group_netlist [file join $out netlist groups $group.spice] $group $entry
        }
        writer::schematic [file join $out xschem $block.sch] $sizes
        writer::symbol [file join $out xschem $block.sym]
        writer::bench_op [file join $out xschem op.sch] $spec $sizes
        writer::bench_ac [file join $out xschem ac.sch] $spec $sizes
        writer::bench_fft [file join $out xschem fft.sch] $spec $sizes
        writer::bench_settle [file join $out xschem settle.sch] $spec $sizes
        writer::bench_offset [file join $out xschem offset.sch] $spec $sizes
        cace::write [file join $out cace] $spec $sizes [limits::corners [dict get $settings --limits]] \
            [limits::combinations $locked] $locked
        puts [writer::table $spec $design]
        set status 0
    } else {
        set netlist [dict get $settings --netlist]
        set pending [dict get $settings --pending]
        set limits [limits::read [dict get $settings --limits]]
        set corners [limits::corners [dict get $settings --limits]]
        set predicted [compare::prediction [dict get $settings --predicted]]
        set rows [compare::values [dict get $settings --values]]
        lappend rows {*}[compare::runs [dict get $settings --runs] $corners $netlist]
        set listed [compare::listed $pending]
        set result [compare::table $limits $corners $predicted $rows $netlist $listed]
        set misses [dict get $result misses]
        set open [dict get $result open]
        puts "predicted beside simulated, $netlist netlist"
        puts [join [compare::lines [dict get $result entries]] \n]

        # the probe's crossover against the open-loop ac bench at tt, 27 C, 3.0 V
        set probe [single $rows unity_gain_freq "tt temp=27 vdd=3.0" $netlist [dict get $settings --values]]
        set ac [compare::ac_ugf [dict get $settings --ac-log]]
        set verdict [judge [compare::probe_against_ac $probe $ac] ugf_probe_against_ac "unity_gain_freq probe against ac"]
        puts [format "unity-gain frequency at tt, 27 C, 3.0 V: probe %.4g MHz, open-loop ac %.4g MHz, %s" $probe $ac $verdict]

        # ngspice's fft against the Tcl DFT of the same samples at tt
        set fft [single $rows sfdr tt $netlist [dict get $settings --values]]
        set dft [compare::dft_sfdr [dict get $settings --fft-log]]
        set verdict [judge [compare::fft_against_dft $fft $dft] sfdr_fft_against_dft "sfdr fft against dft"]
        puts [format "sfdr at tt: ngspice fft %.4g dB, Tcl DFT %.4g dB, %s" $fft $dft $verdict]

        # the engine's output common-mode error sigma against the signed cm_err_mv of the offset bench's samples
        set engine_sigma [compare::predicted_cm_sigma $predicted]
        set count [dict get $limits offset_sigma samples]
        set sampled [compare::sampled_cm_sigma [file join [dict get $settings --runs] offset] $count]
        set verdict [judge [compare::agree ratio $engine_sigma $sampled] cm_error_sigma "cm_error_sigma engine against samples"]
        puts [format "output common-mode error sigma at tt, %d samples: engine %.4g mV, samples %.4g mV, %s" \
            $count $engine_sigma $sampled $verdict]

        # failures
        set unsimulated [dict get $result unsimulated]
        set stale [compare::stale $listed $open]
        if {[llength $unsimulated]} {
            puts "compare: not simulated and not listed in $pending: [join $unsimulated {, }]"
        }
        if {[llength $stale]} {
            puts "compare: listed in $pending, but nothing fails under it: [join [lmap name $stale {string cat rimfire:compare: $name}] {, }]"
        }
        if {[llength $misses]} {
            puts "compare: predicted and simulated disagree: [join $misses {, }]"
        }
        set status [expr {[llength $misses] + [llength $unsimulated] + [llength $stale] > 0}]
    }
} message]} {
    puts stderr "rimfire: $message"
    exit 1
}
exit $status
