source [file join [file dirname [file dirname [file normalize [info script]]]] engine spice.tcl]
source [file join [file dirname [file normalize [info script]]] live.tcl]

namespace eval dft {
    variable specification [file join [file dirname [file dirname [file normalize [info script]]]] spec adc_driver.tcl]
}

# the record of the fft bench: N points over M whole periods of the tone
proc dft::specification {path} {
    set spec [spice::specification $path dft]
    if {[catch {dict get $spec fft} fft] || [catch {dict size $fft}]} {
        error "dft: garbled specification $path, no adc_driver fft dict"
    }
    set values [dict create]
    foreach key {points periods} {
        if {![dict exists $fft $key]} {
            error "dft: garbled specification $path, adc_driver fft has no $key"
        }
        set value [dict get $fft $key]
        if {![string is entier -strict $value] || $value <= 0} {
            error "dft: garbled specification $path, adc_driver fft $key is not a positive whole number: $value"
        }
        dict set values $key [expr {$value}]
    }
    dict with values {}
    if {2 * $periods >= $points} {
        error "dft: garbled specification $path, $periods periods in $points points are above Nyquist"
    }
    if {[common $points $periods] != 1} {
        error "dft: garbled specification $path, $points points and $periods periods share a factor"
    }
    return $values
}

proc dft::common {a b} {
    while {$b} {
        lassign [list $b [expr {$a % $b}]] a b
    }
    return $a
}

# plain decimal numbers only; string is double would also take nan and inf
proc dft::number {field} {
    return [regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $field]
}

# half a unit in the last printed digit of a field
proc dft::resolution {field} {
    regexp {^[-+]?[0-9]*\.?([0-9]*)(?:[eE]([-+]?[0-9]+))?$} $field -> decimals exponent
    if {$exponent eq ""} {
        set exponent 0
    }
    return [expr {0.5 * 10.0 ** (int($exponent) - [string length $decimals])}]
}

# the vd samples of a wrdata file of time and vd, checked for count and an even time step
proc dft::samples {path points} {
    if {![file readable $path]} {
        error "dft: no samples at $path"
    }
    set in [open $path]
    set lines [split [string trimright [read $in]] \n]
    close $in

    set header [regexp -all -inline {\S+} [lindex $lines 0]]
    if {$header ne {time vd}} {
        error "dft: $path does not start with the columns time and vd: [string trim [lindex $lines 0]]"
    }

    set times {}
    set values {}
    set number 1
    foreach line [lrange $lines 1 end] {
        incr number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] != 2 || ![number [lindex $fields 0]] || ![number [lindex $fields 1]]} {
            error "dft: garbled line $number in $path: $line"
        }
        lappend times [lindex $fields 0]
        lappend values [expr {double([lindex $fields 1])}]
    }
    if {[llength $values] != $points} {
        error "dft: $path holds [llength $values] samples, the specification asks for $points"
    }

    # each step may be off by the rounding of its two printed times as well: at 8 decimals and
    # 18 us that alone is a few ppm of a 29 ns step, more than the 1 ppm allowed.
    set mean [expr {([lindex $times end] - [lindex $times 0]) / ($points - 1)}]
    if {$mean <= 0} {
        error "dft: the times in $path do not rise"
    }
    for {set i 1} {$i < $points} {incr i} {
        set before [lindex $times [expr {$i - 1}]]
        set after [lindex $times $i]
        set allowed [expr {1e-6 * $mean + [resolution $before] + [resolution $after]}]
        if {abs($after - $before - $mean) > $allowed} {
            error "dft: uneven time step in $path at line [expr {$i + 2}]: [expr {$after - $before}] s against a mean of $mean s"
        }
    }
    return $values
}

# magnitudes of bins 0 to N/2 by the direct sum
proc dft::magnitudes {values} {
    set points [llength $values]
    set cosines {}
    set sines {}
    for {set n 0} {$n < $points} {incr n} {
        set angle [expr {2.0 * acos(-1.0) * $n / $points}]
        lappend cosines [expr {cos($angle)}]
        lappend sines [expr {sin($angle)}]
    }
    set result {}
    for {set k 0} {$k <= $points / 2} {incr k} {
        set real 0.0
        set imaginary 0.0
        set index 0
        foreach x $values {
            set real [expr {$real + $x * [lindex $cosines $index]}]
            set imaginary [expr {$imaginary - $x * [lindex $sines $index]}]
            set index [expr {($index + $k) % $points}]
        }
        lappend result [expr {hypot($real, $imaginary)}]
    }
    return $result
}

# the fundamental at bin M against the largest other bin, DC left out
proc dft::sfdr {values periods} {
    set points [llength $values]
    if {$periods < 1 || 2 * $periods >= $points} {
        error "dft: $periods periods do not fit $points samples"
    }
    set bins [magnitudes $values]
    set fundamental [lindex $bins $periods]
    set spur 0.0
    set at 0
    for {set k 1} {$k < [llength $bins]} {incr k} {
        if {$k != $periods && [lindex $bins $k] > $spur} {
            set spur [lindex $bins $k]
            set at $k
        }
    }
    if {$fundamental <= 0} {
        error "dft: the fundamental at bin $periods is zero"
    }
    if {$spur >= $fundamental} {
        error "dft: bin $at ($spur) is not below the fundamental at bin $periods ($fundamental)"
    }
    # a spotless record has no spur to measure against
    if {$spur <= 0} {
        error "dft: no spur above zero, the record is too clean to measure"
    }
    return [expr {20.0 * log10($fundamental / $spur)}]
}

proc dft::main {} {
    global env
    variable specification
    if {![info exists env(SIGNOFF_DIR)]} {
        puts stderr "dft: SIGNOFF_DIR is not set"
        exit 2
    }
    set lines [live::main]
    if {[catch {
        set record [dft::specification $specification]
        set values [samples [file join $env(SIGNOFF_DIR) fft.txt] [dict get $record points]]
        set figure [sfdr $values [dict get $record periods]]
    } message]} {
        puts stderr $message
        exit 1
    }
    puts [join $lines \n]
    puts [format "sfdr_dft_db = %.3f" $figure]
    exit 0
}

if {[info exists argv0] && [file normalize $argv0] eq [file normalize [info script]]} {
    dft::main
}
