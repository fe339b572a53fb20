foreach library {spice loopgain compare live} {
    source [file join [file dirname [file dirname [file normalize [info script]]]] engine $library.tcl]
}

namespace eval loop {
    variable specification [file join [file dirname [file dirname [file normalize [info script]]]] spec adc_driver.tcl]
    variable predicted [file join [file dirname [file dirname [file normalize [info script]]]] build design \
        adc_driver.predicted.tcl]
}

# the bench values of the adc_driver specification: vocm in V, ibias_ua and load_pf
proc loop::bench {path} {
    set spec [spice::specification $path loop]
    set values [dict create]
    foreach key {vocm ibias_ua load_pf} {
        if {[catch {dict get $spec $key} value] || ![string is double -strict $value] || $value <= 0} {
            error "loop: garbled specification $path, adc_driver $key is not a positive number"
        }
        dict set values $key $value
    }
    return $values
}

# the adc_driver subcircuit: its cards between .subckt and .ends, and the cards around it
proc loop::subcircuit {cards} {
    set start -1
    set end -1
    set index 0
    foreach card $cards {
        set words [regexp -all -inline {\S+} [string tolower $card]]
        if {[lindex $words 0] eq ".subckt" && [lindex $words 1] eq "adc_driver"} {
            set start $index
        } elseif {$start >= 0 && $end < 0 && [lindex $words 0] eq ".ends"} {
            set end $index
        }
        incr index
    }
    if {$start < 0 || $end < 0} {
        error "loop: garbled netlist, no .subckt adc_driver with its .ends"
    }
    return [list $start $end]
}

# res_high_po cards inside the subcircuit with a terminal on a net or on one of its pieces (NET__*, as the
# extraction with resistance names them), as {index terminal}
proc loop::resistors_on {cards start end net} {
    set found {}
    for {set i [expr {$start + 1}]} {$i < $end} {incr i} {
        set words [regexp -all -inline {\S+} [lindex $cards $i]]
        if {![string match -nocase x* [lindex $words 0]]
                || [lsearch -nocase -glob $words sky130_fd_pr__res_high_po*] < 0} {
            continue
        }
        foreach terminal {1 2} {
            set name [lindex $words $terminal]
            if {[string equal -nocase $name $net] || [string match -nocase ${net}__* $name]} {
                lappend found [list $i $terminal]
            }
        }
    }
    return $found
}

proc loop::has_net {cards start end net} {
    for {set i $start} {$i < $end} {incr i} {
        if {[lsearch -nocase -exact [regexp -all -inline {\S+} [lindex $cards $i]] $net] >= 0} {
            return 1
        }
    }
    return 0
}

# the copy: Rs1 and Rs2 leave cm_sense for cm_break, Rq leaves sink_gate for iq_break, and a Tian probe
# joins each break node to its net
proc loop::broken {text} {
    set cards [spice::cards $text]
    lassign [subcircuit $cards] start end
    foreach net {cm_sense sink_gate} {
        if {![has_net $cards $start $end $net]} {
            error "loop: no net $net in the adc_driver subcircuit"
        }
    }
    set sensing [resistors_on $cards $start $end cm_sense]
    if {[llength $sensing] != 2} {
        error "loop: [llength $sensing] res_high_po on cm_sense, Rs1 and Rs2 must be two"
    }
    set filter [resistors_on $cards $start $end sink_gate]
    if {[llength $filter] != 1} {
        error "loop: [llength $filter] res_high_po on sink_gate, Rq must be one"
    }
    foreach {entries node} [list $sensing cm_break $filter iq_break] {
        foreach entry $entries {
            lassign $entry index terminal
            set words [regexp -all -inline {\S+} [lindex $cards $index]]
            lset words $terminal $node
            lset cards $index [join $words]
        }
    }
    set probes [list \
        "vcmprobe cm_break cm_sense dc 0 ac {acm}" "icmprobe 0 cm_break dc 0 ac {icm}" \
        "viqprobe iq_break sink_gate dc 0 ac {aiq}" "iiqprobe 0 iq_break dc 0 ac {iiq}"]
    set cards [linsert $cards $end {*}$probes]
    return [join $cards \n]\n
}

# unity-gain feedback with the specified load per side, antiphase probes in both feedback paths, the active point,
# then six ac runs
# In unity-gain feedback the amplifier also rests with every current off (outputs near vdd, the pmos pair cut off),
# so the DC solution starts from the outputs and inputs at vocm. With powerup, every DC solution is taken by ngspice's
# transient from all nodes at zero with no Newton start, which reaches the state of a power-up.
proc loop::deck {header netlist bench {powerup 0}} {
    dict with bench {}
    set start [expr {$powerup ? [list [live::powerup]] : {}}]
    set lines [list "loop gain of adc_driver" ".include $header" ".include $netlist" \
        ".param adm=0 idm=0 acm=0 icm=0 aiq=0 iiq=0" \
        "vdd vdd 0 {vdd}" "vddo vddo 0 {vdd}" "vss vss 0 0" "vocm vocm 0 $vocm" "vpd pd 0 0" \
        "vbias bias_supply 0 {vdd}" "ibias bias_supply ibias ${ibias_ua}u" \
        "vdp voutp fbp dc 0 ac {adm}" "vdn voutn fbn dc 0 ac {-adm}" \
        "idp 0 voutp dc 0 ac {idm}" "idn 0 voutn dc 0 ac {-idm}" \
        "cl1 voutp 0 ${load_pf}p" "cl2 voutn 0 ${load_pf}p" \
        "x1 fbn fbp voutp voutn vocm ibias pd vdd vddo vss adc_driver" \
        ".nodeset v(voutp)=$vocm v(voutn)=$vocm" \
        ".control" {*}[split [expr {$powerup ? [live::control_powerup] : [live::control]}] \n] "set wr_singlescale"]
    foreach {loop voltage current driver branch} {
        main adm idm {(v(voutp) - v(voutn)) / 2} {(i(vdp) - i(vdn)) / 2}
        cm acm icm v(x1.cm_break) i(v.x1.vcmprobe)
        iq aiq iiq v(x1.iq_break) i(v.x1.viqprobe)
    } {
        foreach run {a b} on [list $voltage $current] off [list $current $voltage] {
            lappend lines "alterparam $on=1" "alterparam $off=0" "reset" {*}$start "ac dec 40 1k 1g" \
                "let vx = $driver" "let ix = $branch" \
                "wrdata ${loop}_$run.txt real(vx) imag(vx) real(ix) imag(ix)"
        }
        lappend lines "alterparam $voltage=0" "alterparam $current=0"
    }
    lappend lines ".endc" ".end"
    return [join $lines \n]\n
}

# a wrdata file as frequencies and complex values of each vector
proc loop::read_data {path} {
    if {![file readable $path]} {
        error "loop: no ngspice output $path"
    }
    set in [open $path]
    set rows {}
    foreach line [split [string trim [read $in]] \n] {
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 5} {
            close $in
            error "loop: garbled line in $path: $line"
        }
        foreach field $fields {
            if {![string is double -strict $field]} {
                close $in
                error "loop: garbled line in $path: $line"
            }
        }
        lappend rows $fields
    }
    close $in
    if {![llength $rows]} {
        error "loop: no data in $path"
    }
    return $rows
}

# Tian's loop gain from the voltage run a and the current run b, as {frequency re im}
proc loop::tian {a b} {
    if {[llength $a] != [llength $b]} {
        error "loop: the two probe runs have [llength $a] and [llength $b] points"
    }
    set result {}
    foreach ra $a rb $b {
        lassign $ra frequency var vai iar iai
        lassign $rb other vbr vbi ibr ibi
        if {abs($frequency - $other) > 1e-6 * $frequency} {
            error "loop: the two probe runs differ in frequency at $frequency Hz"
        }
        set gain [loopgain::tian [list $var $vai] [list $iar $iai] [list $vbr $vbi] [list $ibr $ibi]]
        lappend result [list $frequency {*}$gain]
    }
    return $result
}

# the lowest crossover and the least margin of all crossings
proc loop::figures {found name} {
    set margin [loopgain::margin $found "loop: the $name loop has no unity crossing from 1 kHz to 1 GHz"]
    set lowest [lindex $found 0 0]
    foreach crossing $found {
        set lowest [expr {min($lowest, [lindex $crossing 0])}]
    }
    return [list $lowest $margin]
}

# runs the three loops on a netlist in folder; returns figures and the messages of loops that failed
proc loop::measure {folder header text {powerup 0}} {
    variable specification
    set values [bench $specification]
    file mkdir $folder
    set copy [broken $text]
    set out [open [file join $folder broken.spice] w]
    puts -nonewline $out $copy
    close $out
    set out [open [file join $folder loop.spice] w]
    puts -nonewline $out [deck $header [file join $folder broken.spice] $values $powerup]
    close $out
    set out [open [file join $folder .spiceinit] w]
    puts $out "set ngbehavior=hsa\nset ng_nomodcheck\nset num_threads=1"
    close $out
    file delete [file join $folder live.txt]
    foreach loop {main cm iq} {
        foreach run {a b} {
            file delete [file join $folder ${loop}_$run.txt]
        }
    }
    if {[catch {exec sh -c "cd [list $folder] && ngspice -b loop.spice > loop.log 2>&1"} message]} {
        error "loop: ngspice failed: $message"
    }
    set in [open [file join $folder loop.log]]
    set log [read $in]
    close $in
    if {[regexp -line {^(Error|.*fatal).*$} $log line]} {
        error "loop: ngspice reported: $line"
    }

    set figures [dict create]
    set messages {}
    foreach loop {main cm iq} name {main common-mode quiescent-current} figure {pm_deg cm_pm_deg iq_pm_deg} {
        if {[catch {
            set gain [tian [read_data [file join $folder ${loop}_a.txt]] [read_data [file join $folder ${loop}_b.txt]]]
            lassign [figures [loopgain::crossings $gain] $name] lowest margin
            if {$loop eq "main"} {
                dict set figures ugf_mhz [expr {$lowest / 1e6}]
            }
            dict set figures $figure $margin
        } message]} {
            lappend messages $message
        }
    }
    return [list $figures $messages]
}

proc loop::main {} {
    global env
    variable predicted
    foreach name {SIGNOFF_NETLIST SIGNOFF_HEADER SIGNOFF_DIR} {
        if {![info exists env($name)]} {
            puts stderr "loop: $name is not set"
            exit 2
        }
    }
    set in [open $env(SIGNOFF_NETLIST)]
    set text [read $in]
    close $in
    # a DC solution from vocm that lands in the dead state is taken again from a power-up, and only a live one is
    # measured
    foreach powerup {0 1} {
        if {[catch {measure $env(SIGNOFF_DIR) $env(SIGNOFF_HEADER) $text $powerup} result]} {
            puts stderr $result
            exit 1
        }
        if {![catch {live::gate $env(SIGNOFF_DIR) [array get env] $predicted 0} message]} {
            break
        }
        puts stderr $message
        if {$powerup || ![string match "live: the amplifier is dead at *" $message]} {
            exit 1
        }
        puts stderr "loop: the DC solution is taken again from a power-up transient"
    }
    lassign $result figures messages
    dict for {name value} $figures {
        puts [format "%s = %.4f" $name $value]
    }
    # a loop with no crossing leaves its figure out, so its row fails; anything else is a failed run
    set status 0
    foreach message $messages {
        puts stderr $message
        if {![string match "loop: the * loop has no unity crossing*" $message]} {
            set status 1
        }
    }
    exit $status
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    loop::main
}
