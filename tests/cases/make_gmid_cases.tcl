# usage: tclsh tests/cases/make_gmid_cases.tcl FOLDER
# writes small synthetic gm/ID tables and Pelgrom fits, good and damaged, for tests/gmid.test
set folder [lindex $argv 0]
if {$folder eq ""} {
    puts stderr "usage: tclsh tests/cases/make_gmid_cases.tcl FOLDER"
    exit 2
}
set columns {temp l vds vsb vgs id gm gds gmb cgg cgs cgd cdb vth vdsat}

# gm/ID rises to its peak at the second point, then falls; the second table falls from the start
set shapes {
    nfet_g5v0d10v5 {10 20 15 5}
    pfet_g5v0d10v5 {20 10 8 4}
}

# gds is the true slope of id in vds, so the Hermite curve along vds is the straight line
proc row {temp l vds vsb index vgs ratio} {
    set id [expr {1e-6 * ($index + 1) * (1 + $vds) * (1 + $vsb) * (1 + $temp / 100.0) / $l}]
    set gm [expr {$ratio * $id}]
    set values [list $temp $l $vds $vsb $vgs $id $gm [expr {$id / (1 + $vds)}] [expr {$gm / 5.0}] \
        [expr {1e-15 * $l}] [expr {0.7e-15 * $l}] [expr {0.1e-15 * $l}] 0.3e-15 \
        [expr {0.8 + 0.1 * $vsb}] [expr {0.1 + 0.2 * $index}]]
    return [join [lmap value $values {format %.9g $value}] \t]
}

proc table {path shape} {
    global columns
    set lines [list [join $columns \t]]
    foreach temp {27 125} {
        foreach l {1 2} {
            foreach vds {0.5 1.5} {
                foreach vsb {0 1} {
                    foreach index {0 1 2 3} vgs {0 0.5 1 1.5} ratio $shape {
                        lappend lines [row $temp $l $vds $vsb $index $vgs $ratio]
                    }
                }
            }
        }
    }
    file mkdir [file dirname $path]
    set out [open $path w]
    puts $out [join $lines \n]
    close $out
    return $lines
}

proc write {path lines} {
    file mkdir [file dirname $path]
    set out [open $path w]
    puts $out [join $lines \n]
    close $out
}

dict for {device shape} $shapes {
    set lines [table [file join $folder good $device.tt.tsv] $shape]
}
set lines [table [file join $folder scratch nfet_g5v0d10v5.tt.tsv] [dict get $shapes nfet_g5v0d10v5]]
file delete -force [file join $folder scratch]

# damaged copies of the first table
write [file join $folder letter nfet_g5v0d10v5.tt.tsv] [lreplace $lines 9 9 [string map {e-06 x-06} [lindex $lines 9]]]
write [file join $folder fields nfet_g5v0d10v5.tt.tsv] [lreplace $lines 9 9 [join [lrange [split [lindex $lines 9] \t] 0 13] \t]]
write [file join $folder header nfet_g5v0d10v5.tt.tsv] [lreplace $lines 0 0 [string map {vgs vg} [lindex $lines 0]]]
write [file join $folder cut nfet_g5v0d10v5.tt.tsv] [lreplace $lines 6 6]
write [file join $folder number nfet_g5v0d10v5.tt.tsv] [lreplace $lines 9 9 [string map {e-06 e-0.6} [lindex $lines 9]]]
write [file join $folder empty nfet_g5v0d10v5.tt.tsv] {}
file mkdir [file join $folder missing]

# pelgrom fits
set header [join {device avt_mv_um w1 l1 sigma1_mv w2 l2 sigma2_mv samples seed} \t]
write [file join $folder good pelgrom.tsv] [list $header [join {nfet_g5v0d10v5 12 2 0.5 8.5 10 4 1.3 200 1} \t]]
write [file join $folder letter pelgrom.tsv] [list $header [join {nfet_g5v0d10v5 1x2 2 0.5 8.5 10 4 1.3 200 1} \t]]
write [file join $folder header pelgrom.tsv] [list [string map {avt_mv_um avt} $header] [join {nfet_g5v0d10v5 12 2 0.5 8.5 10 4 1.3 200 1} \t]]
