* the schematic: the longer device first
.subckt cell d g vss
Xm2 d g vss vss sky130_fd_pr__nfet_g5v0d10v5 L=2 W=5 mult=1 m=1
Xm1 d g vss vss sky130_fd_pr__nfet_g5v0d10v5 L=1 W=5 mult=1 m=1
.ends cell
