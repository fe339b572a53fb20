* input pair, no capacitor from either gate to the opposite drain
.subckt pair first_p first_n vinp vinn tail vss
X0 tail vinp first_p vss sky130_fd_pr__pfet_g5v0d10v5 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=1
X1 tail vinn first_n vss sky130_fd_pr__pfet_g5v0d10v5 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=1
C0 first_p vinp 2e-14
C1 first_n vinn 2e-14
C2 first_p tail 6e-14
C3 first_n tail 6e-14
C4 first_p vss 1.5e-14
C5 first_n vss 1.5e-14
C6 first_p first_n 1e-14
C7 vinp vinn 3e-14
C8 vinp vss 2.5e-14
C9 vinn vss 2.5e-14
.ends pair
