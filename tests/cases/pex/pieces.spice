* a net whose wiring falls into two parts
.subckt cell d g vss
X0 d__t1 g vss vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=1
X1 d__t2 g vss vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2
Rw0 d__t1 d 10
Rw1 d__t2 d__t3 10
Cw0 d__t3 vss 1e-15
.ends cell
