* input pair, symmetric, with nets in pieces as rc extraction writes them
.subckt pair first_p first_n vinp vinn tail vss
X0 tail vinp__3 first_p__1 vss sky130_fd_pr__pfet_g5v0d10v5 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=1
X1 tail vinn first_n__label1xn7 vss sky130_fd_pr__pfet_g5v0d10v5 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=1
R0 first_p first_p__1 12.5
R1 first_p__1 first_p__2 40.2
R2 first_n first_n__label1xn7 31.7
R3 first_n__label1xn7 first_n__label1xt2 18.4
R4 vinp vinp__3 250
C0 vinp__3 first_n__label1xn7 2e-15
C1 first_n vinp 3e-15
C2 vinn first_p__2 5e-15
C3 first_p__1 vinp 1.2e-14
C4 first_p vinp__3 8e-15
C5 first_n__label1xt2 vinn 2e-14
C6 first_p__1 tail 3.5e-14
C7 tail first_p__2 2.5e-14
C8 first_n tail 6e-14
C9 first_p__2 vss 1.5e-14
C10 first_n__label1xt2 vss 1e-14
C11 first_n__label1xn7 vss 5e-15
C12 first_p__1 first_n__label1xt2 6e-15
C13 first_p__2 first_n 4e-15
C14 first_p first_p__2 9e-15
C15 first_n__label1xn7 first_n__label1xt2 7e-15
C16 vinp__3 vinn 3e-14
C17 vinp vss 2.5e-14
C18 vinn vss 2.5e-14
.ends pair
