* written by tests/cases/cut_extracted.py from the extraction of the top cell (signoff extract)
.subckt adc_driver vinp vinn voutp voutn vocm ibias pd vdd vddo vss
X20 cm_tail__a_n19958_n8181t633 cm_sense__label0xt5 cm_fold__a_n9040_n53946t50 vdd__label9xt627 sky130_fd_pr__pfet_g5v0d10v5 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=1
X45 cm_tail__a_n19958_n8181t612 cm_sense__label0xt26 cm_fold__a_n9040_n53946t29 vdd__label9xt624 sky130_fd_pr__pfet_g5v0d10v5 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=1
X47 vss__label11xt233 sink_gate__label1xt22 first_n__a_n9040_n56682t91 vss__label11xt214 sky130_fd_pr__nfet_g5v0d10v5 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=2
X88 vss__label11xt224 sink_gate__label1xt24 first_n__a_n9040_n56682t90 vss__label11xt202 sky130_fd_pr__nfet_g5v0d10v5 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=2
X111 vss__label11xt644 pd__label8xt0 sink_gate__label1xt1 vss__label11xt639 sky130_fd_pr__nfet_g5v0d10v5 ad=0.29 pd=2.58 as=0.29 ps=2.58 w=1 l=0.5
X116 cm_tail__a_n19958_n8181t609 cm_sense__label0xt29 cm_fold__a_n9040_n53946t26 vdd__label9xt627 sky130_fd_pr__pfet_g5v0d10v5 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=1
X149 cm_tail__a_n19958_n8181t618 cm_sense__label0xt20 cm_fold__a_n9040_n53946t35 vdd__label9xt621 sky130_fd_pr__pfet_g5v0d10v5 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=1
X167 net_72_54_n167_525__a_14508_n33505t0 cm_sense__label0xt1 vss__label11xt186 sky130_fd_pr__res_high_po_0p69 l=26.27
X241 vss__label11xt230 sink_gate__label1xt28 first_p__a_n11268_n38717t8 vss__label11xt220 sky130_fd_pr__nfet_g5v0d10v5 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=2
X262 cm_tail__a_n19958_n8181t634 cm_sense__label0xt4 cm_fold__a_n9040_n53946t51 vdd__label9xt623 sky130_fd_pr__pfet_g5v0d10v5 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=1
X306 vss__label11xt232 sink_gate__label1xt26 first_p__a_n11268_n38717t9 vss__label11xt208 sky130_fd_pr__nfet_g5v0d10v5 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=2
X315 cm_tail__a_n19958_n8181t625 cm_sense__label0xt13 cm_fold__a_n9040_n53946t42 vdd__label9xt619 sky130_fd_pr__pfet_g5v0d10v5 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=1
X336 cm_tail__a_n19958_n8181t631 cm_sense__label0xt7 cm_fold__a_n9040_n53946t48 vdd__label9xt626 sky130_fd_pr__pfet_g5v0d10v5 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=1
X355 vss__label11xt228 sink_gate__label1xt30 first_p__a_n11268_n38717t7 vss__label11xt204 sky130_fd_pr__nfet_g5v0d10v5 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=2
X365 cm_tail__a_n19958_n8181t610 cm_sense__label0xt28 cm_fold__a_n9040_n53946t27 vdd__label9xt623 sky130_fd_pr__pfet_g5v0d10v5 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=1
X422 cm_tail__a_n19958_n8181t607 cm_sense__label0xt31 cm_fold__a_n9040_n53946t24 vdd__label9xt626 sky130_fd_pr__pfet_g5v0d10v5 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=1
X433 vss__label11xt229 sink_gate__label1xt29 first_n__a_n9040_n56682t87 vss__label11xt214 sky130_fd_pr__nfet_g5v0d10v5 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=2
X441 vss__label11xt242 sink_gate__label1xt13 first_p__a_n11268_n38717t15 vss__label11xt220 sky130_fd_pr__nfet_g5v0d10v5 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=2
X452 cm_tail__a_n19958_n8181t616 cm_sense__label0xt22 cm_fold__a_n9040_n53946t33 vdd__label9xt620 sky130_fd_pr__pfet_g5v0d10v5 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=1
X475 vss__label11xt203 sink_gate__label1xt32 first_p__a_n11268_n38717t6 vss__label11xt202 sky130_fd_pr__nfet_g5v0d10v5 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=2
X486 cm_tail__a_n19958_n8181t630 cm_sense__label0xt8 cm_fold__a_n9040_n53946t47 vdd__label9xt624 sky130_fd_pr__pfet_g5v0d10v5 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=1
X506 vss__label11xt223 sink_gate__label1xt25 first_n__a_n9040_n56682t89 vss__label11xt210 sky130_fd_pr__nfet_g5v0d10v5 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=2
X547 vss__label11xt249 sink_gate__label1xt4 first_n__a_n9040_n56682t100 vss__label11xt220 sky130_fd_pr__nfet_g5v0d10v5 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=2
X555 vss__label11xt239 sink_gate__label1xt15 first_n__a_n9040_n56682t94 vss__label11xt204 sky130_fd_pr__nfet_g5v0d10v5 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=2
X575 cm_tail__a_n19958_n8181t632 cm_sense__label0xt6 cm_fold__a_n9040_n53946t49 vdd__label9xt622 sky130_fd_pr__pfet_g5v0d10v5 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=1
X593 vss__label11xt221 sink_gate__label1xt37 first_n__a_n9040_n56682t83 vss__label11xt220 sky130_fd_pr__nfet_g5v0d10v5 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=2
X654 vss__label11xt240 sink_gate__label1xt14 first_n__a_n9040_n56682t95 vss__label11xt214 sky130_fd_pr__nfet_g5v0d10v5 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=2
X660 vss__label11xt247 sink_gate__label1xt6 first_n vss__label11xt204 sky130_fd_pr__nfet_g5v0d10v5 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=2
X670 cm_tail__a_n19958_n8181t608 cm_sense__label0xt30 cm_fold__a_n9040_n53946t25 vdd__label9xt622 sky130_fd_pr__pfet_g5v0d10v5 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=1
X679 vss__label11xt227 sink_gate__label1xt31 first_n__a_n9040_n56682t86 vss__label11xt212 sky130_fd_pr__nfet_g5v0d10v5 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=2
X680 vss__label11xt231 sink_gate__label1xt27 first_n__a_n9040_n56682t88 vss__label11xt216 sky130_fd_pr__nfet_g5v0d10v5 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=2
X686 vss__label11xt237 sink_gate__label1xt17 first_p__a_n11268_n38717t13 vss__label11xt202 sky130_fd_pr__nfet_g5v0d10v5 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=2
X689 vss__label11xt226 sink_gate__label1xt34 first_p__a_n11268_n38717t5 vss__label11xt208 sky130_fd_pr__nfet_g5v0d10v5 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=2
X700 vss__label11xt219 sink_gate__label1xt39 first_n__a_n9040_n56682t82 vss__label11xt204 sky130_fd_pr__nfet_g5v0d10v5 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=2
X729 net_73_71_n167_525__a_14742_n33505t0 cm_sense__label0xt0 vss__label11xt181 sky130_fd_pr__res_high_po_0p69 l=26.27
X762 vss__label11xt248 sink_gate__label1xt5 first_p__a_n11268_n38717t19 vss__label11xt214 sky130_fd_pr__nfet_g5v0d10v5 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=2
X776 cm_tail__a_n19958_n8181t620 cm_sense__label0xt18 cm_fold__a_n9040_n53946t37 vdd__label9xt619 sky130_fd_pr__pfet_g5v0d10v5 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=1
X794 vss__label11xt246 sink_gate__label1xt8 first_n__a_n9040_n56682t98 vss__label11xt202 sky130_fd_pr__nfet_g5v0d10v5 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=2
X797 vss__label11xt215 sink_gate__label1xt38 first_p__a_n11268_n38717t3 vss__label11xt214 sky130_fd_pr__nfet_g5v0d10v5 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=2
X801 cm_tail__a_n19958_n8181t628 cm_sense__label0xt10 cm_fold__a_n9040_n53946t45 vdd__label9xt623 sky130_fd_pr__pfet_g5v0d10v5 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=1
X828 vss__label11xt218 sink_gate__label1xt41 first_n__a_n9040_n56682t81 vss__label11xt202 sky130_fd_pr__nfet_g5v0d10v5 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=2
X879 cm_tail__a_n19958_n8181t617 cm_sense__label0xt21 cm_fold__a_n9040_n53946t34 vdd__label9xt625 sky130_fd_pr__pfet_g5v0d10v5 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=1
X902 vss__label11xt238 sink_gate__label1xt16 first_p__a_n11268_n38717t14 vss__label11xt212 sky130_fd_pr__nfet_g5v0d10v5 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=2
X903 vss__label11xt241 sink_gate__label1xt12 first_n__a_n9040_n56682t96 vss__label11xt216 sky130_fd_pr__nfet_g5v0d10v5 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=2
X905 vss__label11xt222 sink_gate__label1xt33 first_n__a_n9040_n56682t85 vss__label11xt210 sky130_fd_pr__nfet_g5v0d10v5 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=2
X911 vss__label11xt235 sink_gate__label1xt19 first_p__a_n11268_n38717t12 vss__label11xt208 sky130_fd_pr__nfet_g5v0d10v5 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=2
X946 cm_tail__a_n19958_n8181t614 cm_sense__label0xt24 cm_fold__a_n9040_n53946t31 vdd__label9xt619 sky130_fd_pr__pfet_g5v0d10v5 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=1
X955 cm_tail__a_n19958_n8181t624 cm_sense__label0xt14 cm_fold__a_n9040_n53946t41 vdd__label9xt624 sky130_fd_pr__pfet_g5v0d10v5 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=1
X1000 vss__label11xt244 sink_gate__label1xt7 first_p__a_n11268_n38717t18 vss__label11xt212 sky130_fd_pr__nfet_g5v0d10v5 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=2
X1001 vss__label11xt251 sink_gate__label1xt3 first_p__a_n11268_n38717t20 vss__label11xt216 sky130_fd_pr__nfet_g5v0d10v5 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=2
X1009 vss__label11xt245 sink_gate__label1xt10 first_n__a_n9040_n56682t97 vss__label11xt208 sky130_fd_pr__nfet_g5v0d10v5 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=2
X1021 cm_tail__a_n19958_n8181t621 cm_sense__label0xt17 cm_fold__a_n9040_n53946t38 vdd__label9xt627 sky130_fd_pr__pfet_g5v0d10v5 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=1
X1022 sink_gate__label1xt2 vss__label11xt250 sky130_fd_pr__cap_mim_m3_1 l=5 w=5
X1042 vss__label11xt213 sink_gate__label1xt40 first_p__a_n11268_n38717t2 vss__label11xt212 sky130_fd_pr__nfet_g5v0d10v5 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=2
X1047 vss__label11xt217 sink_gate__label1xt36 first_p__a_n11268_n38717t4 vss__label11xt216 sky130_fd_pr__nfet_g5v0d10v5 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=2
X1051 cm_tail__a_n19958_n8181t629 cm_sense__label0xt9 cm_fold__a_n9040_n53946t46 vdd__label9xt621 sky130_fd_pr__pfet_g5v0d10v5 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=1
X1053 vss__label11xt209 sink_gate__label1xt43 first_n__a_n9040_n56682t80 vss__label11xt208 sky130_fd_pr__nfet_g5v0d10v5 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=2
X1114 vss__label11xt236 sink_gate__label1xt18 first_n__a_n9040_n56682t93 vss__label11xt210 sky130_fd_pr__nfet_g5v0d10v5 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=2
X1118 cm_tail__a_n19958_n8181t626 cm_sense__label0xt12 cm_fold__a_n9040_n53946t43 vdd__label9xt622 sky130_fd_pr__pfet_g5v0d10v5 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=1
X1141 vss__label11xt206 sink_gate__label1xt35 first_n__a_n9040_n56682t84 vss__label11xt200 sky130_fd_pr__nfet_g5v0d10v5 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=2
X1177 cm_tail__a_n19958_n8181t615 cm_sense__label0xt23 cm_fold__a_n9040_n53946t32 vdd__label9xt627 sky130_fd_pr__pfet_g5v0d10v5 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=1
X1212 vss__label11xt243 sink_gate__label1xt9 first_p__a_n11268_n38717t17 vss__label11xt210 sky130_fd_pr__nfet_g5v0d10v5 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=2
X1235 cm_tail__a_n19958_n8181t635 cm_sense__label0xt3 cm_fold__a_n9040_n53946t52 vdd__label9xt625 sky130_fd_pr__pfet_g5v0d10v5 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=1
X1250 vss__label11xt211 sink_gate__label1xt42 first_p__a_n11268_n38717t1 vss__label11xt210 sky130_fd_pr__nfet_g5v0d10v5 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=2
X1256 cm_tail__a_n19958_n8181t622 cm_sense__label0xt16 cm_fold__a_n9040_n53946t39 vdd__label9xt623 sky130_fd_pr__pfet_g5v0d10v5 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=1
X1321 cm_tail__a_n19958_n8181t619 cm_sense__label0xt19 cm_fold__a_n9040_n53946t36 vdd__label9xt626 sky130_fd_pr__pfet_g5v0d10v5 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=1
X1329 cm_tail__a_n19958_n8181t611 cm_sense__label0xt27 cm_fold__a_n9040_n53946t28 vdd__label9xt625 sky130_fd_pr__pfet_g5v0d10v5 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=1
X1350 vss__label11xt225 sink_gate__label1xt20 first_n__a_n9040_n56682t92 vss__label11xt200 sky130_fd_pr__nfet_g5v0d10v5 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=2
X1351 cm_tail__a_n19958_n8181t627 cm_sense__label0xt11 cm_fold__a_n9040_n53946t44 vdd__label9xt620 sky130_fd_pr__pfet_g5v0d10v5 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=1
X1372 vss__label11xt234 sink_gate__label1xt21 first_p__a_n11268_n38717t11 vss__label11xt220 sky130_fd_pr__nfet_g5v0d10v5 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=2
X1447 iq_ctrl__a_n20416_n38010t2 sink_gate__label1xt0 vss__label11xt168 sky130_fd_pr__res_high_po_0p69 l=9.51
X1455 vss__label11xt201 sink_gate__label1xt11 first_p__a_n11268_n38717t16 vss__label11xt200 sky130_fd_pr__nfet_g5v0d10v5 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=2
X1486 cm_tail__a_n19958_n8181t636 cm_sense__label0xt2 cm_fold__a_n9040_n53946t53 vdd__label9xt624 sky130_fd_pr__pfet_g5v0d10v5 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=1
X1492 vss__label11xt205 sink_gate__label1xt23 first_p__a_n11268_n38717t10 vss__label11xt204 sky130_fd_pr__nfet_g5v0d10v5 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=2
X1501 vss__label11xt207 sink_gate__label1xt44 first_p__a_n11268_n38717t0 vss__label11xt200 sky130_fd_pr__nfet_g5v0d10v5 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=2
X1503 cm_tail__a_n19958_n8181t613 cm_sense__label0xt25 cm_fold__a_n9040_n53946t30 vdd__label9xt626 sky130_fd_pr__pfet_g5v0d10v5 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=1
X1509 cm_tail__a_n19958_n8181t623 cm_sense__label0xt15 cm_fold__a_n9040_n53946t40 vdd__label9xt621 sky130_fd_pr__pfet_g5v0d10v5 ad=1.45 pd=10.58 as=1.45 ps=10.58 w=5 l=1
Rw519 sink_gate__label1xn1 sink_gate__label1xt1 104.68
Rw520 sink_gate__label1xn1 sink_gate__label1xt0 41.8484
Rw521 sink_gate__label1xn1 sink_gate__label1xn40 116.746
Rw522 sink_gate__label1xn1 sink_gate__label1xn3 45.2656
Rw523 sink_gate__label1xn1 sink_gate__label1xt44 4269.8
Rw524 sink_gate sink_gate__label1xt2 13.5752
Rw525 sink_gate sink_gate__label1xn1 23.6516
Rw526 sink_gate sink_gate__label1xn40 607.584
Rw527 sink_gate sink_gate__label1xn3 235.576
Rw528 sink_gate sink_gate__label1xt44 22221.4
Rw529 sink_gate__label1xn3 sink_gate__label1xt43 110.588
Rw530 sink_gate__label1xn3 sink_gate__label1xt44 129.524
Rw531 sink_gate__label1xn3 sink_gate__label1xt42 167.346
Rw532 sink_gate__label1xn3 sink_gate__label1xn6 3.56699
Rw533 sink_gate__label1xn3 sink_gate__label1xt41 336.466
Rw534 sink_gate__label1xn3 sink_gate__label1xn40 11.0321
Rw535 sink_gate__label1xn6 sink_gate__label1xt40 110.588
Rw536 sink_gate__label1xn6 sink_gate__label1xt39 167.346
Rw537 sink_gate__label1xn6 sink_gate__label1xt41 167.346
Rw538 sink_gate__label1xn6 sink_gate__label1xt42 336.466
Rw539 sink_gate__label1xn6 sink_gate__label1xn9 3.56699
Rw540 sink_gate__label1xn6 sink_gate__label1xt38 336.466
Rw541 sink_gate__label1xn9 sink_gate__label1xt37 110.588
Rw542 sink_gate__label1xn9 sink_gate__label1xt36 126.26
Rw543 sink_gate__label1xn9 sink_gate__label1xt38 167.346
Rw544 sink_gate__label1xn9 sink_gate__label1xt39 336.466
Rw545 sink_gate__label1xn13 sink_gate__label1xn9 10.2091
Rw546 sink_gate__label1xn13 sink_gate__label1xt36 963
Rw547 sink_gate__label1xn13 sink_gate__label1xt27 244.635
Rw548 sink_gate__label1xn13 sink_gate__label1xn32 22.2301
Rw549 sink_gate__label1xn13 sink_gate__label1xn38 14.0394
Rw550 sink_gate__label1xn13 sink_gate__label1xt21 1324.31
Rw551 sink_gate__label1xn13 sink_gate__label1xt28 310.621
Rw552 sink_gate__label1xn13 sink_gate__label1xt29 419.266
Rw553 sink_gate__label1xn13 sink_gate__label1xt30 634.45
Rw554 sink_gate__label1xn13 sink_gate__label1xn44 13.5233
Rw555 sink_gate__label1xn13 sink_gate__label1xt31 1275.63
Rw556 sink_gate__label1xn13 sink_gate__label1xt3 1042.18
Rw557 sink_gate__label1xn13 sink_gate__label1xt4 1323.29
Rw558 sink_gate__label1xn13 sink_gate__label1xt5 1786.14
Rw559 sink_gate__label1xn13 sink_gate__label1xt6 2702.85
Rw560 sink_gate__label1xn13 sink_gate__label1xn17 57.6114
Rw561 sink_gate__label1xn13 sink_gate__label1xt7 5434.35
Rw562 sink_gate__label1xn40 sink_gate__label1xt35 320.804
Rw563 sink_gate__label1xn40 sink_gate__label1xt26 465.072
Rw564 sink_gate__label1xn40 sink_gate__label1xt25 589.336
Rw565 sink_gate__label1xn40 sink_gate__label1xt34 485.453
Rw566 sink_gate__label1xn40 sink_gate__label1xn44 10.3474
Rw567 sink_gate__label1xn40 sink_gate__label1xt33 976.052
Rw568 sink_gate__label1xn40 sink_gate__label1xt44 1040.63
Rw569 sink_gate__label1xn40 sink_gate__label1xt24 792.747
Rw570 sink_gate__label1xn40 sink_gate__label1xt23 2394.7
Rw571 sink_gate__label1xn44 sink_gate__label1xt32 110.588
Rw572 sink_gate__label1xn44 sink_gate__label1xt33 128.111
Rw573 sink_gate__label1xn44 sink_gate__label1xt31 125.965
Rw574 sink_gate__label1xn44 sink_gate__label1xt34 150.338
Rw575 sink_gate__label1xn44 sink_gate__label1xt35 179.595
Rw576 sink_gate__label1xn44 sink_gate__label1xt30 144.53
Rw577 sink_gate__label1xn44 sink_gate__label1xt29 167.431
Rw578 sink_gate__label1xn44 sink_gate__label1xt28 196.481
Rw579 sink_gate__label1xn44 sink_gate__label1xt27 234.717
Rw580 sink_gate__label1xt27 sink_gate__label1xt28 5391.28
Rw581 sink_gate__label1xt27 sink_gate__label1xt29 7276.97
Rw582 sink_gate__label1xt27 sink_gate__label1xt30 11011.8
Rw583 sink_gate__label1xt27 sink_gate__label1xt31 22140.3
Rw584 sink_gate__label1xt28 sink_gate__label1xt29 6091.54
Rw585 sink_gate__label1xt28 sink_gate__label1xt30 9217.94
Rw586 sink_gate__label1xt28 sink_gate__label1xt31 18533.6
Rw587 sink_gate__label1xt29 sink_gate__label1xt30 7855.07
Rw588 sink_gate__label1xt29 sink_gate__label1xt31 15793.4
Rw589 sink_gate__label1xt30 sink_gate__label1xt31 13633.2
Rw590 sink_gate__label1xt33 sink_gate__label1xt34 14181.1
Rw591 sink_gate__label1xt33 sink_gate__label1xt35 16940.8
Rw592 sink_gate__label1xt34 sink_gate__label1xt35 8425.72
Rw593 sink_gate__label1xn23 sink_gate__label1xt11 405.606
Rw594 sink_gate__label1xn23 sink_gate__label1xt20 320.804
Rw595 sink_gate__label1xn23 sink_gate__label1xn40 9.04481
Rw596 sink_gate__label1xn23 sink_gate__label1xt10 613.778
Rw597 sink_gate__label1xn23 sink_gate__label1xt9 1234.06
Rw598 sink_gate__label1xn23 sink_gate__label1xt19 485.453
Rw599 sink_gate__label1xn23 sink_gate__label1xn27 10.3474
Rw600 sink_gate__label1xn23 sink_gate__label1xt18 976.052
Rw601 sink_gate__label1xn23 sink_gate__label1xt26 890.697
Rw602 sink_gate__label1xn23 sink_gate__label1xt25 1128.68
Rw603 sink_gate__label1xn23 sink_gate__label1xt24 1518.25
Rw604 sink_gate__label1xn23 sink_gate__label1xn38 48.6207
Rw605 sink_gate__label1xn23 sink_gate__label1xt23 4586.28
Rw606 sink_gate__label1xn38 sink_gate__label1xt22 110.588
Rw607 sink_gate__label1xn38 sink_gate__label1xt23 122.893
Rw608 sink_gate__label1xn38 sink_gate__label1xt21 125.174
Rw609 sink_gate__label1xn38 sink_gate__label1xt24 153.863
Rw610 sink_gate__label1xn38 sink_gate__label1xt25 173.941
Rw611 sink_gate__label1xn38 sink_gate__label1xt26 197.636
Rw612 sink_gate__label1xn38 sink_gate__label1xn40 25.387
Rw613 sink_gate__label1xn38 sink_gate__label1xt3 3366.26
Rw614 sink_gate__label1xn38 sink_gate__label1xt4 4274.24
Rw615 sink_gate__label1xn38 sink_gate__label1xt5 5769.23
Rw616 sink_gate__label1xn38 sink_gate__label1xt6 8730.22
Rw617 sink_gate__label1xn38 sink_gate__label1xt7 17553
Rw618 sink_gate__label1xt21 sink_gate__label1xt3 317531
Rw619 sink_gate__label1xt21 sink_gate__label1xt4 403180
Rw620 sink_gate__label1xt21 sink_gate__label1xt5 544199
Rw621 sink_gate__label1xt21 sink_gate__label1xt6 823502
Rw622 sink_gate__label1xt21 sink_gate__label1xt7 1.65573e+06
Rw623 sink_gate__label1xt23 sink_gate__label1xt24 14513.5
Rw624 sink_gate__label1xt23 sink_gate__label1xt25 16407.4
Rw625 sink_gate__label1xt23 sink_gate__label1xt26 18642.5
Rw626 sink_gate__label1xt24 sink_gate__label1xt25 5431.56
Rw627 sink_gate__label1xt24 sink_gate__label1xt26 6171.47
Rw628 sink_gate__label1xt25 sink_gate__label1xt26 4587.93
Rw629 sink_gate__label1xn27 sink_gate__label1xt17 110.588
Rw630 sink_gate__label1xn27 sink_gate__label1xt18 128.111
Rw631 sink_gate__label1xn27 sink_gate__label1xt16 140.417
Rw632 sink_gate__label1xn27 sink_gate__label1xt19 150.338
Rw633 sink_gate__label1xn27 sink_gate__label1xt20 179.595
Rw634 sink_gate__label1xn27 sink_gate__label1xt15 189.53
Rw635 sink_gate__label1xn27 sink_gate__label1xt14 286.805
Rw636 sink_gate__label1xn27 sink_gate__label1xn32 6.11325
Rw637 sink_gate__label1xn27 sink_gate__label1xt13 576.65
Rw638 sink_gate__label1xn32 sink_gate__label1xt12 110.588
Rw639 sink_gate__label1xn32 sink_gate__label1xt13 140.417
Rw640 sink_gate__label1xn32 sink_gate__label1xt14 189.53
Rw641 sink_gate__label1xn32 sink_gate__label1xn38 71.8033
Rw642 sink_gate__label1xn32 sink_gate__label1xt21 6773.05
Rw643 sink_gate__label1xn32 sink_gate__label1xt15 286.805
Rw644 sink_gate__label1xn32 sink_gate__label1xt16 576.65
Rw645 sink_gate__label1xn32 sink_gate__label1xt3 693.853
Rw646 sink_gate__label1xn32 sink_gate__label1xt4 881.008
Rw647 sink_gate__label1xn32 sink_gate__label1xt5 1189.15
Rw648 sink_gate__label1xn32 sink_gate__label1xt6 1799.47
Rw649 sink_gate__label1xn32 sink_gate__label1xt7 3618.02
Rw650 sink_gate__label1xt13 sink_gate__label1xt14 17878
Rw651 sink_gate__label1xt13 sink_gate__label1xt15 27053.6
Rw652 sink_gate__label1xt13 sink_gate__label1xt16 54394.1
Rw653 sink_gate__label1xt14 sink_gate__label1xt15 13455.5
Rw654 sink_gate__label1xt14 sink_gate__label1xt16 27053.6
Rw655 sink_gate__label1xt15 sink_gate__label1xt16 17878
Rw656 sink_gate__label1xt18 sink_gate__label1xt19 14181.1
Rw657 sink_gate__label1xt18 sink_gate__label1xt20 16940.8
Rw658 sink_gate__label1xt19 sink_gate__label1xt20 8425.72
Rw659 sink_gate__label1xn17 sink_gate__label1xt8 110.588
Rw660 sink_gate__label1xn17 sink_gate__label1xt9 124.89
Rw661 sink_gate__label1xn17 sink_gate__label1xt7 122.438
Rw662 sink_gate__label1xn17 sink_gate__label1xt10 141.716
Rw663 sink_gate__label1xn17 sink_gate__label1xn23 13.0827
Rw664 sink_gate__label1xn17 sink_gate__label1xt11 161.799
Rw665 sink_gate__label1xn17 sink_gate__label1xt6 135.524
Rw666 sink_gate__label1xn17 sink_gate__label1xt5 149.962
Rw667 sink_gate__label1xn17 sink_gate__label1xt4 165.875
Rw668 sink_gate__label1xn17 sink_gate__label1xt3 183.39
Rw669 sink_gate__label1xn17 sink_gate__label1xn32 38.3559
Rw670 sink_gate__label1xn17 sink_gate__label1xn38 186.085
Rw671 sink_gate__label1xn17 sink_gate__label1xt21 17553
Rw672 sink_gate__label1xt3 sink_gate__label1xt4 4212.34
Rw673 sink_gate__label1xt3 sink_gate__label1xt5 5685.68
Rw674 sink_gate__label1xt3 sink_gate__label1xt6 8603.78
Rw675 sink_gate__label1xt3 sink_gate__label1xt7 17298.8
Rw676 sink_gate__label1xt4 sink_gate__label1xt5 5142.64
Rw677 sink_gate__label1xt4 sink_gate__label1xt6 7782.04
Rw678 sink_gate__label1xt4 sink_gate__label1xt7 15646.6
Rw679 sink_gate__label1xt5 sink_gate__label1xt6 7035.5
Rw680 sink_gate__label1xt5 sink_gate__label1xt7 14145.6
Rw681 sink_gate__label1xt6 sink_gate__label1xt7 12783.7
Rw682 sink_gate__label1xt10 sink_gate__label1xt11 7590.83
Rw683 sink_gate__label1xt10 sink_gate__label1xt9 13367.8
Rw684 sink_gate__label1xt11 sink_gate__label1xt9 15262.1
Rw685 sink_gate__label1xt38 sink_gate__label1xt39 31738.1
Rw686 sink_gate__label1xt41 sink_gate__label1xt42 31738.1
Rw1374 cm_sense cm_sense__label0xn37 32.1301
Rw1375 cm_sense cm_sense__label0xn3 39.3248
Rw1376 cm_sense cm_sense__label0xn31 18.3531
Rw1377 cm_sense cm_sense__label0xt7 2520.39
Rw1378 cm_sense__label0xn37 cm_sense__label0xt0 26.4262
Rw1379 cm_sense__label0xn37 cm_sense__label0xt1 26.4301
Rw1380 cm_sense__label0xn31 cm_sense__label0xt6 214.643
Rw1381 cm_sense__label0xn31 cm_sense__label0xt7 271.193
Rw1382 cm_sense__label0xn31 cm_sense__label0xt5 258.768
Rw1383 cm_sense__label0xn31 cm_sense__label0xt4 433.981
Rw1384 cm_sense__label0xn31 cm_sense__label0xn35 4.7523
Rw1385 cm_sense__label0xn31 cm_sense__label0xt3 652.622
Rw1386 cm_sense__label0xn35 cm_sense__label0xt2 214.643
Rw1387 cm_sense__label0xn35 cm_sense__label0xn9 24.5539
Rw1388 cm_sense__label0xn35 cm_sense__label0xt3 324.484
Rw1389 cm_sense__label0xn35 cm_sense__label0xt14 27969.5
Rw1390 cm_sense__label0xn35 cm_sense__label0xt4 433.981
Rw1391 cm_sense__label0xn35 cm_sense__label0xt5 1304.83
Rw1392 cm_sense__label0xt3 cm_sense__label0xt4 59597.6
Rw1393 cm_sense__label0xt3 cm_sense__label0xt5 179189
Rw1394 cm_sense__label0xt4 cm_sense__label0xt5 119157
Rw1395 cm_sense__label0xn2 cm_sense__label0xt20 919.706
Rw1396 cm_sense__label0xn2 cm_sense__label0xn21 10.0712
Rw1397 cm_sense__label0xn2 cm_sense__label0xt21 1383.06
Rw1398 cm_sense__label0xn2 cm_sense__label0xt26 1109.01
Rw1399 cm_sense__label0xn2 cm_sense__label0xn27 12.1441
Rw1400 cm_sense__label0xn2 cm_sense__label0xt27 3334.38
Rw1401 cm_sense__label0xn2 cm_sense__label0xn35 38.1888
Rw1402 cm_sense__label0xn2 cm_sense__label0xn9 27.5769
Rw1403 cm_sense__label0xn2 cm_sense__label0xt14 3497.76
Rw1404 cm_sense__label0xn27 cm_sense__label0xt28 214.643
Rw1405 cm_sense__label0xn27 cm_sense__label0xt29 247.07
Rw1406 cm_sense__label0xn27 cm_sense__label0xt27 230.961
Rw1407 cm_sense__label0xn27 cm_sense__label0xt26 270.04
Rw1408 cm_sense__label0xn27 cm_sense__label0xt30 266.216
Rw1409 cm_sense__label0xn27 cm_sense__label0xt31 312.334
Rw1410 cm_sense__label0xt26 cm_sense__label0xt27 74144.2
Rw1411 cm_sense__label0xt29 cm_sense__label0xt30 36558.8
Rw1412 cm_sense__label0xt29 cm_sense__label0xt31 42892
Rw1413 cm_sense__label0xt30 cm_sense__label0xt31 28522.4
Rw1414 cm_sense__label0xn3 cm_sense__label0xt13 520.033
Rw1415 cm_sense__label0xn3 cm_sense__label0xn31 13.2913
Rw1416 cm_sense__label0xn3 cm_sense__label0xt7 1825.26
Rw1417 cm_sense__label0xn3 cm_sense__label0xt19 1675.76
Rw1418 cm_sense__label0xn3 cm_sense__label0xt18 1964.62
Rw1419 cm_sense__label0xn3 cm_sense__label0xt12 609.97
Rw1420 cm_sense__label0xn3 cm_sense__label0xt11 922.107
Rw1421 cm_sense__label0xn3 cm_sense__label0xt17 2964.8
Rw1422 cm_sense__label0xn3 cm_sense__label0xt16 5951.19
Rw1423 cm_sense__label0xn3 cm_sense__label0xt10 1233.27
Rw1424 cm_sense__label0xn3 cm_sense__label0xn9 13.49
Rw1425 cm_sense__label0xn3 cm_sense__label0xt9 3707.99
Rw1426 cm_sense__label0xn17 cm_sense__label0xn3 9.82784
Rw1427 cm_sense__label0xn17 cm_sense__label0xt25 676.137
Rw1428 cm_sense__label0xn17 cm_sense__label0xt31 746.258
Rw1429 cm_sense__label0xn17 cm_sense__label0xt19 851.366
Rw1430 cm_sense__label0xn17 cm_sense__label0xt18 998.118
Rw1431 cm_sense__label0xn17 cm_sense__label0xt24 904.3
Rw1432 cm_sense__label0xn17 cm_sense__label0xn21 9.90252
Rw1433 cm_sense__label0xn17 cm_sense__label0xt23 2718.91
Rw1434 cm_sense__label0xn17 cm_sense__label0xt30 1251.55
Rw1435 cm_sense__label0xn17 cm_sense__label0xn27 13.7051
Rw1436 cm_sense__label0xn17 cm_sense__label0xt29 1882.09
Rw1437 cm_sense__label0xn17 cm_sense__label0xt17 1506.26
Rw1438 cm_sense__label0xn17 cm_sense__label0xt16 3023.48
Rw1439 cm_sense__label0xn21 cm_sense__label0xt22 214.643
Rw1440 cm_sense__label0xn21 cm_sense__label0xt23 235.198
Rw1441 cm_sense__label0xn21 cm_sense__label0xt21 257.596
Rw1442 cm_sense__label0xn21 cm_sense__label0xt20 285.092
Rw1443 cm_sense__label0xn21 cm_sense__label0xt24 288.299
Rw1444 cm_sense__label0xn21 cm_sense__label0xt25 323.669
Rw1445 cm_sense__label0xt20 cm_sense__label0xt21 39151
Rw1446 cm_sense__label0xt23 cm_sense__label0xt24 79157.4
Rw1447 cm_sense__label0xt23 cm_sense__label0xt25 88868.9
Rw1448 cm_sense__label0xt24 cm_sense__label0xt25 29557.5
Rw1449 cm_sense__label0xn15 cm_sense__label0xt15 214.643
Rw1450 cm_sense__label0xn15 cm_sense__label0xt16 246.072
Rw1451 cm_sense__label0xn15 cm_sense__label0xt14 234.073
Rw1452 cm_sense__label0xn15 cm_sense__label0xn2 12.7392
Rw1453 cm_sense__label0xn15 cm_sense__label0xn35 101.868
Rw1454 cm_sense__label0xn15 cm_sense__label0xn9 73.5608
Rw1455 cm_sense__label0xn15 cm_sense__label0xt17 285.845
Rw1456 cm_sense__label0xn15 cm_sense__label0xt18 338.017
Rw1457 cm_sense__label0xn15 cm_sense__label0xt19 370.49
Rw1458 cm_sense__label0xn15 cm_sense__label0xn3 43.3357
Rw1459 cm_sense__label0xn15 cm_sense__label0xn17 22.0165
Rw1460 cm_sense__label0xt16 cm_sense__label0xt17 39254.3
Rw1461 cm_sense__label0xt16 cm_sense__label0xt18 46419.1
Rw1462 cm_sense__label0xt16 cm_sense__label0xt19 50878.5
Rw1463 cm_sense__label0xt17 cm_sense__label0xt18 23125.4
Rw1464 cm_sense__label0xt17 cm_sense__label0xt19 25347
Rw1465 cm_sense__label0xt18 cm_sense__label0xt19 16796.1
Rw1466 cm_sense__label0xn9 cm_sense__label0xt8 214.879
Rw1467 cm_sense__label0xn9 cm_sense__label0xt9 231.314
Rw1468 cm_sense__label0xn9 cm_sense__label0xt14 20197.4
Rw1469 cm_sense__label0xn9 cm_sense__label0xt10 270.747
Rw1470 cm_sense__label0xn9 cm_sense__label0xt11 294.812
Rw1471 cm_sense__label0xn9 cm_sense__label0xt12 355.381
Rw1472 cm_sense__label0xn9 cm_sense__label0xt13 394.482
Rw1473 cm_sense__label0xt10 cm_sense__label0xt11 26952
Rw1474 cm_sense__label0xt10 cm_sense__label0xt9 74420.1
Rw1475 cm_sense__label0xt10 cm_sense__label0xt12 32489.3
Rw1476 cm_sense__label0xt10 cm_sense__label0xt13 36063.9
Rw1477 cm_sense__label0xt11 cm_sense__label0xt12 24292
Rw1478 cm_sense__label0xt11 cm_sense__label0xt13 26964.8
Rw1479 cm_sense__label0xt11 cm_sense__label0xt9 81034.8
Rw1480 cm_sense__label0xt12 cm_sense__label0xt13 17837.1
Rw1481 cm_sense__label0xt12 cm_sense__label0xt9 97683.3
Rw1482 cm_sense__label0xt13 cm_sense__label0xt9 108431
.ends adc_driver
