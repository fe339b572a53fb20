# usage: tclsh tables/passives.tcl FOLDER
# res_high_po and cap_mim_m3_1 at the kit's typical, high and low passive sections
set folder [lindex $argv 0]
if {$folder eq ""} {
    puts stderr "usage: tclsh tables/passives.tcl FOLDER"
    exit 2
}
source [file join [file dirname [file dirname [file normalize [info script]]]] engine spice.tcl]
if {[catch {spice::library} library]} {
    puts stderr $library
    exit 1
}
set folder [file normalize $folder]

# the kit's sections with tt devices: typical, both high, both low
set sections {nominal tt high hh low ll}
set temperatures {-40 27 125}
set resistors {{0.69 20} {0.69 200} {1.41 5} {1.41 50} {2.85 2} {2.85 20}}
set capacitors {{5 5} {30 30}}

set rows {}
foreach {state section} $sections {
    set run [file join $folder run passives_$state]
    file mkdir $run
    set deck "res_high_po and cap_mim_m3_1, $state passives\n.lib $library $section\n"
    set index 0
    foreach size $resistors {
        lassign $size width length
        append deck "vr$index r$index 0 1\nxr$index r$index 0 0 sky130_fd_pr__res_high_po w=$width l=$length\n"
        incr index
    }
    set index 0
    foreach size $capacitors {
        lassign $size width length
        append deck "vc$index c$index 0 dc 0 ac 1\nxc$index c$index 0 sky130_fd_pr__cap_mim_m3_1 w=$width l=$length\n"
        incr index
    }
    append deck ".control\nforeach t $temperatures\n  option temp=\$t\n  op\n"
    for {set i 0} {$i < [llength $resistors]} {incr i} {
        append deck "  echo res \$t $i \$&i(vr$i)\n"
    }
    append deck "  ac lin 1 1meg 1meg\n"
    for {set i 0} {$i < [llength $capacitors]} {incr i} {
        append deck "  let c$i = imag(i(vc$i)) / (2 * pi * 1e6)\n  echo cap \$t $i \$&c$i\n"
    }
    append deck "  destroy all\nend\n.endc\n.end\n"
    if {[catch {spice::run $run passives $deck} log]} {
        puts stderr "the $state passives: $log"
        exit 1
    }
    set found 0
    foreach line [split $log \n] {
        lassign $line kind temp index value
        if {$kind ni {res cap}} {
            continue
        }
        if {![string is double -strict $value] || $value == 0} {
            puts stderr "garbled $state passives line: $line"
            exit 1
        }
        if {$kind eq "res"} {
            lassign [lindex $resistors $index] width length
            set value [expr {1.0 / abs($value)}]
            set device res_high_po
        } else {
            lassign [lindex $capacitors $index] width length
            set value [expr {abs($value)}]
            set device cap_mim_m3_1
        }
        lappend rows [join [list $state $temp $device $width $length [format %.6g $value]] \t]
        incr found
    }
    set expected [expr {[llength $temperatures] * ([llength $resistors] + [llength $capacitors])}]
    if {$found != $expected} {
        puts stderr "the $state passives run gave $found of $expected values"
        exit 1
    }
}

set out [open [file join $folder passives.tsv] w]
puts $out [join {state temp device w l value} \t]
puts $out [join $rows \n]
close $out
