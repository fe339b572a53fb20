* input pair as drawn in the schematic, no parasitics
.subckt pair first_p first_n vinp vinn tail vss
X0 tail vinp first_p vss sky130_fd_pr__pfet_g5v0d10v5 w=5 l=1
X1 tail vinn first_n vss sky130_fd_pr__pfet_g5v0d10v5 w=5 l=1
.ends pair
