* an inductor, which no extraction writes
.subckt cell d g vss
X0 d g vss vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=1
L0 d g 1n
.ends cell
