package require tcltest
tcltest::configure {*}$argv

set root [file normalize [file join [file dirname [info script]] ..]]
set cases [file join $root build cases]
set check [file join $root checks layout_rules.py]

if {![info exists env(PYTHON_EXE)] || $env(PYTHON_EXE) eq ""} {
    puts stderr "PYTHON_EXE is not set: no Python with the klayout module"
    exit 1
}
set python $env(PYTHON_EXE)

if {[catch {exec $python [file join $root tests cases make_layout_cases.py] $cases 2>@1} message]} {
    puts stderr "make_layout_cases.py failed: $message"
    exit 1
}

# exit status and merged output of one run of the check
proc run {args} {
    global python check
    set status 0
    if {[catch {exec $python $check {*}$args 2>@1} output options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            return "error $output"
        }
        set status [lindex $code 2]

        # exec appends this line to the output of a child that exits non-zero
        regsub {\nchild process exited abnormally$} $output {} output
    }
    return "$status $output"
}

proc case {name args} {
    global cases
    set arguments [list --cell input_pair --group gate_a,gate_b {*}$args]
    return [run [file join $cases $name.gds] {*}$arguments]
}

# passing groups
tcltest::test pmos-pass {pmos group with every rule met} -body {
    case pmos_pass
} -match glob -result {0 input_pair gate_a,gate_b: pass, centroids 0.0 nm apart
layout rules: pass}

tcltest::test nmos-pass {nmos group with p-tap ring} -body {
    case nmos_pass
} -match glob -result {0 input_pair gate_a,gate_b: pass, centroids 0.0 nm apart
layout rules: pass}

tcltest::test centroid-5 {5 nm apart, inside the limit} -body {
    case centroid_5
} -match glob -result {0 input_pair gate_a,gate_b: pass, centroids 5.0 nm apart
layout rules: pass}

tcltest::test pass-verbose {every rule printed on request} -body {
    case pmos_pass --verbose
} -match glob -result {0 *guard ring: pass*dummy: pass*centroid: pass*layout rules: pass}

tcltest::test pass-quiet {no rule name on a clean layout} -body {
    set output [case pmos_pass]
    list [string match *guard* $output] [string match *dummy* $output]
} -result {0 0}

# guard ring
tcltest::test ring-gap {ring with a gap} -body {
    case ring_gap
} -match glob -result {1 input_pair gate_a,gate_b guard ring: FAIL no closed n-tap guard ring*
layout rules: FAIL (1)}

tcltest::test ring-type {p-tap ring around pmos} -body {
    case ring_wrong_type
} -match glob -result {1 input_pair gate_a,gate_b guard ring: FAIL guard ring around the group is p-tap*
layout rules: FAIL (1)}

# dummies
tcltest::test dummy-row1-left {row 1 without its left dummy} -body {
    case row1_left_dummy
} -match glob -result {1 input_pair gate_a,gate_b dummy: FAIL row 1 left end has no dummy
layout rules: FAIL (1)}

tcltest::test dummy-row2-right {row 2 without its right dummy} -body {
    case row2_right_dummy
} -match glob -result {1 input_pair gate_a,gate_b dummy: FAIL row 2 right end has no dummy
layout rules: FAIL (1)}

tcltest::test dummy-far {row 1 right dummy 2.5 pitches out} -body {
    case dummy_far
} -match glob -result {1 input_pair gate_a,gate_b dummy: FAIL row 1 right end has no dummy
layout rules: FAIL (1)}

# centroid
tcltest::test centroid-x15 {A 15 nm off in +x} -body {
    case centroid_x15
} -match glob -result {1 input_pair gate_a,gate_b centroid: FAIL * 15.0 nm apart, limit 10 nm
layout rules: FAIL (1)}

tcltest::test centroid-y15 {A 15 nm off in -y} -body {
    case centroid_y15
} -match glob -result {1 input_pair gate_a,gate_b centroid: FAIL * 15.0 nm apart, limit 10 nm
layout rules: FAIL (1)}

# inputs that stop the check
tcltest::test nets-absent {group whose nets are absent} -body {
    run [file join $cases pmos_pass.gds] --cell input_pair --group vinp,vinn
} -match glob -result {2 *cannot run: group vinp,vinn: no finger on net vinp*}

tcltest::test net-b-absent {group whose B net is absent} -body {
    run [file join $cases pmos_pass.gds] --cell input_pair --group gate_a,vinn
} -match glob -result {2 *no finger on net vinn*}

tcltest::test nets-shorted {A and B on one net} -body {
    case shorted
} -match glob -result {2 *cannot run: group gate_a,gate_b: nets gate_a and gate_b are shorted*}

tcltest::test cell-missing {cell not in the file} -body {
    case pmos_pass --cell other
} -match glob -result {2 *cannot run: *no cell other*}

tcltest::test file-missing {file not written} -body {
    case absent
} -match glob -result {2 *cannot run: *absent.gds: no such file*}

tcltest::test file-garbled {bytes that are not GDS} -body {
    case garbled
} -match glob -result {2 *cannot run: *garbled.gds: not a GDS file*}

tcltest::test file-truncated {GDS cut short} -body {
    case truncated
} -match glob -result {2 *cannot run: *truncated.gds: unreadable GDS*}

tcltest::test no-arguments {no arguments} -body {
    run
} -match glob -result {2 *usage: layout_rules.py*required*}

set failed $tcltest::numTests(Failed)
tcltest::cleanupTests
exit [expr {$failed > 0}]
