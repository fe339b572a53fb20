* a drain, the net's name and a capacitor's piece, joined through one inner node
.subckt cell d g vss
X0 d__t1 g vss vss sky130_fd_pr__nfet_g5v0d10v5 w=5 l=1
Rw0 d__t1 d__x 10
Rw1 d__x d 20
Rw2 d__x d__c 30
Cw0 d__c vss 2e-15
.ends cell
