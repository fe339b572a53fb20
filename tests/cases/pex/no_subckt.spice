* devices with no subcircuit around them
X0 d g vss vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=1
