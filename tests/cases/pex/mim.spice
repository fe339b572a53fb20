* four capacitor units in parallel
.subckt cell top bottom
X0 top bottom sky130_fd_pr__cap_mim_m3_1 l=19.31 w=19.31
X1 top bottom sky130_fd_pr__cap_mim_m3_1 l=19.31 w=19.31
X2 top bottom sky130_fd_pr__cap_mim_m3_1 l=19.31 w=19.31
X3 top bottom sky130_fd_pr__cap_mim_m3_1 l=19.31 w=19.31
.ends cell
