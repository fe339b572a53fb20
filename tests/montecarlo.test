package require tcltest
tcltest::configure {*}$argv

set root [file normalize [file join [file dirname [info script]] ..]]
set scratch [file join $root build tests montecarlo]
source [file join $root benches montecarlo.tcl]
file delete -force $scratch
file mkdir $scratch

# sample folders as signoff writes them, one post log each; with cm values, each log also prints cm_err_mv
proc folder {name values {cm {}}} {
    global scratch
    set folder [file join $scratch $name]
    set sample 0
    foreach value $values {
        incr sample
        file mkdir [file join $folder tt_sample_$sample]
        set out [open [file join $folder tt_sample_$sample post.log] w]
        set text "Circuit: adc_driver offset bench\nvos_mv = $value\n"
        if {[llength $cm]} {
            append text "cm_err_mv = [lindex $cm [expr {$sample - 1}]]\n"
        }
        puts $out $text
        close $out
    }
    return $folder
}

tcltest::test montecarlo-1.1 {mean and sigma of known values: 1, 2, 3, 4 and 10 mV} -body {
    set result [montecarlo::statistics [montecarlo::samples [folder known {1 2 3 4 10}] 5]]
    list [dict get $result mean] [format %.6f [dict get $result sigma]] [dict get $result worst]
} -result {4.0 3.535534 {5 10}}

tcltest::test montecarlo-1.2 {the worst is the greatest magnitude, negative or positive, in both orders} -body {
    list [dict get [montecarlo::statistics {{1 -3.0} {2 2.9}}] worst] \
        [dict get [montecarlo::statistics {{1 2.9} {2 -3.0}}] worst] \
        [dict get [montecarlo::statistics {{1 3.0} {2 -2.9}}] worst] \
        [dict get [montecarlo::statistics {{1 -2.0} {2 2.0}}] worst]
} -result {{1 -3.0} {2 -3.0} {1 3.0} {1 -2.0}}

tcltest::test montecarlo-1.3 {ten samples sort by number, not by name} -body {
    lindex [montecarlo::samples [folder ten {1 2 3 4 5 6 7 8 9 -7.5}] 10] end
} -result {10 -7.5}

tcltest::test montecarlo-2.1 {a count other than the one asked for fails} -body {
    montecarlo::samples [folder three {1 2 3}] 4
} -returnCodes error -match glob -result {montecarlo: 3 samples in *three, 4 expected}

tcltest::test montecarlo-2.2 {a garbled value, a post log without it and a missing folder fail} -body {
    set garbled [folder garbled {1 nan}]
    set empty [folder empty {1 2}]
    set out [open [file join $empty tt_sample_2 post.log] w]
    puts $out "Circuit: adc_driver offset bench"
    close $out
    list [catch {montecarlo::samples $garbled 2} one] $one [catch {montecarlo::samples $empty 2} two] $two \
        [catch {montecarlo::samples [file join $scratch none] 2} three] [string match "montecarlo: no runs folder*" $three]
} -result {1 {montecarlo: garbled vos_mv 'nan' in sample 2} 1 {montecarlo: 0 vos_mv lines in sample 2, one expected} 1 1}

tcltest::test montecarlo-2.3 {a gap in the sample numbers fails, and one sample has no sigma} -body {
    set gap [folder gap {1 2 3}]
    file rename [file join $gap tt_sample_3] [file join $gap tt_sample_4]
    list [catch {montecarlo::samples $gap 3} one] [string match "*not numbered 1 to 3" $one] \
        [catch {montecarlo::statistics {{1 2.0}}} two] $two
} -result {1 1 1 {montecarlo: 1 samples, at least two are needed}}

tcltest::test montecarlo-3.1 {the signed common-mode error is read beside the offset: -20, 0 and 20 mV give mean 0 and sigma 20} -body {
    set folder [folder cm {1 2 3} {-20 0 20}]
    set result [montecarlo::statistics [montecarlo::samples $folder 3 cm_err_mv]]
    list [dict get $result mean] [dict get $result sigma] [dict get $result worst] \
        [lindex [montecarlo::samples $folder 3] 2 1]
} -result {0.0 20.0 {1 -20} 3}

tcltest::test montecarlo-3.2 {a sample without cm_err_mv or with a garbled one fails} -body {
    set none [folder cm_none {1 2}]
    set garbled [folder cm_garbled {1 2} {5 x}]
    list [catch {montecarlo::samples $none 2 cm_err_mv} one] $one [catch {montecarlo::samples $garbled 2 cm_err_mv} two] $two
} -result {1 {montecarlo: 0 cm_err_mv lines in sample 1, one expected} 1 {montecarlo: garbled cm_err_mv 'x' in sample 2}}

tcltest::test montecarlo-3.3 {the report prints the offset and the common-mode error, each with its worst sample} -body {
    set folder [folder report {1 -3} {4 -9}]
    set out [exec tclsh [file join $root benches montecarlo.tcl] $folder 2]
    list [regexp {^offset over 2 samples \(seeds 1 to 2\): mean -1.0000 mV, sigma 2.8284 mV, worst -3.0000 mV \(sample 2\)} $out] \
        [regexp {output common-mode error over 2 samples \(seeds 1 to 2\): mean -2.5000 mV, sigma 9.1924 mV, worst -9.0000 mV \(sample 2\)} $out]
} -result {1 1}

tcltest::cleanupTests
