* input pair, vinn to first_p 5 fF, no capacitor from vinp to first_n
.subckt pair first_p first_n vinp vinn tail vss
X0 tail vinp first_p vss sky130_fd_pr__pfet_g5v0d10v5 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=1
X1 tail vinn first_n vss sky130_fd_pr__pfet_g5v0d10v5 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=1
C1 vinn first_p 5e-15
C2 first_p vinp 2e-14
C3 first_n vinn 2e-14
C4 first_p tail 6e-14
C5 first_n tail 6e-14
C6 first_p vss 1.5e-14
C7 first_n vss 1.5e-14
C8 first_p first_n 1e-14
C9 vinp vinn 3e-14
C10 vinp vss 2.5e-14
C11 vinn vss 2.5e-14
.ends pair
