package require tcltest
tcltest::configure {*}$argv

set root [file normalize [file join [file dirname [info script]] ..]]
set cases [file join $root tests cases pex]
set work [file join $root build tests pex_reduce]
set reduce [file join $root layout pex_reduce.py]
file delete -force $work
file mkdir $work

if {![info exists env(PYTHON_EXE)] || $env(PYTHON_EXE) eq ""} {
    puts stderr "PYTHON_EXE is not set: no Python with numpy"
    exit 1
}
set python $env(PYTHON_EXE)

# exit status, then the reduced netlist's lines below its title, or the message
proc reduce {name args} {
    global python reduce cases work
    set out [file join $work $name]
    if {[catch {exec $python $reduce [file join $cases $name.spice] $out {*}$args 2>@1} output options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            return "error $output"
        }
        regsub {\nchild process exited abnormally$} $output {} output
        return "[lindex $code 2] $output"
    }
    set lines [lrange [split [string trim [read [set channel [open $out]]]] \n] 1 end]
    close $channel
    return "0 [join $lines \n]"
}

# merging and the wiring between groups, against values worked by hand
tcltest::test pex-1.1 {two fingers with drain and source exchanged merge; 10 ohm pieces in parallel give 5 ohm} -body {
    reduce two_fingers
} -result {0 .subckt cell a g vss
X0 a__p1 g__p1 vss vss sky130_fd_pr__nfet_g5v0d10v5 l=1 w=5 ad=2 as=2 pd=6 ps=6 mult=2 m=2
Rw0 a__p1 a 5
Rw1 g__p1 g 1
Cw0 a vss 1e-15
.ends cell}

tcltest::test pex-1.2 {an inner node eliminated: 10, 20 and 30 ohm in a star give 36.67, 55 and 110 ohm} -body {
    reduce star
} -result {0 .subckt cell d g vss
X0 d__p1 g vss vss sky130_fd_pr__nfet_g5v0d10v5 l=1 w=5 mult=1 m=1
Rw0 d__p1 d 36.6667
Rw1 d__p1 d__c 55
Rw2 d d__c 110
Cw0 d__c vss 2e-15
.ends cell}

tcltest::test pex-1.3 {a diode's drain and gate stay apart, with their own wires} -body {
    reduce diode
} -result {0 .subckt cell d vdd
X0 d__p1 d__p2 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 l=1 w=5 mult=1 m=1
Rw0 d__p1 d 3
Rw1 d__p2 d 1
.ends cell}

tcltest::test pex-1.4 {capacitor units merge, counted by mf} -body {
    reduce mim
} -result {0 .subckt cell top bottom
X0 top bottom sky130_fd_pr__cap_mim_m3_1 l=19.31 w=19.31 mf=4 m=4
.ends cell}

tcltest::test pex-1.5 {fingers of unequal length stay apart} -body {
    reduce sizes
} -result {0 .subckt cell d g vss
X0 d g vss vss sky130_fd_pr__nfet_g5v0d10v5 l=1 w=5 mult=1 m=1
X1 d g vss vss sky130_fd_pr__nfet_g5v0d10v5 l=2 w=5 mult=1 m=1
.ends cell}

tcltest::test pex-1.6 {the devices take the schematic's order} -body {
    reduce sizes --order [file join $cases order_schematic.spice]
} -result {0 .subckt cell d g vss
X0 d g vss vss sky130_fd_pr__nfet_g5v0d10v5 l=2 w=5 mult=1 m=1
X1 d g vss vss sky130_fd_pr__nfet_g5v0d10v5 l=1 w=5 mult=1 m=1
.ends cell}

# inputs that must fail
tcltest::test pex-2.9 {a schematic whose length is no number} -body {
    reduce sizes --order [file join $cases order_garbled.spice]
} -result {1 pex_reduce: no value in 'Xm1 d g vss vss sky130_fd_pr__nfet_g5v0d10v5 L=one W=5 mult=1 m=1'}

tcltest::test pex-2.10 {a missing schematic} -body {
    reduce sizes --order [file join $cases no_such_schematic.spice]
} -match glob -result {1 pex_reduce: cannot read */no_such_schematic.spice: No such file or directory}

tcltest::test pex-2.1 {a resistor without a value} -body {
    reduce garbled_value
} -result {1 pex_reduce: no value in 'Rw0 d__t1 d ten'}

tcltest::test pex-2.2 {a wire resistor between two nets} -body {
    reduce two_nets
} -result {1 pex_reduce: a wire resistor between two nets: 'Rw0 d__t1 g 10'}

tcltest::test pex-2.3 {a model with no count} -body {
    reduce unknown_model
} -result {1 pex_reduce: a device of an unknown model, nokit_nfet}

tcltest::test pex-2.4 {no subcircuit} -body {
    reduce no_subckt
} -match glob -result {1 pex_reduce: */no_subckt.spice holds no whole .subckt}

tcltest::test pex-2.5 {wiring in two parts} -body {
    reduce pieces
} -result {1 pex_reduce: the wiring of d falls into pieces}

tcltest::test pex-2.6 {a parameter without a value} -body {
    reduce garbled_parameter
} -result {1 pex_reduce: a garbled parameter in 'X0 d g vss vss sky130_fd_pr__nfet_g5v0d10v5 w= l=1'}

tcltest::test pex-2.7 {an element of no extraction} -body {
    reduce unknown_element
} -result {1 pex_reduce: an element of unknown kind: 'L0 d g 1n'}

tcltest::test pex-2.8 {a missing netlist} -body {
    reduce no_such_case
} -match glob -result {1 pex_reduce: cannot read */no_such_case.spice: No such file or directory}

# the amplifier's reduced netlist against Magic's own, in the ac bench at tt, 27 C, 3.3 V: operating point and
# differential gain
proc bench {netlist folder} {
    global root env
    set pdk [expr {[info exists env(PDK_ROOT)] ? $env(PDK_ROOT) : "/opt/pdk"}]
    set channel [open [file join $root build netlist ac.spice]]
    set text [read $channel]
    close $channel
    set start [string first "**** begin user architecture code" $text]
    if {$start < 0 || ![file exists $netlist]} {
        error "no ac bench or no netlist $netlist"
    }
    file mkdir $folder
    set channel [open [file join $folder .spiceinit] w]
    puts $channel "set ngbehavior=hsa\nset ng_nomodcheck"
    close $channel
    set channel [open [file join $folder deck.spice] w]
    puts $channel [string range $text 0 [expr {$start - 1}]]
    puts $channel ".lib $pdk/sky130A/libs.tech/ngspice/sky130.lib.spice tt
.param vdd=3.3
.temp 27
.options klu
.include $netlist
.control
op
let idd_ua = -i(vdd) * 1e6
print idd_ua v(voutp) v(voutn) v(x1.cm_sense) v(x1.first_p) v(x1.first_n) > op.txt
ac dec 1 1e6 1e8
let gain = v(voutp) - v(voutn)
let gain_db = vdb(gain)
let phase_deg = cph(gain) * 180 / pi
print gain_db phase_deg > ac.txt
.endc
.end"
    close $channel
    exec sh -c "cd $folder && ngspice -b deck.spice > log 2>&1"
    set figures {}
    foreach file {op.txt ac.txt} {
        set channel [open [file join $folder $file]]
        foreach line [split [read $channel] \n] {
            if {[regexp {^(\S+) = (\S+)$} $line -> name value]} {
                dict set figures $name $value
            } elseif {[regexp {^(\d+)\s+(\S+)\s+(\S+)\s+(\S+)\s*$} $line -> index frequency db phase]} {
                dict set figures gain_db_$index $db
                dict set figures phase_deg_$index $phase
            }
        }
        close $channel
    }
    return $figures
}

set tolerances {idd_ua 0.002 v(voutp) 0.0005 v(voutn) 0.0005 v(x1.cm_sense) 0.0005 v(x1.first_p) 0.001
    v(x1.first_n) 0.001 gain_db_0 0.05 gain_db_1 0.05 gain_db_2 0.1 phase_deg_0 0.5 phase_deg_1 0.5 phase_deg_2 1}

tcltest::test pex-3.1 {the reduced netlist gives Magic's operating point and gain to 1 and 100 MHz} -body {
    set magic [bench [file join $root build extracted adc_driver.spice] [file join $work magic]]
    set reduced [bench [file join $root build pex adc_driver.spice] [file join $work reduced]]
    set misses {}
    dict for {name tolerance} $tolerances {
        if {![dict exists $magic $name] || ![dict exists $reduced $name]} {
            lappend misses "$name missing"
            continue
        }
        set a [dict get $magic $name]
        set b [dict get $reduced $name]
        set limit [expr {[string match idd* $name] ? $tolerance * abs($a) : $tolerance}]
        if {!(abs($b - $a) <= $limit)} {
            lappend misses "$name $a against $b"
        }
    }
    set misses
} -result {}

tcltest::cleanupTests
