* a schematic device with a length that is no number
.subckt cell d g vss
Xm1 d g vss vss sky130_fd_pr__nfet_g5v0d10v5 L=one W=5 mult=1 m=1
.ends cell
