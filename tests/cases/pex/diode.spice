* a diode-connected finger, its drain and gate apart on its own net
.subckt cell d vdd
X0 d__t1 d__t2 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=5 l=1
Rw0 d__t1 d 3
Rw1 d__t2 d 1
.ends cell
