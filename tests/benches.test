package require tcltest
tcltest::configure {*}$argv

set root [file normalize [file join [file dirname [info script]] ..]]
set scratch [file join $root build tests benches]
source [file join $root engine spice.tcl]
source [file join $root benches dft.tcl]
source [file join $root engine live.tcl]
file delete -force $scratch
file mkdir $scratch

set in [open [file join $root spec adc_driver.tcl]]
set spec [dict get [read $in] adc_driver]
close $in

proc deck {name} {
    global root
    set in [open [file join $root build netlist $name.spice]]
    set text [read $in]
    close $in
    return $text
}

# the deck with the models that signoff gives a run at tt, 27 C, 3.3 V
proc at_tt {text} {
    return "* bench at tt, 27 C, 3.3 V\n.lib [spice::library] tt\n.temp 27\n.param vdd=3.3\n$text"
}

# the cards of a deck that start with a word
proc cards {text word} {
    return [lmap card [spice::cards $text] {expr {[lindex $card 0] eq $word ? $card : [continue]}}]
}

# fft: coherent record of the specification

tcltest::test fft-1.1 {the sine gives 2 Vppd at the output through the gain of 2, in antiphase} -body {
    set text [deck fft]
    list [lsearch -inline -regexp [spice::cards $text] {^vsp }] [lsearch -inline -regexp [spice::cards $text] {^vsn }]
} -result {{vsp src_p 0 sin(0.9 0.25 200000)} {vsn src_n 0 sin(0.9 -0.25 200000)}}

tcltest::test fft-1.2 {the transient steps by the sample interval from 3 us to the last of 512 samples, at most a twentieth of it} -body {
    lassign [lindex [cards [deck fft] tran] 0] - step stop start most
    set interval [expr {3.0 / (512 * 200e3)}]
    list [expr {abs($step / $interval - 1) < 1e-9}] [expr {abs($start - 3e-6) < 1e-15}] \
        [expr {abs(($stop - $start) / $interval - 511) < 1e-6}] [expr {abs($most / $interval - 0.05) < 1e-9}]
} -result {1 1 1 1}

# halving the step and reltol must not move the sfdr: the record is read, not the solver's noise
tcltest::test fft-2.1 {at tt, a maximum step and reltol both halved move the SFDR by less than 0.5 dB} -body {
    set text [deck fft]
    lassign [lindex [cards $text tran] 0] - step stop start most
    set tighter [string map [list "option reltol=1e-05" "option reltol=5e-06" \
        "tran $step $stop $start $most" "tran $step $stop $start [format %.10g [expr {$most / 2}]]"] $text]
    if {$tighter eq $text} {
        error "the deck's reltol or tran line was not found"
    }
    set figures {}
    foreach {name deck} [list written $text tighter $tighter] {
        set folder [file join $scratch fft_$name]
        spice::run $folder fft [at_tt $deck]
        set in [open [file join $folder figures.txt]]
        set printed [read $in]
        close $in
        if {![regexp -line {^sfdr_db\s*=\s*(\S+)} $printed -> sfdr]} {
            error "no sfdr_db in the $name run"
        }
        set record [dft::specification [file join $root spec adc_driver.tcl]]
        set dft [dft::sfdr [dft::samples [file join $folder fft.txt] [dict get $record points]] [dict get $record periods]]
        lappend figures $sfdr $dft
    }
    lassign $figures written written_dft tighter tighter_dft
    puts "fft-2.1: sfdr $written dB (DFT $written_dft dB) as written, $tighter dB (DFT $tighter_dft dB) tighter"
    list [expr {abs($written - $tighter) < 0.5}] [expr {abs($written - $written_dft) < 1.0}]
} -result {1 1}

# settle: steps through the circuit's inversion and the sampling switch of the specification

tcltest::test settle-bench-1.1 {each output step is minus twice the input step, half on each side of the source common mode} -body {
    set text [deck settle]
    set card [lsearch -inline -regexp [spice::cards $text] {^vsp }]
    regexp {pwl\(([^)]*)\)} $card -> points
    set levels [lmap {time level} $points {expr {-2.0 * 2 * ($level - 0.9) + 0.0}}]
    lmap level $levels {format %.3f $level}
} -result {-0.500 -0.500 0.500 0.500 0.000 0.000 1.000 1.000 0.000}

tcltest::test settle-bench-1.2 {the switch is the specification's, on its own rail, and nothing else loads the outputs} -body {
    set text [deck settle]
    set switch [dict get $spec sampling_switch]
    set found {}
    foreach card [spice::cards $text] {
        if {[regexp {^X(m[np][pn]) .* sky130_fd_pr__([np]fet_01v8) L=(\S+) W=(\S+) nf=(\S+)} $card -> name model l w nf]} {
            lappend found [list $name $model $l $w $nf]
        }
    }
    list [llength $found] [lsort -unique [lmap entry $found {lrange $entry 2 4}]] \
        [lsearch -all -inline -regexp [spice::cards $text] {^c}]
} -result {4 {{0.15 320 8}} {{csp capp 0 2p m=1} {csn capn 0 2p m=1}}}

# offset: the gain-of-2 circuit at the source common mode

tcltest::test offset-bench-1.1 {the offset bench is the gain-of-2 circuit of the op bench, and its sources step apart by twice the probe} -body {
    set text [deck offset]
    set circuit [lmap card [spice::cards $text] {expr {[regexp {^(x|v|i|c)} $card] && ![string match x1* $card] ? $card : [continue]}}]
    set op [lmap card [spice::cards [deck op]] {expr {[regexp {^(x|v|i|c)} $card] && ![string match x1* $card] ? $card : [continue]}}]
    list [expr {$circuit eq $op}] [lsearch -all -inline -regexp [spice::cards $text] {^alter vs[pn] }]
} -result {1 {{alter vsp dc = 0.91} {alter vsn dc = 0.89}}}

# every bench proves a live operating point before any figure: its solution starts from vocm on the outputs, and
# its control block opens with the active point, whose current the post script judges

tcltest::test live-bench-1.3 {the loop bench's second start is a power-up by optran, a settling of 100 us and the current at its end} -body {
    split [live::control_powerup] \n
} -result {{optran 0 0 0 100n 300u 0} {tran 1u 100u} {let iq = -i(vddo) / 2} {let iq_ua = iq[length(iq) - 1] * 1e6} {print iq_ua > live.txt}}

tcltest::test ac-bench-1.1 {the ac bench holds its DC point by the gain-of-2 network behind 1 GH at each end, the inputs coupled by 1 F} -body {
    set cards [spice::cards [deck ac]]
    list [lsearch -all -inline -regexp $cards {^l(fp|fn|ip|in) }] [lsearch -all -inline -regexp $cards {^c(inp|inn) }] \
        [lmap card [lsearch -all -inline -regexp $cards {^Xr(in|f)[pn] }] {lrange $card 0 3}] \
        [lsearch -all -inline -regexp $cards {^vdc }]
} -result {{{lfp voutp top_p 1G m=1} {lfn voutn top_n 1G m=1} {lip tap_n vinn 1G m=1} {lin tap_p vinp 1G m=1}} {{cinp src_p vinp 1 m=1} {cinn src_n vinn 1 m=1}} {{Xrinp tap_n src_dc vss} {Xrfp top_p tap_n vss} {Xrinn tap_p src_dc vss} {Xrfn top_n tap_p vss}} {{vdc src_dc 0 0.9}}}

tcltest::test live-bench-1.1 {every deck starts from vocm on the outputs and opens its control block with the active point} -body {
    set result {}
    foreach name {op ac fft settle offset} {
        set cards [spice::cards [deck $name]]
        set start [lsearch -exact $cards .control]
        lappend result $name [llength [lsearch -all -regexp $cards {^\.nodeset v\(voutp\)=0.9 v\(voutn\)=0.9}]] \
            [expr {[lrange $cards [expr {$start + 1}] [expr {$start + 3}]] eq [split [live::control] \n]}] \
            [llength [lsearch -all -regexp $cards {^print .*> figures.txt$}]]
    }
    set result
} -result {op 1 1 2 ac 1 1 1 fft 1 1 1 settle 1 1 0 offset 1 1 1}

tcltest::test live-bench-1.2 {no deck prints a figure to the run log, only to figures.txt} -body {
    set result {}
    foreach name {op ac fft settle offset} {
        foreach card [spice::cards [deck $name]] {
            if {[regexp {^(print|echo|meas)\M} $card] && ![regexp {> ?\S+\.txt$} $card]} {
                lappend result "$name: $card"
            }
        }
    }
    set result
} -result {}

tcltest::cleanupTests
