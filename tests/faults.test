package require tcltest
tcltest::configure {*}$argv

set root [file normalize [file join [file dirname [info script]] ..]]
set cases [file join $root tests cases faults]
set scratch [file join $root build tests faults]
set patches [lsort [glob -nocomplain -directory [file join $root tests faults] *.patch]]
file delete -force $scratch
file mkdir $scratch

# a dry run from the repository root: clean, or patch's exit status and every line
# besides the files it checked; --batch, as patch waits at a terminal for a file it cannot find
proc dry_run {path} {
    global root
    if {![file isfile $path]} {
        error "no patch at $path"
    }
    set status 0
    if {[catch {exec patch -p1 --dry-run -F0 -N --batch -d $root -i $path 2>@1} output options]} {
        set code [dict get $options -errorcode]
        if {[lindex $code 0] ne "CHILDSTATUS"} {
            error "patch cannot run: $output"
        }
        set status [lindex $code 2]
        regsub {\nchild process exited abnormally$} $output {} output
    }
    set said [lsearch -all -inline -not -regexp [split $output \n] {^checking file }]
    if {!$status && ![llength $said]} {
        return clean
    }
    return "exit $status: [join $said {; }]"
}

# whether the first line calls the patch a deliberate test bug
proc labelled {path} {
    if {![file isfile $path]} {
        error "no patch at $path"
    }
    set stream [open $path]
    set line [gets $stream]
    close $stream
    return [regexp -nocase {\mdeliberate test bug\M} $line]
}

proc scratch_patch {name text} {
    global scratch
    set path [file join $scratch $name.patch]
    set stream [open $path w]
    puts -nonewline $stream $text
    close $stream
    return $path
}

# every fault patch
tcltest::test patches-found {tests/faults holds patches} -body {
    expr {[llength $patches] > 0}
} -result 1

foreach patch $patches {
    set name [file rootname [file tail $patch]]
    tcltest::test apply-$name "$name applies with no offset and no fuzz" -body {
        dry_run $patch
    } -result clean
    tcltest::test label-$name "$name calls itself a deliberate test bug" -body {
        labelled $patch
    } -result 1
}

# the dry run on patches of tests/cases/faults/target.txt
tcltest::test case-clean {a patch of the file as kept applies} -body {
    dry_run [file join $cases clean.patch]
} -result clean

tcltest::test case-offset {a patch of an older file applies only 4 lines lower} -body {
    dry_run [file join $cases offset.patch]
} -result {exit 0: Hunk #1 succeeded at 5 (offset 4 lines).}

tcltest::test case-fuzz {a patch whose last context line differs needs fuzz} -body {
    dry_run [file join $cases fuzz.patch]
} -result {exit 1: Hunk #1 FAILED at 5.; 1 out of 1 hunk FAILED}

tcltest::test case-applied {a change the file already holds} -body {
    dry_run [file join $cases applied.patch]
} -result {exit 1: Reversed (or previously applied) patch detected!  Skipping patch.; 1 out of 1 hunk ignored}

tcltest::test case-absent-target {a patch of a file not in the tree} -body {
    dry_run [file join $cases absent_target.patch]
} -match glob -result {exit 1: can't find file to patch at input line 5;*No file to patch.  Skipping patch.;*}

tcltest::test case-garbled {a hunk cut short} -body {
    dry_run [file join $cases garbled.patch]
} -match glob -result {exit 2: *unexpected end of file in patch}

tcltest::test case-no-diff {a description with no diff under it} -body {
    dry_run [scratch_patch no_diff "deliberate test bug: output_n drops from 40 to 36 fingers.\n"]
} -match glob -result {exit 2: *Only garbage was found in the patch input.}

tcltest::test case-missing {a patch that is not there} -body {
    dry_run [file join $cases absent.patch]
} -returnCodes error -match glob -result {no patch at */absent.patch}

# the first line
tcltest::test case-label {the clean case calls itself a deliberate test bug} -body {
    labelled [file join $cases clean.patch]
} -result 1

tcltest::test case-unlabelled {a first line without the words} -body {
    labelled [file join $cases unlabelled.patch]
} -result 0

tcltest::test case-label-second-line {the words on the second line only} -body {
    labelled [scratch_patch second_line "output_n drops from 40 to 36 fingers,\na deliberate test bug.\n"]
} -result 0

tcltest::test case-label-empty {an empty patch} -body {
    labelled [scratch_patch empty ""]
} -result 0

tcltest::test case-label-missing {a patch that is not there} -body {
    labelled [file join $cases absent.patch]
} -returnCodes error -match glob -result {no patch at */absent.patch}

tcltest::cleanupTests
