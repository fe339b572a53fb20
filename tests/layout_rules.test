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

# a group on one gate net, named by its drains
proc sinks {name args} {
    global cases
    set arguments [list --cell sinks --drains drain_a,drain_b {*}$args]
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

# nmos pair: p-tap ring on the substrate
tcltest::test nmos-ring-gap {nmos ring with a gap} -body {
    case nmos_ring_gap
} -match glob -result {1 input_pair gate_a,gate_b guard ring: FAIL no closed p-tap guard ring*
layout rules: FAIL (1)}

tcltest::test nmos-ring-type {n-tap ring in its own n-well around nmos} -body {
    case nmos_ring_wrong_type
} -match glob -result {1 input_pair gate_a,gate_b guard ring: FAIL guard ring around the group is n-tap, p-substrate needs p-tap
layout rules: FAIL (1)}

tcltest::test nmos-dummy-row1-right {nmos row 1 without its right dummy} -body {
    case nmos_row1_right_dummy
} -match glob -result {1 input_pair gate_a,gate_b dummy: FAIL row 1 right end has no dummy
layout rules: FAIL (1)}

tcltest::test nmos-centroid-10 {nmos A 10 nm off, on the limit} -body {
    case nmos_centroid_10
} -match glob -result {0 input_pair gate_a,gate_b: pass, centroids 10.0 nm apart
layout rules: pass}

tcltest::test nmos-centroid-11 {nmos A 11 nm off} -body {
    case nmos_centroid_11
} -match glob -result {1 input_pair gate_a,gate_b centroid: FAIL * 11.0 nm apart, limit 10 nm
layout rules: FAIL (1)}

# groups named by their drains
tcltest::test drains-pmos-pass {pmos pair named by its drains} -body {
    case pmos_pass --drains drain_a,drain_b
} -match glob -result {0 input_pair gate_a,gate_b: pass, centroids 0.0 nm apart
input_pair drains drain_a,drain_b: pass, centroids 0.0 nm apart
layout rules: pass}

tcltest::test drains-pass {sinks on one gate with every rule met} -body {
    sinks sinks_pass --verbose
} -match glob -result {0 sinks drains drain_a,drain_b guard ring: pass
sinks drains drain_a,drain_b dummy: pass
sinks drains drain_a,drain_b centroid: pass
sinks drains drain_a,drain_b: pass, centroids 0.0 nm apart
layout rules: pass}

tcltest::test drains-gate-named {sinks with their gate named} -body {
    run [file join $cases sinks_pass.gds] --cell sinks --drains drain_a,drain_b,sink_gate
} -match glob -result {0 sinks drains drain_a,drain_b,sink_gate: pass, centroids 0.0 nm apart
layout rules: pass}

tcltest::test drains-dummy-on-drain {end dummies tied to the drains} -body {
    sinks sinks_dummy_on_drain
} -match glob -result {0 sinks drains drain_a,drain_b: pass, centroids 0.0 nm apart
layout rules: pass}

tcltest::test drains-ring-gap {sinks ring with a gap} -body {
    sinks sinks_ring_gap
} -match glob -result {1 sinks drains drain_a,drain_b guard ring: FAIL no closed p-tap guard ring*
layout rules: FAIL (1)}

tcltest::test drains-ring-type {n-tap ring around the sinks} -body {
    sinks sinks_ring_wrong_type
} -match glob -result {1 sinks drains drain_a,drain_b guard ring: FAIL guard ring around the group is n-tap*
layout rules: FAIL (1)}

tcltest::test drains-dummy-row2-left {sinks row 2 without its left dummy} -body {
    sinks sinks_row2_left_dummy
} -match glob -result {1 sinks drains drain_a,drain_b dummy: FAIL row 2 left end has no dummy
layout rules: FAIL (1)}

tcltest::test drains-centroid-10 {sinks A 10 nm off, on the limit} -body {
    sinks sinks_centroid_10
} -match glob -result {0 sinks drains drain_a,drain_b: pass, centroids 10.0 nm apart
layout rules: pass}

tcltest::test drains-centroid-11 {sinks A 11.3 nm off} -body {
    sinks sinks_centroid_11
} -match glob -result {1 sinks drains drain_a,drain_b centroid: FAIL * 11.3 nm apart, limit 10 nm
layout rules: FAIL (1)}

# a third device on the same gate at the row ends
tcltest::test triple-pass {third device between the pair and the dummies} -body {
    sinks triple_pass
} -match glob -result {0 sinks drains drain_a,drain_b: pass, centroids 0.0 nm apart
layout rules: pass}

tcltest::test triple-third-off-centre {only A and B are held to the centroid} -body {
    sinks triple_third_off_centre
} -match glob -result {0 sinks drains drain_a,drain_b: pass, centroids 0.0 nm apart
layout rules: pass}

tcltest::test triple-dummy-row1-left {third device is no dummy} -body {
    sinks triple_row1_left_dummy
} -match glob -result {1 sinks drains drain_a,drain_b dummy: FAIL row 1 left end has no dummy
layout rules: FAIL (1)}

tcltest::test triple-ring-gap {three devices, ring with a gap} -body {
    sinks triple_ring_gap
} -match glob -result {1 sinks drains drain_a,drain_b guard ring: FAIL no closed p-tap guard ring*
layout rules: FAIL (1)}

tcltest::test triple-centroid-11 {three devices, A 11 nm off} -body {
    sinks triple_centroid_11
} -match glob -result {1 sinks drains drain_a,drain_b centroid: FAIL * 11.0 nm apart, limit 10 nm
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

tcltest::test drain-absent {drain net absent} -body {
    sinks sinks_pass --drains drain_a,vout
} -match glob -result {2 *cannot run: group drain_a,vout: no finger has its drain on net vout*}

tcltest::test drains-shorted {drain_b labelled on drain_a} -body {
    sinks sinks_drains_shorted
} -match glob -result {2 *cannot run: group drain_a,drain_b: drains drain_a and drain_b are shorted*}

tcltest::test drains-one-net {A and B name one drain} -body {
    sinks sinks_pass --drains drain_a,drain_a
} -match glob -result {2 *cannot run: group drain_a,drain_a: A and B name one net*}

tcltest::test no-group {neither --group nor --drains} -body {
    run [file join $cases pmos_pass.gds] --cell input_pair
} -match glob -result {2 *usage: layout_rules.py*one --group or --drains is required*}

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
