package require tcltest
tcltest::configure {*}$argv

set root [file normalize [file join [file dirname [info script]] ..]]
set cases [file join $root tests cases]
set scratch [file join $root build tests symmetry]
set check [file join $root checks symmetry.tcl]
file delete -force $scratch
file mkdir $scratch

# exit status and merged output of one run of the check
proc run {args} {
    global check
    set status 0
    if {[catch {exec [info nameofexecutable] $check {*}$args 2>@1} output options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            return "error $output"
        }
        set status [lindex $code 2]
        regsub {\nchild process exited abnormally$} $output {} output
    }
    return "$status $output"
}

proc pair {name args} {
    global cases
    return [run [file join $cases symmetry_$name.spice] --gates vinp,vinn --drains first_p,first_n {*}$args]
}

proc scratch_netlist {name text} {
    global scratch
    set path [file join $scratch $name.spice]
    set stream [open $path w]
    puts -nonewline $stream $text
    close $stream
    return $path
}

# symmetric
tcltest::test pass {symmetric pair} -body {
    pair pass
} -result {0 coupling vinp-first_n 5.000 fF, vinn-first_p 5.000 fF, ratio 1.000: pass
load first_p 100.000 fF, first_n 100.000 fF, ratio 1.000: pass
symmetry: pass}

tcltest::test drains-only {common gate: drains alone, no coupling figure} -body {
    run [file join $cases symmetry_pass.spice] --drains first_p,first_n
} -result {0 load first_p 100.000 fF, first_n 100.000 fF, ratio 1.000: pass
symmetry: pass}

tcltest::test case-blind {spice names in upper case} -body {
    run [file join $cases symmetry_pass.spice] --gates VINP,VinN --drains First_P,FIRST_N
} -match glob -result {0 coupling vinp-first_n 5.000 fF*symmetry: pass}

# gate to drain coupling
tcltest::test coupling-a-past {vinp to first_n 10.1 % high} -body {
    pair coupling_a_past
} -result {1 coupling vinp-first_n 5.505 fF, vinn-first_p 5.000 fF, ratio 1.101: FAIL past 1.10
load first_p 100.000 fF, first_n 100.505 fF, ratio 1.005: pass
symmetry: FAIL (1)}

tcltest::test coupling-b-past {vinn to first_p 10.1 % high} -body {
    pair coupling_b_past
} -result {1 coupling vinp-first_n 5.000 fF, vinn-first_p 5.505 fF, ratio 1.101: FAIL past 1.10
load first_p 100.505 fF, first_n 100.000 fF, ratio 1.005: pass
symmetry: FAIL (1)}

tcltest::test coupling-a-inside {vinp to first_n 9.9 % high} -body {
    pair coupling_a_inside
} -match glob -result {0 coupling vinp-first_n 5.495 fF, vinn-first_p 5.000 fF, ratio 1.099: pass*symmetry: pass}

tcltest::test coupling-b-inside {vinn to first_p 9.9 % high} -body {
    pair coupling_b_inside
} -match glob -result {0 coupling vinp-first_n 5.000 fF, vinn-first_p 5.495 fF, ratio 1.099: pass*symmetry: pass}

tcltest::test coupling-limit {exactly 10 % passes} -body {
    pair coupling_limit
} -match glob -result {0 coupling vinp-first_n 5.500 fF, vinn-first_p 5.000 fF, ratio 1.100: pass*symmetry: pass}

# drain load
tcltest::test load-a-past {first_p loaded 10.1 % more} -body {
    pair load_a_past
} -result {1 coupling vinp-first_n 5.000 fF, vinn-first_p 5.000 fF, ratio 1.000: pass
load first_p 110.100 fF, first_n 100.000 fF, ratio 1.101: FAIL past 1.10
symmetry: FAIL (1)}

tcltest::test load-b-past {first_n loaded 10.1 % more} -body {
    pair load_b_past
} -result {1 coupling vinp-first_n 5.000 fF, vinn-first_p 5.000 fF, ratio 1.000: pass
load first_p 100.000 fF, first_n 110.100 fF, ratio 1.101: FAIL past 1.10
symmetry: FAIL (1)}

tcltest::test load-a-inside {first_p loaded 9.9 % more} -body {
    pair load_a_inside
} -match glob -result {0 *load first_p 109.900 fF, first_n 100.000 fF, ratio 1.099: pass
symmetry: pass}

tcltest::test load-b-inside {first_n loaded 9.9 % more} -body {
    pair load_b_inside
} -match glob -result {0 *load first_p 100.000 fF, first_n 109.900 fF, ratio 1.099: pass
symmetry: pass}

tcltest::test load-past-drains-only {common gate form still fails on the load} -body {
    run [file join $cases symmetry_load_b_past.spice] --drains first_p,first_n
} -result {1 load first_p 100.000 fF, first_n 110.100 fF, ratio 1.101: FAIL past 1.10
symmetry: FAIL (1)}

# pieces of one net
tcltest::test pieces {pieces NET__N summed into NET} -body {
    pair pieces
} -result {0 coupling vinp-first_n 5.000 fF, vinn-first_p 5.000 fF, ratio 1.000: pass
load first_p 100.000 fF, first_n 100.000 fF, ratio 1.000: pass
symmetry: pass}

# by hand: vinp-first_n = 2.1 + 0.4 = 2.5 fF, vinn-first_p = 2.4 fF, 2.5 / 2.4 = 1.042;
# first_p = 2.4 (vinn) + 10 (vss, 0.01p) + 3.5 (tail) + 1 (vinp, continued line) = 16.9 fF,
# first_n = 2.5 (vinp) + 12.5 (vss) + 1.5 (tail) = 16.5 fF, 16.9 / 16.5 = 1.024;
# drain to drain (4f) and first_p__1 to first_p__2 (7f) count in neither
tcltest::test hand {sums worked by hand} -body {
    pair hand
} -result {0 coupling vinp-first_n 2.500 fF, vinn-first_p 2.400 fF, ratio 1.042: pass
load first_p 16.900 fF, first_n 16.500 fF, ratio 1.024: pass
symmetry: pass}

# the 76-finger input pair as signoff extract wrote it; Magic's own flat.ext of that run holds
# cap gate_a drain_b 8702.29 aF and cap gate_b drain_a 3259.44 aF, and for each drain
# 18054.8 (well) + 80099.1 (source) + 29484 or 24041.1 (own gate) + 3259.44 or 8702.29 = 130897 aF
tcltest::test input-pair {extracted input pair against Magic's .ext} -body {
    run [file join $cases symmetry_input_pair.spice] --gates gate_a,gate_b --drains drain_a,drain_b
} -result {1 coupling gate_a-drain_b 8.702 fF, gate_b-drain_a 3.259 fF, ratio 2.670: FAIL past 1.10
load drain_a 130.897 fF, drain_b 130.897 fF, ratio 1.000: pass
symmetry: FAIL (1)}

tcltest::test one-side-zero {coupling on one side only} -body {
    run [scratch_netlist one_side "C0 ga db 1f\nC1 da vss 5f\nC2 db vss 5f\nC3 gb vss 2f\n"] --gates ga,gb --drains da,db
} -match glob -result {1 *ratio inf: FAIL past 1.10*}

# one coupling absent
tcltest::test coupling-a-alone {vinp to first_n 5 fF, vinn to first_p none} -body {
    pair coupling_a_alone
} -result {1 coupling vinp-first_n 5.000 fF, vinn-first_p 0.000 fF, ratio inf: FAIL past 1.10
load first_p 95.000 fF, first_n 100.000 fF, ratio 1.053: pass
symmetry: FAIL (1)}

tcltest::test coupling-b-alone {vinn to first_p 5 fF, vinp to first_n none} -body {
    pair coupling_b_alone
} -result {1 coupling vinp-first_n 0.000 fF, vinn-first_p 5.000 fF, ratio inf: FAIL past 1.10
load first_p 100.000 fF, first_n 95.000 fF, ratio 1.053: pass
symmetry: FAIL (1)}

# a negative coupling against none is no match
tcltest::test coupling-negative {ga to db -1 fF, gb to da none} -body {
    run [scratch_netlist negative "C0 ga db -1f\nC1 da vss 5f\nC2 db vss 5f\nC3 gb vss 2f\n"] --gates ga,gb --drains da,db
} -match glob -result {1 coupling ga-db -1.000 fF, gb-da 0.000 fF, ratio inf: FAIL past 1.10*}

# inputs that stop the check
tcltest::test file-missing {netlist not written} -body {
    run [file join $scratch absent.spice] --drains first_p,first_n
} -match glob -result {1 symmetry: cannot run: *absent.spice: no such file}

tcltest::test garbled-line {capacitor with no value} -body {
    pair garbled_line
} -match glob -result {1 symmetry: cannot run: *line 11: cannot read the capacitor: C6 first_p vss}

tcltest::test garbled-value {capacitor value that is no number} -body {
    pair garbled_value
} -match glob -result {1 symmetry: cannot run: *line 11: capacitor value 1.5.2e-14 is not a number*}

tcltest::test net-missing {named gate not in the netlist} -body {
    run [file join $cases symmetry_pass.spice] --gates vinp,vin_n --drains first_p,first_n
} -match glob -result {1 symmetry: cannot run: *no net vin_n in the netlist}

tcltest::test drain-missing {named drain not in the netlist} -body {
    run [file join $cases symmetry_pass.spice] --drains first_p,out_n
} -match glob -result {1 symmetry: cannot run: *no net out_n in the netlist}

tcltest::test no-capacitors {schematic netlist with no parasitics} -body {
    pair no_caps
} -match glob -result {1 symmetry: cannot run: *no capacitor in the netlist*}

tcltest::test no-couplings {capacitors, but none from a gate to the opposite drain} -body {
    pair no_couplings
} -match glob -result {1 symmetry: cannot run: *symmetry_no_couplings.spice: no capacitor from vinp to first_n nor from vinn to first_p, no coupling to compare}

tcltest::test no-couplings-drains-only {the same netlist judged on its loads alone} -body {
    run [file join $cases symmetry_no_couplings.spice] --drains first_p,first_n
} -result {0 load first_p 95.000 fF, first_n 95.000 fF, ratio 1.000: pass
symmetry: pass}

tcltest::test drain-bare {a drain with no capacitor} -body {
    run [scratch_netlist bare "X0 s g da b nfet\nX1 s g db b nfet\nC0 da vss 5f\n"] --drains da,db
} -match glob -result {1 symmetry: cannot run: *no capacitor on drain db}

tcltest::test drain-bare-first {the first drain with no capacitor} -body {
    run [scratch_netlist bare_first "X0 s g da b nfet\nX1 s g db b nfet\nC0 db vss 5f\n"] --drains da,db
} -match glob -result {1 symmetry: cannot run: *no capacitor on drain da}

tcltest::test no-loads {each drain's only capacitor is the one to the other drain} -body {
    run [file join $cases symmetry_no_loads.spice] --drains first_p,first_n
} -match glob -result {1 symmetry: cannot run: *symmetry_no_loads.spice: no capacitor on drain first_p nor on drain first_n}

tcltest::test drain-bare-gates {a bare drain stops the check before any coupling is shown} -body {
    run [scratch_netlist bare_gates "X0 s ga da b nfet\nC0 ga db 1f\nC1 db vss 5f\nC2 gb vss 2f\n"] --gates ga,gb --drains da,db
} -match glob -result {1 symmetry: cannot run: *no capacitor on drain da}

tcltest::test continuation-first {continuation with nothing before it} -body {
    run [scratch_netlist continuation "+ 1f\nC0 da vss 5f\n"] --drains da,vss
} -match glob -result {1 symmetry: cannot run: *line 1: continuation*}

tcltest::test one-drain {--drains with one net} -body {
    run [file join $cases symmetry_pass.spice] --drains first_p
} -match glob -result {1 symmetry: cannot run: --drains first_p: give two nets as A,B}

tcltest::test gates-alone {--gates without --drains} -body {
    run [file join $cases symmetry_pass.spice] --gates vinp,vinn
} -match glob -result {1 symmetry: cannot run: --drains is required*}

tcltest::test no-arguments {no arguments} -body {
    run
} -match glob -result {1 symmetry: cannot run: usage: *}

# a listed miss

proc pending {name text} {
    global scratch
    set path [file join $scratch $name.pending]
    set stream [open $path w]
    puts $stream $text
    close $stream
    return $path
}

tcltest::test symmetry-listed-1 {a failure listed as rimfire:symmetry:NAME is reported and passes} -body {
    lindex [split [pair coupling_a_past --name pair --pending [pending listed "rimfire:symmetry:pair  the gate tracks differ"]] \n] end
} -result {symmetry: FAIL (1), listed as rimfire:symmetry:pair}

tcltest::test symmetry-listed-2 {a pass that the list still holds fails, and so does a failure listed under another name} -body {
    set path [pending listed_other "rimfire:symmetry:pair  the gate tracks differ"]
    list [lindex [pair pass --name pair --pending $path] 0] [lindex [pair coupling_a_past --name other --pending $path] 0]
} -result {1 1}

tcltest::test symmetry-listed-3 {a listed row without a reason, a missing list and a name without a list fail} -body {
    list [string match "1 *gives no reason*" [pair coupling_a_past --name pair --pending [pending bare "rimfire:symmetry:pair"]]] \
        [string match "1 *no pending list*" [pair coupling_a_past --name pair --pending [file join $scratch none.pending]]] \
        [string match "1 *go together*" [pair pass --name pair]]
} -result {1 1 1}

set failed $tcltest::numTests(Failed)
tcltest::cleanupTests
exit [expr {$failed > 0}]
