* two fingers of unequal length on the same nets stay two devices
.subckt cell d g vss
X0 d g vss vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=1
X1 d g vss vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=2
.ends cell
