v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {matched PMOS input pair} -60 -140 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 0 0 0 {name=MA
W=5
L=1
nf=1
mult=16
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 240 0 0 1 {name=MB
W=5
L=1
nf=1
mult=16
ad="'int((nf+1)/2) * W/nf * 0.29'"
pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'"
ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'"
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
N 20 -30 20 -60 {lab=source}
N 220 -30 220 -60 {lab=source}
N 20 -60 220 -60 {lab=source}
N 20 0 60 0 {lab=well}
N 180 0 220 0 {lab=well}
N 60 0 180 0 {lab=well}
N 20 30 20 70 {lab=drain_a}
N 220 30 220 70 {lab=drain_b}
N -60 0 -20 0 {lab=gate_a}
N 260 0 300 0 {lab=gate_b}
C {devices/iopin.sym} 20 70 1 0 {name=p1 lab=drain_a}
C {devices/iopin.sym} 220 70 1 0 {name=p2 lab=drain_b}
C {devices/iopin.sym} -60 0 2 0 {name=p3 lab=gate_a}
C {devices/iopin.sym} 300 0 0 0 {name=p4 lab=gate_b}
C {devices/iopin.sym} 120 -60 3 0 {name=p5 lab=source}
C {devices/iopin.sym} 120 0 1 0 {name=p6 lab=well}
