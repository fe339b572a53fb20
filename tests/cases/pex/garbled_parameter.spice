* a parameter without a value
.subckt cell d g vss
X0 d g vss vss sky130_fd_pr__nfet_g5v0d10v5 w= l=1
.ends cell
