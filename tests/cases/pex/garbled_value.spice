* a resistor without a value
.subckt cell d g vss
X0 d__t1 g vss vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=1
Rw0 d__t1 d ten
.ends cell
