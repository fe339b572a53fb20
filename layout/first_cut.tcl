set pdk [file join $env(PDK_ROOT) sky130A libs.tech combined sky130.lib.spice]
set folder [lindex $argv 0]
file mkdir $folder
set sizes [dict get [read [open [lindex $argv 1]]] input_pair]
set finger [expr {[dict get $sizes w] / [dict get $sizes fingers]}]
set length [dict get $sizes l]
set fingers [dict get $sizes fingers]
set device sky130_fd_pr__[dict get $sizes device]

proc run {folder name text} {
    set path [file join $folder $name.spice]
    set out [open $path w]
    puts $out $text
    close $out
    return [exec ngspice -b $path 2>@1]
}

# bias point at tt, 27 C: gate and drain at the first-stage levels, well on vdd
set op "input pair first cut, operating point
.lib $pdk tt
vwell well 0 3.3
.param itail=40u
itail well source {itail}
vgate gate 0 0.9
vdrain drain 0 0.7
xa drain gate source well $device w=$finger l=$length nf=1 m=$fingers
.control
foreach current 30u 40u 50u
  alterparam itail=\$current
  reset
  op
  let gm = @m.xa.m$device\[gm\]
  let gds = @m.xa.m$device\[gds\]
  let id = abs(i(vdrain))
  echo point \$current \$&v(source) \$&gm \$&gds \$&id \$&@m.xa.m$device\[cgg\]
end
.endc
.end"
puts [format "%-8s %-9s %-9s %-8s %-8s %-8s" id_ua vs_v gm_ms gm/id gm/gds cgg_ff]
foreach line [split [run $folder op $op] \n] {
    if {[lindex $line 0] ne "point"} continue
    lassign $line - current source gm gds id cgg
    puts [format "%-8.1f %-9.3f %-9.3f %-8.2f %-8.0f %-8.1f" [expr {$id * 1e6}] $source \
        [expr {$gm * 1e3}] [expr {$gm / $id}] [expr {$gm / $gds}] [expr {$cgg * 1e15}]]
}

# threshold spread of one device of the full area, 200 instances in one deck
set samples 200
set deck "input pair first cut, threshold mismatch\n.lib $pdk tt_mm\n"
append deck "vwell well 0 3.3\nvsource source 0 2.3\nvgate gate 0 0.9\nvdrain drain 0 0.7\n"
for {set i 0} {$i < $samples} {incr i} {
    append deck "x$i drain gate source well $device w=[dict get $sizes w] l=$length nf=1\n"
}
append deck ".option seed=7\n.control\nop\n"
for {set i 0} {$i < $samples} {incr i} {
    append deck "echo vth \$&@m.x$i.m$device\[vth\]\n"
}
append deck ".endc\n.end"
set values {}
foreach line [split [run $folder mismatch $deck] \n] {
    if {[lindex $line 0] eq "vth"} {
        lappend values [lindex $line 1]
    }
}
if {[llength $values] != $samples} {
    puts stderr "mismatch run gave [llength $values] of $samples thresholds"
    exit 1
}
set mean [expr {[tcl::mathop::+ {*}$values] / $samples}]
set sum 0.0
foreach value $values {
    set sum [expr {$sum + ($value - $mean) ** 2}]
}
set sigma [expr {sqrt($sum / ($samples - 1)) * 1e3}]
set area [expr {[dict get $sizes w] * $length}]
puts [format "threshold sigma %.2f mV per device at %.0f um2, %d samples, seed 7" $sigma $area $samples]
puts [format "pair offset sigma %.2f mV, Avt %.1f mV um" [expr {sqrt(2) * $sigma}] [expr {$sigma * sqrt($area)}]]
