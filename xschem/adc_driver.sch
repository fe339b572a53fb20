v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {adc_driver, written by engine/rimfire.tcl size adc_driver} 0 -200 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 0 0 0 {name=mb0
W=5
L=2
nf=1
mult=4
ad=1.45
as=1.45
pd=10.58
ps=10.58
nrd=0.058
nrs=0.058
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 20 -30 0 0 {name=l1 sig_type=std_logic lab=ibias}
C {lab_pin.sym} -20 0 0 0 {name=l2 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 20 30 0 0 {name=l3 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l4 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 0 0 0 {name=mb1
W=5
L=2
nf=1
mult=4
ad=1.45
as=1.45
pd=10.58
ps=10.58
nrd=0.058
nrs=0.058
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 220 -30 0 0 {name=l5 sig_type=std_logic lab=bias_p}
C {lab_pin.sym} 180 0 0 0 {name=l6 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 220 30 0 0 {name=l7 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 0 0 0 {name=l8 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 0 0 0 {name=mb2
W=5
L=1
nf=1
mult=4
ad=1.45
as=1.45
pd=10.58
ps=10.58
nrd=0.058
nrs=0.058
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 420 30 0 0 {name=l9 sig_type=std_logic lab=bias_p}
C {lab_pin.sym} 380 0 0 0 {name=l10 sig_type=std_logic lab=bias_p}
C {lab_pin.sym} 420 -30 0 0 {name=l11 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 420 0 0 0 {name=l12 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 0 0 0 {name=mb5
W=5
L=2
nf=1
mult=1
ad=1.45
as=1.45
pd=10.58
ps=10.58
nrd=0.058
nrs=0.058
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 620 -30 0 0 {name=l13 sig_type=std_logic lab=bias_cmc}
C {lab_pin.sym} 580 0 0 0 {name=l14 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 620 30 0 0 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 0 0 0 {name=l16 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 800 0 0 0 {name=mb6
W=5
L=4
nf=1
mult=1
ad=1.45
as=1.45
pd=10.58
ps=10.58
nrd=0.058
nrs=0.058
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 820 30 0 0 {name=l17 sig_type=std_logic lab=bias_cmc}
C {lab_pin.sym} 780 0 0 0 {name=l18 sig_type=std_logic lab=bias_cmc}
C {lab_pin.sym} 820 -30 0 0 {name=l19 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 820 0 0 0 {name=l20 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1000 0 0 0 {name=mb7
W=5
L=1
nf=1
mult=1
ad=1.45
as=1.45
pd=10.58
ps=10.58
nrd=0.058
nrs=0.058
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 1020 30 0 0 {name=l21 sig_type=std_logic lab=bias_nc}
C {lab_pin.sym} 980 0 0 0 {name=l22 sig_type=std_logic lab=bias_p}
C {lab_pin.sym} 1020 -30 0 0 {name=l23 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1020 0 0 0 {name=l24 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 0 0 0 {name=mb8
W=5
L=1
nf=1
mult=1
ad=1.45
as=1.45
pd=10.58
ps=10.58
nrd=0.058
nrs=0.058
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 1220 -30 0 0 {name=l25 sig_type=std_logic lab=bias_nc}
C {lab_pin.sym} 1180 0 0 0 {name=l26 sig_type=std_logic lab=bias_nc}
C {lab_pin.sym} 1220 30 0 0 {name=l27 sig_type=std_logic lab=cascode_foot}
C {lab_pin.sym} 1220 0 0 0 {name=l28 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1400 0 0 0 {name=mb9
W=5
L=1
nf=1
mult=1
ad=1.45
as=1.45
pd=10.58
ps=10.58
nrd=0.058
nrs=0.058
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 1420 -30 0 0 {name=l29 sig_type=std_logic lab=cascode_foot}
C {lab_pin.sym} 1380 0 0 0 {name=l30 sig_type=std_logic lab=cascode_foot}
C {lab_pin.sym} 1420 30 0 0 {name=l31 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1420 0 0 0 {name=l32 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1600 0 0 0 {name=mt
W=5
L=1
nf=1
mult=56
ad=1.45
as=1.45
pd=10.58
ps=10.58
nrd=0.058
nrs=0.058
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 1620 30 0 0 {name=l33 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1580 0 0 0 {name=l34 sig_type=std_logic lab=bias_p}
C {lab_pin.sym} 1620 -30 0 0 {name=l35 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1620 0 0 0 {name=l36 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1800 0 0 0 {name=m1
W=5
L=1
nf=1
mult=80
ad=1.45
as=1.45
pd=10.58
ps=10.58
nrd=0.058
nrs=0.058
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 1820 30 0 0 {name=l37 sig_type=std_logic lab=first_p}
C {lab_pin.sym} 1780 0 0 0 {name=l38 sig_type=std_logic lab=vinp}
C {lab_pin.sym} 1820 -30 0 0 {name=l39 sig_type=std_logic lab=tail}
C {lab_pin.sym} 1820 0 0 0 {name=l40 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 150 0 0 {name=m2
W=5
L=1
nf=1
mult=80
ad=1.45
as=1.45
pd=10.58
ps=10.58
nrd=0.058
nrs=0.058
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 20 180 0 0 {name=l41 sig_type=std_logic lab=first_n}
C {lab_pin.sym} -20 150 0 0 {name=l42 sig_type=std_logic lab=vinn}
C {lab_pin.sym} 20 120 0 0 {name=l43 sig_type=std_logic lab=tail}
C {lab_pin.sym} 20 150 0 0 {name=l44 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 150 0 0 {name=msk1
W=5
L=2
nf=1
mult=21
ad=1.45
as=1.45
pd=10.58
ps=10.58
nrd=0.058
nrs=0.058
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 220 120 0 0 {name=l45 sig_type=std_logic lab=first_p}
C {lab_pin.sym} 180 150 0 0 {name=l46 sig_type=std_logic lab=sink_gate}
C {lab_pin.sym} 220 180 0 0 {name=l47 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 150 0 0 {name=l48 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 150 0 0 {name=msk2
W=5
L=2
nf=1
mult=21
ad=1.45
as=1.45
pd=10.58
ps=10.58
nrd=0.058
nrs=0.058
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 420 120 0 0 {name=l49 sig_type=std_logic lab=first_n}
C {lab_pin.sym} 380 150 0 0 {name=l50 sig_type=std_logic lab=sink_gate}
C {lab_pin.sym} 420 180 0 0 {name=l51 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 150 0 0 {name=l52 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 150 0 0 {name=mn1
W=5
L=1
nf=1
mult=40
ad=1.45
as=1.45
pd=10.58
ps=10.58
nrd=0.058
nrs=0.058
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 620 120 0 0 {name=l53 sig_type=std_logic lab=voutp}
C {lab_pin.sym} 580 150 0 0 {name=l54 sig_type=std_logic lab=first_p}
C {lab_pin.sym} 620 180 0 0 {name=l55 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 150 0 0 {name=l56 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 150 0 0 {name=mn2
W=5
L=1
nf=1
mult=40
ad=1.45
as=1.45
pd=10.58
ps=10.58
nrd=0.058
nrs=0.058
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 820 120 0 0 {name=l57 sig_type=std_logic lab=voutn}
C {lab_pin.sym} 780 150 0 0 {name=l58 sig_type=std_logic lab=first_n}
C {lab_pin.sym} 820 180 0 0 {name=l59 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 150 0 0 {name=l60 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1000 150 0 0 {name=ms1
W=5
L=1
nf=1
mult=10
ad=1.45
as=1.45
pd=10.58
ps=10.58
nrd=0.058
nrs=0.058
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 1020 120 0 0 {name=l61 sig_type=std_logic lab=cascode_n}
C {lab_pin.sym} 980 150 0 0 {name=l62 sig_type=std_logic lab=first_p}
C {lab_pin.sym} 1020 180 0 0 {name=l63 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1020 150 0 0 {name=l64 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 150 0 0 {name=ms2
W=5
L=1
nf=1
mult=10
ad=1.45
as=1.45
pd=10.58
ps=10.58
nrd=0.058
nrs=0.058
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 1220 120 0 0 {name=l65 sig_type=std_logic lab=cascode_p}
C {lab_pin.sym} 1180 150 0 0 {name=l66 sig_type=std_logic lab=first_n}
C {lab_pin.sym} 1220 180 0 0 {name=l67 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 150 0 0 {name=l68 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1400 150 0 0 {name=mc1
W=5
L=1
nf=1
mult=18
ad=1.45
as=1.45
pd=10.58
ps=10.58
nrd=0.058
nrs=0.058
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 1420 120 0 0 {name=l69 sig_type=std_logic lab=mirror_n}
C {lab_pin.sym} 1380 150 0 0 {name=l70 sig_type=std_logic lab=bias_nc}
C {lab_pin.sym} 1420 180 0 0 {name=l71 sig_type=std_logic lab=cascode_n}
C {lab_pin.sym} 1420 150 0 0 {name=l72 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1600 150 0 0 {name=mc2
W=5
L=1
nf=1
mult=18
ad=1.45
as=1.45
pd=10.58
ps=10.58
nrd=0.058
nrs=0.058
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 1620 120 0 0 {name=l73 sig_type=std_logic lab=mirror_p}
C {lab_pin.sym} 1580 150 0 0 {name=l74 sig_type=std_logic lab=bias_nc}
C {lab_pin.sym} 1620 180 0 0 {name=l75 sig_type=std_logic lab=cascode_p}
C {lab_pin.sym} 1620 150 0 0 {name=l76 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1800 150 0 0 {name=md1
W=5
L=1
nf=1
mult=19
ad=1.45
as=1.45
pd=10.58
ps=10.58
nrd=0.058
nrs=0.058
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 1820 180 0 0 {name=l77 sig_type=std_logic lab=mirror_p}
C {lab_pin.sym} 1780 150 0 0 {name=l78 sig_type=std_logic lab=mirror_p}
C {lab_pin.sym} 1820 120 0 0 {name=l79 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1820 150 0 0 {name=l80 sig_type=std_logic lab=vddo}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 300 0 0 {name=md2
W=5
L=1
nf=1
mult=19
ad=1.45
as=1.45
pd=10.58
ps=10.58
nrd=0.058
nrs=0.058
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 20 330 0 0 {name=l81 sig_type=std_logic lab=mirror_n}
C {lab_pin.sym} -20 300 0 0 {name=l82 sig_type=std_logic lab=mirror_n}
C {lab_pin.sym} 20 270 0 0 {name=l83 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 20 300 0 0 {name=l84 sig_type=std_logic lab=vddo}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 300 0 0 {name=mp1
W=5
L=1
nf=1
mult=38
ad=1.45
as=1.45
pd=10.58
ps=10.58
nrd=0.058
nrs=0.058
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 220 330 0 0 {name=l85 sig_type=std_logic lab=voutp}
C {lab_pin.sym} 180 300 0 0 {name=l86 sig_type=std_logic lab=mirror_p}
C {lab_pin.sym} 220 270 0 0 {name=l87 sig_type=std_logic lab=vddo}
C {lab_pin.sym} 220 300 0 0 {name=l88 sig_type=std_logic lab=vddo}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 400 300 0 0 {name=mp2
W=5
L=1
nf=1
mult=38
ad=1.45
as=1.45
pd=10.58
ps=10.58
nrd=0.058
nrs=0.058
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 420 330 0 0 {name=l89 sig_type=std_logic lab=voutn}
C {lab_pin.sym} 380 300 0 0 {name=l90 sig_type=std_logic lab=mirror_n}
C {lab_pin.sym} 420 270 0 0 {name=l91 sig_type=std_logic lab=vddo}
C {lab_pin.sym} 420 300 0 0 {name=l92 sig_type=std_logic lab=vddo}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 300 0 0 {name=mq1
W=5
L=1
nf=1
mult=2
ad=1.45
as=1.45
pd=10.58
ps=10.58
nrd=0.058
nrs=0.058
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 620 270 0 0 {name=l93 sig_type=std_logic lab=iq_sense}
C {lab_pin.sym} 580 300 0 0 {name=l94 sig_type=std_logic lab=first_p}
C {lab_pin.sym} 620 330 0 0 {name=l95 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 300 0 0 {name=l96 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 300 0 0 {name=mq2
W=5
L=1
nf=1
mult=2
ad=1.45
as=1.45
pd=10.58
ps=10.58
nrd=0.058
nrs=0.058
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 820 270 0 0 {name=l97 sig_type=std_logic lab=iq_sense}
C {lab_pin.sym} 780 300 0 0 {name=l98 sig_type=std_logic lab=first_n}
C {lab_pin.sym} 820 330 0 0 {name=l99 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 300 0 0 {name=l100 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1000 300 0 0 {name=mqd
W=5
L=4
nf=1
mult=2
ad=1.45
as=1.45
pd=10.58
ps=10.58
nrd=0.058
nrs=0.058
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 1020 330 0 0 {name=l101 sig_type=std_logic lab=iq_sense}
C {lab_pin.sym} 980 300 0 0 {name=l102 sig_type=std_logic lab=iq_sense}
C {lab_pin.sym} 1020 270 0 0 {name=l103 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1020 300 0 0 {name=l104 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1200 300 0 0 {name=mqm
W=5
L=4
nf=1
mult=2
ad=1.45
as=1.45
pd=10.58
ps=10.58
nrd=0.058
nrs=0.058
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 1220 330 0 0 {name=l105 sig_type=std_logic lab=iq_ctrl}
C {lab_pin.sym} 1180 300 0 0 {name=l106 sig_type=std_logic lab=iq_sense}
C {lab_pin.sym} 1220 270 0 0 {name=l107 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1220 300 0 0 {name=l108 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1400 300 0 0 {name=mqx
W=5
L=2
nf=1
mult=11
ad=1.45
as=1.45
pd=10.58
ps=10.58
nrd=0.058
nrs=0.058
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 1420 270 0 0 {name=l109 sig_type=std_logic lab=iq_ctrl}
C {lab_pin.sym} 1380 300 0 0 {name=l110 sig_type=std_logic lab=iq_ctrl}
C {lab_pin.sym} 1420 330 0 0 {name=l111 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1420 300 0 0 {name=l112 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1600 300 0 0 {name=mct
W=5
L=1
nf=1
mult=55
ad=1.45
as=1.45
pd=10.58
ps=10.58
nrd=0.058
nrs=0.058
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 1620 330 0 0 {name=l113 sig_type=std_logic lab=cm_mid}
C {lab_pin.sym} 1580 300 0 0 {name=l114 sig_type=std_logic lab=bias_p}
C {lab_pin.sym} 1620 270 0 0 {name=l115 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1620 300 0 0 {name=l116 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1800 300 0 0 {name=mcc
W=5
L=1
nf=1
mult=596
ad=1.45
as=1.45
pd=10.58
ps=10.58
nrd=0.058
nrs=0.058
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 1820 330 0 0 {name=l117 sig_type=std_logic lab=cm_tail}
C {lab_pin.sym} 1780 300 0 0 {name=l118 sig_type=std_logic lab=bias_cmc}
C {lab_pin.sym} 1820 270 0 0 {name=l119 sig_type=std_logic lab=cm_mid}
C {lab_pin.sym} 1820 300 0 0 {name=l120 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 0 450 0 0 {name=mcw
W=5
L=1
nf=1
mult=30
ad=1.45
as=1.45
pd=10.58
ps=10.58
nrd=0.058
nrs=0.058
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 20 480 0 0 {name=l121 sig_type=std_logic lab=cm_fold}
C {lab_pin.sym} -20 450 0 0 {name=l122 sig_type=std_logic lab=cm_sense}
C {lab_pin.sym} 20 420 0 0 {name=l123 sig_type=std_logic lab=cm_tail}
C {lab_pin.sym} 20 450 0 0 {name=l124 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 200 450 0 0 {name=mcn
W=5
L=1
nf=1
mult=15
ad=1.45
as=1.45
pd=10.58
ps=10.58
nrd=0.058
nrs=0.058
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 220 480 0 0 {name=l125 sig_type=std_logic lab=vss}
C {lab_pin.sym} 180 450 0 0 {name=l126 sig_type=std_logic lab=vocm}
C {lab_pin.sym} 220 420 0 0 {name=l127 sig_type=std_logic lab=cm_tail}
C {lab_pin.sym} 220 450 0 0 {name=l128 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 450 0 0 {name=mf0
W=5
L=2
nf=1
mult=12
ad=1.45
as=1.45
pd=10.58
ps=10.58
nrd=0.058
nrs=0.058
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 420 420 0 0 {name=l129 sig_type=std_logic lab=cm_fold}
C {lab_pin.sym} 380 450 0 0 {name=l130 sig_type=std_logic lab=cm_fold}
C {lab_pin.sym} 420 480 0 0 {name=l131 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 450 0 0 {name=l132 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 600 450 0 0 {name=mf1
W=5
L=2
nf=1
mult=12
ad=1.45
as=1.45
pd=10.58
ps=10.58
nrd=0.058
nrs=0.058
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 620 420 0 0 {name=l133 sig_type=std_logic lab=cascode_p}
C {lab_pin.sym} 580 450 0 0 {name=l134 sig_type=std_logic lab=cm_fold}
C {lab_pin.sym} 620 480 0 0 {name=l135 sig_type=std_logic lab=vss}
C {lab_pin.sym} 620 450 0 0 {name=l136 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 800 450 0 0 {name=mf2
W=5
L=2
nf=1
mult=12
ad=1.45
as=1.45
pd=10.58
ps=10.58
nrd=0.058
nrs=0.058
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 820 420 0 0 {name=l137 sig_type=std_logic lab=cascode_n}
C {lab_pin.sym} 780 450 0 0 {name=l138 sig_type=std_logic lab=cm_fold}
C {lab_pin.sym} 820 480 0 0 {name=l139 sig_type=std_logic lab=vss}
C {lab_pin.sym} 820 450 0 0 {name=l140 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1000 450 0 0 {name=mxi
W=1
L=0.5
nf=1
mult=1
ad=0.29
as=0.29
pd=2.58
ps=2.58
nrd=0.29
nrs=0.29
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 1020 480 0 0 {name=l141 sig_type=std_logic lab=pdb}
C {lab_pin.sym} 980 450 0 0 {name=l142 sig_type=std_logic lab=pd}
C {lab_pin.sym} 1020 420 0 0 {name=l143 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1020 450 0 0 {name=l144 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 450 0 0 {name=mxj
W=1
L=0.5
nf=1
mult=1
ad=0.29
as=0.29
pd=2.58
ps=2.58
nrd=0.29
nrs=0.29
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 1220 420 0 0 {name=l145 sig_type=std_logic lab=pdb}
C {lab_pin.sym} 1180 450 0 0 {name=l146 sig_type=std_logic lab=pd}
C {lab_pin.sym} 1220 480 0 0 {name=l147 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 450 0 0 {name=l148 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1400 450 0 0 {name=mx0
W=1
L=0.5
nf=1
mult=1
ad=0.29
as=0.29
pd=2.58
ps=2.58
nrd=0.29
nrs=0.29
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 1420 420 0 0 {name=l149 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 1380 450 0 0 {name=l150 sig_type=std_logic lab=pd}
C {lab_pin.sym} 1420 480 0 0 {name=l151 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1420 450 0 0 {name=l152 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1600 450 0 0 {name=mx1
W=1
L=0.5
nf=1
mult=1
ad=0.29
as=0.29
pd=2.58
ps=2.58
nrd=0.29
nrs=0.29
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 1620 480 0 0 {name=l153 sig_type=std_logic lab=bias_p}
C {lab_pin.sym} 1580 450 0 0 {name=l154 sig_type=std_logic lab=pdb}
C {lab_pin.sym} 1620 420 0 0 {name=l155 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1620 450 0 0 {name=l156 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 1800 450 0 0 {name=mx9
W=1
L=0.5
nf=1
mult=1
ad=0.29
as=0.29
pd=2.58
ps=2.58
nrd=0.29
nrs=0.29
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 1820 480 0 0 {name=l157 sig_type=std_logic lab=bias_cmc}
C {lab_pin.sym} 1780 450 0 0 {name=l158 sig_type=std_logic lab=pdb}
C {lab_pin.sym} 1820 420 0 0 {name=l159 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 1820 450 0 0 {name=l160 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 0 600 0 0 {name=mx10
W=1
L=0.5
nf=1
mult=1
ad=0.29
as=0.29
pd=2.58
ps=2.58
nrd=0.29
nrs=0.29
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 20 570 0 0 {name=l161 sig_type=std_logic lab=bias_nc}
C {lab_pin.sym} -20 600 0 0 {name=l162 sig_type=std_logic lab=pd}
C {lab_pin.sym} 20 630 0 0 {name=l163 sig_type=std_logic lab=vss}
C {lab_pin.sym} 20 600 0 0 {name=l164 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 200 600 0 0 {name=mx2
W=1
L=0.5
nf=1
mult=1
ad=0.29
as=0.29
pd=2.58
ps=2.58
nrd=0.29
nrs=0.29
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 220 570 0 0 {name=l165 sig_type=std_logic lab=first_p}
C {lab_pin.sym} 180 600 0 0 {name=l166 sig_type=std_logic lab=pd}
C {lab_pin.sym} 220 630 0 0 {name=l167 sig_type=std_logic lab=vss}
C {lab_pin.sym} 220 600 0 0 {name=l168 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 400 600 0 0 {name=mx3
W=1
L=0.5
nf=1
mult=1
ad=0.29
as=0.29
pd=2.58
ps=2.58
nrd=0.29
nrs=0.29
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 420 570 0 0 {name=l169 sig_type=std_logic lab=first_n}
C {lab_pin.sym} 380 600 0 0 {name=l170 sig_type=std_logic lab=pd}
C {lab_pin.sym} 420 630 0 0 {name=l171 sig_type=std_logic lab=vss}
C {lab_pin.sym} 420 600 0 0 {name=l172 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 600 600 0 0 {name=mx4
W=1
L=0.5
nf=1
mult=1
ad=0.29
as=0.29
pd=2.58
ps=2.58
nrd=0.29
nrs=0.29
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 620 630 0 0 {name=l173 sig_type=std_logic lab=mirror_p}
C {lab_pin.sym} 580 600 0 0 {name=l174 sig_type=std_logic lab=pdb}
C {lab_pin.sym} 620 570 0 0 {name=l175 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 620 600 0 0 {name=l176 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/pfet_g5v0d10v5.sym} 800 600 0 0 {name=mx5
W=1
L=0.5
nf=1
mult=1
ad=0.29
as=0.29
pd=2.58
ps=2.58
nrd=0.29
nrs=0.29
sa=0 sb=0 sd=0
model=pfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 820 630 0 0 {name=l177 sig_type=std_logic lab=mirror_n}
C {lab_pin.sym} 780 600 0 0 {name=l178 sig_type=std_logic lab=pdb}
C {lab_pin.sym} 820 570 0 0 {name=l179 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 820 600 0 0 {name=l180 sig_type=std_logic lab=vdd}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1000 600 0 0 {name=mx6
W=1
L=0.5
nf=1
mult=1
ad=0.29
as=0.29
pd=2.58
ps=2.58
nrd=0.29
nrs=0.29
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 1020 570 0 0 {name=l181 sig_type=std_logic lab=cm_fold}
C {lab_pin.sym} 980 600 0 0 {name=l182 sig_type=std_logic lab=pd}
C {lab_pin.sym} 1020 630 0 0 {name=l183 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1020 600 0 0 {name=l184 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_g5v0d10v5.sym} 1200 600 0 0 {name=mx7
W=1
L=0.5
nf=1
mult=1
ad=0.29
as=0.29
pd=2.58
ps=2.58
nrd=0.29
nrs=0.29
sa=0 sb=0 sd=0
model=nfet_g5v0d10v5
spiceprefix=X
}
C {lab_pin.sym} 1220 570 0 0 {name=l185 sig_type=std_logic lab=sink_gate}
C {lab_pin.sym} 1180 600 0 0 {name=l186 sig_type=std_logic lab=pd}
C {lab_pin.sym} 1220 630 0 0 {name=l187 sig_type=std_logic lab=vss}
C {lab_pin.sym} 1220 600 0 0 {name=l188 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 0 750 0 0 {name=cc1
model=cap_mim_m3_1 W=19.31 L=19.31 MF=4 spiceprefix=X
}
C {lab_pin.sym} 0 720 0 0 {name=l189 sig_type=std_logic lab=voutp}
C {lab_pin.sym} 0 780 0 0 {name=l190 sig_type=std_logic lab=czp}
C {sky130_fd_pr/cap_mim_m3_1.sym} 200 750 0 0 {name=cc2
model=cap_mim_m3_1 W=19.31 L=19.31 MF=4 spiceprefix=X
}
C {lab_pin.sym} 200 720 0 0 {name=l191 sig_type=std_logic lab=voutn}
C {lab_pin.sym} 200 780 0 0 {name=l192 sig_type=std_logic lab=czn}
C {sky130_fd_pr/res_high_po.sym} 400 750 0 0 {name=rz1
W=2.85
L=2.95
model=res_high_po
spiceprefix=X
mult=1
}
C {lab_pin.sym} 400 720 0 0 {name=l193 sig_type=std_logic lab=czp}
C {lab_pin.sym} 400 780 0 0 {name=l194 sig_type=std_logic lab=first_p}
C {lab_pin.sym} 380 750 0 0 {name=l195 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 600 750 0 0 {name=rz2
W=2.85
L=2.95
model=res_high_po
spiceprefix=X
mult=1
}
C {lab_pin.sym} 600 720 0 0 {name=l196 sig_type=std_logic lab=czn}
C {lab_pin.sym} 600 780 0 0 {name=l197 sig_type=std_logic lab=first_n}
C {lab_pin.sym} 580 750 0 0 {name=l198 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 800 750 0 0 {name=rq
W=0.69
L=4.2
model=res_high_po
spiceprefix=X
mult=1
}
C {lab_pin.sym} 800 720 0 0 {name=l199 sig_type=std_logic lab=iq_ctrl}
C {lab_pin.sym} 800 780 0 0 {name=l200 sig_type=std_logic lab=sink_gate}
C {lab_pin.sym} 780 750 0 0 {name=l201 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1000 750 0 0 {name=cq
model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X
}
C {lab_pin.sym} 1000 720 0 0 {name=l202 sig_type=std_logic lab=sink_gate}
C {lab_pin.sym} 1000 780 0 0 {name=l203 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1200 750 0 0 {name=rs1
W=0.69
L=105.08
model=res_high_po
spiceprefix=X
mult=1
}
C {lab_pin.sym} 1200 720 0 0 {name=l204 sig_type=std_logic lab=voutp}
C {lab_pin.sym} 1200 780 0 0 {name=l205 sig_type=std_logic lab=cm_sense}
C {lab_pin.sym} 1180 750 0 0 {name=l206 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1400 750 0 0 {name=rs2
W=0.69
L=105.08
model=res_high_po
spiceprefix=X
mult=1
}
C {lab_pin.sym} 1400 720 0 0 {name=l207 sig_type=std_logic lab=voutn}
C {lab_pin.sym} 1400 780 0 0 {name=l208 sig_type=std_logic lab=cm_sense}
C {lab_pin.sym} 1380 750 0 0 {name=l209 sig_type=std_logic lab=vss}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1600 750 0 0 {name=ccm
model=cap_mim_m3_1 W=5 L=5 MF=1 spiceprefix=X
}
C {lab_pin.sym} 1600 720 0 0 {name=l210 sig_type=std_logic lab=cm_tail}
C {lab_pin.sym} 1600 780 0 0 {name=l211 sig_type=std_logic lab=vdd}
C {iopin.sym} 0 1050 0 0 {name=p0 lab=vinp}
C {iopin.sym} 100 1050 0 0 {name=p1 lab=vinn}
C {iopin.sym} 200 1050 0 0 {name=p2 lab=voutp}
C {iopin.sym} 300 1050 0 0 {name=p3 lab=voutn}
C {iopin.sym} 400 1050 0 0 {name=p4 lab=vocm}
C {iopin.sym} 500 1050 0 0 {name=p5 lab=ibias}
C {iopin.sym} 600 1050 0 0 {name=p6 lab=pd}
C {iopin.sym} 700 1050 0 0 {name=p7 lab=vdd}
C {iopin.sym} 800 1050 0 0 {name=p8 lab=vddo}
C {iopin.sym} 900 1050 0 0 {name=p9 lab=vss}
