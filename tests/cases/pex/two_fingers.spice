* two fingers of one device, their drains on pieces of net a
.subckt cell a g vss
X0 a__t1 g__t1 vss vss sky130_fd_pr__nfet_g5v0d10v5 ad=1 pd=4 as=1 ps=4 w=5 l=1
X1 vss g__t2 a__t2 vss sky130_fd_pr__nfet_g5v0d10v5 ad=3 pd=8 as=3 ps=8 w=5 l=1
Rw0 a__t1 a 10
Rw1 a__t2 a 10
Rw2 g__t1 g 2
Rw3 g__t2 g 2
Cw0 a vss 1e-15
Cw1 a__t1 a__t2 5e-16
.ends cell
