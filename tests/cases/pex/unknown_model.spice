* a device of a model that the reduction has no count for
.subckt cell d g vss
X0 d g vss vss nokit_nfet w=5 l=1
.ends cell
