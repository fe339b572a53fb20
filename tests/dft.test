package require tcltest
tcltest::configure {*}$argv

set root [file normalize [file join [file dirname [info script]] ..]]
set scratch [file join $root build tests dft]
source [file join $root benches dft.tcl]
file delete -force $scratch
file mkdir $scratch

set pi [expr {acos(-1.0)}]

# a coherent record of 512 points over 3 periods: the tone of amplitude 1 and tones given as {bin dBc phase}
proc record {tones {offset 0.0}} {
    global pi
    set values {}
    for {set n 0} {$n < 512} {incr n} {
        set x [expr {$offset + sin(2.0 * $pi * 3 * $n / 512 + 0.8135)}]
        foreach tone $tones {
            lassign $tone bin level phase
            set x [expr {$x + 10.0 ** ($level / 20.0) * sin(2.0 * $pi * $bin * $n / 512 + $phase)}]
        }
        lappend values $x
    }
    return $values
}

# a file as wrdata writes it with wr_singlescale and wr_vecnames
proc write_record {name values {header {time vd}} {step 2.9296875e-8}} {
    global scratch
    set path [file join $scratch $name]
    set out [open $path w]
    puts $out [format " %-15s %-15s" {*}$header]
    set n 0
    foreach x $values {
        puts $out [format "% .8e % .8e " [expr {3e-6 + $n * $step}] $x]
        incr n
    }
    close $out
    return $path
}

# line number of the file, counting the header as 1, replaced by text
proc replace_line {path number text} {
    set in [open $path]
    set lines [split [read $in] \n]
    close $in
    lset lines [expr {$number - 1}] $text
    set out [open $path w]
    puts -nonewline $out [join $lines \n]
    close $out
    return $path
}

proc failure {script} {
    if {![catch {uplevel 1 $script} message]} {
        return "no failure"
    }
    global scratch
    return [string map [list $scratch SCRATCH] $message]
}

proc near {value expected tolerance} {
    if {abs($value - $expected) <= $tolerance} {
        return near
    }
    return "$value, not within $tolerance of $expected"
}

tcltest::test dft-1.1 {a third harmonic at -70 dBc gives 70 dB within 0.1 dB} -body {
    set path [write_record third.txt [record {{9 -70 2.117}}]]
    near [dft::sfdr [dft::samples $path 512] 3] 70.0 0.1
} -result near

tcltest::test dft-2.1 {the larger of the second and third harmonics sets the figure, in both orders} -body {
    set figures {}
    foreach tones {{{6 -65 0.3} {9 -75 1.9}} {{6 -75 0.3} {9 -65 1.9}}} {
        lappend figures [near [dft::sfdr [record $tones] 3] 65.0 0.1]
    }
    set figures
} -result {near near}

tcltest::test dft-3.1 {a spur off the harmonics counts} -body {
    near [dft::sfdr [record {{9 -75 0.4} {47 -62 1.1}}] 3] 62.0 0.1
} -result near

tcltest::test dft-3.2 {a DC offset does not count} -body {
    near [dft::sfdr [record {{9 -70 0.4}} 0.25] 3] 70.0 0.1
} -result near

tcltest::test dft-3.3 {a spur above the fundamental fails} -body {
    failure {dft::sfdr [record {{47 3 1.1}}] 3}
} -match glob -result {dft: bin 47 (*) is not below the fundamental at bin 3 (*)}

tcltest::test dft-4.1 {a record one row short or one row long fails with both counts} -body {
    set values [record {{9 -70 2.117}}]
    list [failure {dft::samples [write_record short.txt [lrange $values 0 end-1]] 512}] \
        [failure {dft::samples [write_record long.txt [linsert $values end 0.5]] 512}]
} -result {{dft: SCRATCH/short.txt holds 511 samples, the specification asks for 512} {dft: SCRATCH/long.txt holds 513 samples, the specification asks for 512}}

tcltest::test dft-4.2 {a missing file fails} -body {
    failure {dft::samples [file join $scratch none.txt] 512}
} -result {dft: no samples at SCRATCH/none.txt}

tcltest::test dft-4.3 {a line with a field that is not a number fails with its line number} -body {
    set path [replace_line [write_record garbled.txt [record {}]] 101 " 5.90039062e-06  nan            "]
    failure {dft::samples $path 512}
} -match glob -result {dft: garbled line 101 in SCRATCH/garbled.txt: *nan*}

tcltest::test dft-4.4 {a header without vd fails} -body {
    failure {dft::samples [write_record header.txt [record {}] {time v(voutp)}] 512}
} -match glob -result {dft: SCRATCH/header.txt does not start with the columns time and vd*}

tcltest::test dft-4.5 {an uneven or falling time step fails} -body {
    set path [write_record uneven.txt [record {}]]
    replace_line $path 201 [format "% .8e % .8e " [expr {3e-6 + 199.0001 * 2.9296875e-8}] 0.5]
    list [failure {dft::samples $path 512}] \
        [failure {dft::samples [write_record falling.txt [record {}] {time vd} -2.9296875e-8] 512}]
} -match glob -result {{dft: uneven time step in SCRATCH/uneven.txt at line 201:*} {dft: the times in SCRATCH/falling.txt do not rise}}

tcltest::test dft-4.6 {a specification without the key, or with a non-number, fails} -body {
    set result {}
    foreach fft {{points 512} {points 512 periods three}} {
        set path [file join $scratch spec.tcl]
        set out [open $path w]
        puts $out "adc_driver \{tone_khz 200 fft \{$fft\}\}"
        close $out
        lappend result [failure {dft::specification $path}]
    }
    lappend result [failure {dft::specification [file join $scratch none.tcl]}]
} -result {{dft: garbled specification SCRATCH/spec.tcl, adc_driver fft has no periods} {dft: garbled specification SCRATCH/spec.tcl, adc_driver fft periods is not a positive whole number: three} {dft: no specification at SCRATCH/none.tcl}}

# the record of the project specification, from a behavioural tone with a third harmonic at -70 dBc
set record [dft::specification $dft::specification]
set points [dict get $record points]
set periods [dict get $record periods]
set tone 200e3
set sample [expr {double($periods) / ($points * $tone)}]
set folder [file join $scratch ngspice]
file mkdir $folder
set out [open [file join $folder .spiceinit] w]
puts $out "set num_threads=1"
close $out
set out [open [file join $folder tone.spice] w]
puts $out [join [list "tone with a third harmonic" \
    "b1 a 0 v = sin(2*pi*$tone*time) + 3.16227766e-4*sin(2*pi*3*$tone*time)" \
    "r1 a 0 1k" \
    ".control" \
    [format "tran %.10e %.10e 3e-6 %.10e" $sample [expr {3e-6 + ($points - 1) * $sample}] [expr {$sample / 20}]] \
    "linearize" "let vd = v(a)" \
    "set wr_singlescale" "set wr_vecnames" "wrdata fft.txt vd" \
    "set specwindow=rectangular" "fft vd" "let m = mag(vd)" \
    "let fundamental = m\[$periods\]" "let m\[0\] = 0" "let m\[$periods\] = 0" \
    "let sfdr = 20 * log10(fundamental / vecmax(m))" "print sfdr" \
    ".endc" ".end"] \n]
close $out
set ran [expr {![catch {exec sh -c "cd [list $folder] && ngspice -b tone.spice > tone.log 2>&1"} ngspice]}]

proc spice_sfdr {} {
    global folder
    set in [open [file join $folder tone.log]]
    set log [read $in]
    close $in
    if {![regexp -line {^sfdr = (\S+)$} $log -> figure]} {
        error "no sfdr in tone.log"
    }
    return $figure
}

tcltest::test dft-5.1 {on ngspice's linearized record both the DFT and ngspice's fft give 70 dB and agree within 0.05 dB} -body {
    if {!$ran} {
        error "ngspice failed: $ngspice"
    }
    set ours [dft::sfdr [dft::samples [file join $folder fft.txt] $points] $periods]
    set theirs [spice_sfdr]
    puts [format "dft %.5f dB, ngspice fft %.5f dB" $ours $theirs]
    list [near $ours 70.0 0.1] [near $theirs 70.0 0.1] [near $ours $theirs 0.05]
} -result {near near near}

# the post script runs where signoff runs it: a live point at tt, 27 C, 3.3 V and the deck's figure beside the record
proc post_run {folder {iq ""}} {
    global root env
    set predicted [compare::prediction [file join $root build design adc_driver.predicted.tcl]]
    if {$iq eq ""} {
        set iq [live::expected $predicted tt 27 3.3]
    }
    set out [open [file join $folder live.txt] w]
    puts $out "iq_ua = $iq"
    close $out
    set out [open [file join $folder figures.txt] w]
    puts $out "sfdr_db = 7.000000e+01"
    close $out
    array set env [list SIGNOFF_DIR $folder SIGNOFF_CORNER tt SIGNOFF_TEMP 27 SIGNOFF_VDD 3.3]
    set status [catch {exec tclsh [file join $root benches dft.tcl]} output]
    unset env(SIGNOFF_DIR) env(SIGNOFF_CORNER) env(SIGNOFF_TEMP) env(SIGNOFF_VDD)
    return [list $status $output]
}

tcltest::test dft-6.1 {run as a script on the ngspice folder of a live run it prints the deck's figure and its own} -body {
    lassign [post_run $folder] status output
    lassign [split $output \n] first second
    list $status $first [regexp {^sfdr_dft_db = (\d+\.\d{3})$} $second -> figure] [near $figure 70.0 0.1]
} -result {0 {sfdr_db = 7.000000e+01} 1 near}

tcltest::test dft-6.2 {run as a script on a live folder without a record it fails with a message} -body {
    set empty [file join $scratch empty]
    file mkdir $empty
    lassign [post_run $empty] status message
    list $status [string map [list $scratch SCRATCH] $message]
} -result {1 {dft: no samples at SCRATCH/empty/fft.txt}}

tcltest::test dft-6.3 {run as a script on a dead run it names the point and prints no figure} -body {
    lassign [post_run $folder 0.5] status message
    list $status [string match "live: the amplifier is dead at tt, 27 C, 3.3 V: *" $message] [regexp -line {^\w+ = } $message]
} -result {1 1 0}

tcltest::cleanupTests
