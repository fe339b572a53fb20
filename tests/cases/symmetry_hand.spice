* input pair with sums worked by hand, values in several spice forms
.subckt hand first_p first_n vinp vinn tail vss
X0 tail vinp first_p vss sky130_fd_pr__pfet_g5v0d10v5 w=5 l=1
X1 tail vinn first_n vss sky130_fd_pr__pfet_g5v0d10v5 w=5 l=1
R0 first_p first_p__1 8
R1 first_p__1 first_p__2 12
R2 first_n first_n__3 5
C0 vinp first_n 2.1f
C1 first_n vinp 0.4fF
C2 first_p vinn 2.4e-15
C3 first_p__1 vss 0.01p
C4 first_p__2 tail 3.5f
C5 first_p vinp
+ 1f
C6 first_n vss 12.5f
C7 first_n__3 tail 1.5f
C8 first_p first_n 4f
C9 first_p__1 first_p__2 7f
C10 vinp vinn 30f
.ends hand
