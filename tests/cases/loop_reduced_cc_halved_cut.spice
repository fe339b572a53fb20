* written by tests/cases/cut_extracted.py from the top cell's netlist of make pex in a copy with tests/faults/cc_halved.patch applied (make schematics layout pex, as the fault entry builds it)
.subckt adc_driver vinp vinn voutp voutn vocm ibias pd vdd vddo vss
X11 first_p__p5 sink_gate__p3 vss__p44 vss__p45 sky130_fd_pr__nfet_g5v0d10v5 l=2 w=5 ad=1.45 as=1.45 pd=10.58 ps=10.58 mult=21 m=21
X12 first_n__p6 sink_gate__p2 vss__p43 vss__p45 sky130_fd_pr__nfet_g5v0d10v5 l=2 w=5 ad=1.45 as=1.45 pd=10.58 ps=10.58 mult=21 m=21
X30 cm_fold__p5 cm_sense__p1 cm_tail__p2 vdd__p16 sky130_fd_pr__pfet_g5v0d10v5 l=1 w=5 ad=1.45 as=1.45 pd=10.58 ps=10.58 mult=30 m=30
X46 sink_gate__p5 pd__p6 vss__p14 vss__p15 sky130_fd_pr__nfet_g5v0d10v5 l=0.5 w=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 mult=1 m=1
X49 sink_gate__p1 vss__p1 sky130_fd_pr__cap_mim_m3_1 l=5 w=5 mf=1 m=1
X62 net_66_88_n154_205 cm_sense__p2 vss__p59 sky130_fd_pr__res_high_po_0p69 l=26.27 mult=1 m=1
X64 net_68_05_n154_205__p1 cm_sense__p3 vss__p61 sky130_fd_pr__res_high_po_0p69 l=26.27 mult=1 m=1
X67 iq_ctrl__p3 sink_gate__p4 vss__p66 sky130_fd_pr__res_high_po_0p69 l=4.2 mult=1 m=1
Rw123 cm_sense__p1 cm_sense 47.3782
Rw124 cm_sense__p1 cm_sense__label0xn2 12.1691
Rw125 cm_sense__p2 cm_sense__label0xn37 26.4458
Rw126 cm_sense__p3 cm_sense__label0xn37 26.4106
Rw127 cm_sense cm_sense__label0xn2 32.5993
Rw128 cm_sense cm_sense__label0xn37 30.8695
Rw394 sink_gate__p1 sink_gate__p2 418.422
Rw395 sink_gate__p1 sink_gate__p3 388.269
Rw396 sink_gate__p1 sink_gate__p4 684.935
Rw397 sink_gate__p1 sink_gate 12.2755
Rw398 sink_gate__p1 sink_gate__label1xn23 316.499
Rw399 sink_gate__p5 sink_gate 103.834
Rw400 sink_gate__p2 sink_gate__p3 20.3894
Rw401 sink_gate__p2 sink_gate__p4 3767.92
Rw402 sink_gate__p2 sink_gate 67.5289
Rw403 sink_gate__p2 sink_gate__label1xn23 13.7143
Rw404 sink_gate__p3 sink_gate__p4 3496.39
Rw405 sink_gate__p3 sink_gate 62.6624
Rw406 sink_gate__p3 sink_gate__label1xn23 13.8615
Rw407 sink_gate__p4 sink_gate 40.8277
Rw408 sink_gate__p4 sink_gate__label1xn23 2850.09
Rw409 sink_gate sink_gate__label1xn23 51.0795
.ends adc_driver
