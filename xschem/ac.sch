v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {adc_driver ac bench, written by engine/rimfire.tcl size adc_driver} -200 -300 0 0 0.4 0.4 {}
C {adc_driver.sym} 0 0 0 0 {name=x1}
C {lab_pin.sym} -100 0 0 0 {name=l1 sig_type=std_logic lab=vinp}
C {lab_pin.sym} -100 20 0 0 {name=l2 sig_type=std_logic lab=vinn}
C {lab_pin.sym} 100 0 0 0 {name=l3 sig_type=std_logic lab=voutp}
C {lab_pin.sym} 100 20 0 0 {name=l4 sig_type=std_logic lab=voutn}
C {lab_pin.sym} -100 40 0 0 {name=l5 sig_type=std_logic lab=vocm}
C {lab_pin.sym} -100 60 0 0 {name=l6 sig_type=std_logic lab=ibias}
C {lab_pin.sym} -100 80 0 0 {name=l7 sig_type=std_logic lab=pd}
C {lab_pin.sym} 100 40 0 0 {name=l8 sig_type=std_logic lab=vdd}
C {lab_pin.sym} 100 60 0 0 {name=l9 sig_type=std_logic lab=vddo}
C {lab_pin.sym} 100 80 0 0 {name=l10 sig_type=std_logic lab=vss}
C {vsource.sym} -400 300 0 0 {name=vdd
value=\{vdd\}
}
C {lab_pin.sym} -400 270 0 0 {name=l11 sig_type=std_logic lab=vdd}
C {lab_pin.sym} -400 330 0 0 {name=l12 sig_type=std_logic lab=0}
C {vsource.sym} -280 300 0 0 {name=vddo
value=\{vdd\}
}
C {lab_pin.sym} -280 270 0 0 {name=l13 sig_type=std_logic lab=vddo}
C {lab_pin.sym} -280 330 0 0 {name=l14 sig_type=std_logic lab=0}
C {vsource.sym} -160 300 0 0 {name=vss
value=0
}
C {lab_pin.sym} -160 270 0 0 {name=l15 sig_type=std_logic lab=vss}
C {lab_pin.sym} -160 330 0 0 {name=l16 sig_type=std_logic lab=0}
C {vsource.sym} -40 300 0 0 {name=vocm
value=0.9
}
C {lab_pin.sym} -40 270 0 0 {name=l17 sig_type=std_logic lab=vocm}
C {lab_pin.sym} -40 330 0 0 {name=l18 sig_type=std_logic lab=0}
C {vsource.sym} 80 300 0 0 {name=vpd
value=0
}
C {lab_pin.sym} 80 270 0 0 {name=l19 sig_type=std_logic lab=pd}
C {lab_pin.sym} 80 330 0 0 {name=l20 sig_type=std_logic lab=0}
C {vsource.sym} 200 300 0 0 {name=vbias
value=\{vdd\}
}
C {lab_pin.sym} 200 270 0 0 {name=l21 sig_type=std_logic lab=bias_supply}
C {lab_pin.sym} 200 330 0 0 {name=l22 sig_type=std_logic lab=0}
C {isource.sym} 320 300 0 0 {name=ibias
value=10u
}
C {lab_pin.sym} 320 270 0 0 {name=l23 sig_type=std_logic lab=bias_supply}
C {lab_pin.sym} 320 330 0 0 {name=l24 sig_type=std_logic lab=ibias}
C {capa.sym} 440 300 0 0 {name=cl1
value=2p
}
C {lab_pin.sym} 440 270 0 0 {name=l25 sig_type=std_logic lab=voutp}
C {lab_pin.sym} 440 330 0 0 {name=l26 sig_type=std_logic lab=0}
C {capa.sym} 560 300 0 0 {name=cl2
value=2p
}
C {lab_pin.sym} 560 270 0 0 {name=l27 sig_type=std_logic lab=voutn}
C {lab_pin.sym} 560 330 0 0 {name=l28 sig_type=std_logic lab=0}
C {vsource.sym} 680 300 0 0 {name=vsp
value="dc 0.9 ac 0.5"
}
C {lab_pin.sym} 680 270 0 0 {name=l29 sig_type=std_logic lab=src_p}
C {lab_pin.sym} 680 330 0 0 {name=l30 sig_type=std_logic lab=0}
C {vsource.sym} 800 300 0 0 {name=vsn
value="dc 0.9 ac -0.5"
}
C {lab_pin.sym} 800 270 0 0 {name=l31 sig_type=std_logic lab=src_n}
C {lab_pin.sym} 800 330 0 0 {name=l32 sig_type=std_logic lab=0}
C {capa.sym} 920 300 0 0 {name=cinp
value=1
}
C {lab_pin.sym} 920 270 0 0 {name=l33 sig_type=std_logic lab=src_p}
C {lab_pin.sym} 920 330 0 0 {name=l34 sig_type=std_logic lab=vinp}
C {capa.sym} 1040 300 0 0 {name=cinn
value=1
}
C {lab_pin.sym} 1040 270 0 0 {name=l35 sig_type=std_logic lab=src_n}
C {lab_pin.sym} 1040 330 0 0 {name=l36 sig_type=std_logic lab=vinn}
C {vsource.sym} 1160 300 0 0 {name=vdc
value=0.9
}
C {lab_pin.sym} 1160 270 0 0 {name=l37 sig_type=std_logic lab=src_dc}
C {lab_pin.sym} 1160 330 0 0 {name=l38 sig_type=std_logic lab=0}
C {ind.sym} 1280 300 0 0 {name=lfp
value=1G
}
C {lab_pin.sym} 1280 270 0 0 {name=l39 sig_type=std_logic lab=voutp}
C {lab_pin.sym} 1280 330 0 0 {name=l40 sig_type=std_logic lab=top_p}
C {ind.sym} 1400 300 0 0 {name=lfn
value=1G
}
C {lab_pin.sym} 1400 270 0 0 {name=l41 sig_type=std_logic lab=voutn}
C {lab_pin.sym} 1400 330 0 0 {name=l42 sig_type=std_logic lab=top_n}
C {ind.sym} 1520 300 0 0 {name=lip
value=1G
}
C {lab_pin.sym} 1520 270 0 0 {name=l43 sig_type=std_logic lab=tap_n}
C {lab_pin.sym} 1520 330 0 0 {name=l44 sig_type=std_logic lab=vinn}
C {ind.sym} 1640 300 0 0 {name=lin
value=1G
}
C {lab_pin.sym} 1640 270 0 0 {name=l45 sig_type=std_logic lab=tap_p}
C {lab_pin.sym} 1640 330 0 0 {name=l46 sig_type=std_logic lab=vinp}
C {sky130_fd_pr/res_high_po.sym} 1760 300 0 0 {name=rinp
W=1.41
L=42.22
model=res_high_po
spiceprefix=X
mult=1
}
C {lab_pin.sym} 1760 270 0 0 {name=l47 sig_type=std_logic lab=src_dc}
C {lab_pin.sym} 1760 330 0 0 {name=l48 sig_type=std_logic lab=tap_n}
C {lab_pin.sym} 1740 300 0 0 {name=l49 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1880 300 0 0 {name=rfp
W=1.41
L=85.64
model=res_high_po
spiceprefix=X
mult=1
}
C {lab_pin.sym} 1880 270 0 0 {name=l50 sig_type=std_logic lab=tap_n}
C {lab_pin.sym} 1880 330 0 0 {name=l51 sig_type=std_logic lab=top_p}
C {lab_pin.sym} 1860 300 0 0 {name=l52 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2000 300 0 0 {name=rinn
W=1.41
L=42.22
model=res_high_po
spiceprefix=X
mult=1
}
C {lab_pin.sym} 2000 270 0 0 {name=l53 sig_type=std_logic lab=src_dc}
C {lab_pin.sym} 2000 330 0 0 {name=l54 sig_type=std_logic lab=tap_p}
C {lab_pin.sym} 1980 300 0 0 {name=l55 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 2120 300 0 0 {name=rfn
W=1.41
L=85.64
model=res_high_po
spiceprefix=X
mult=1
}
C {lab_pin.sym} 2120 270 0 0 {name=l56 sig_type=std_logic lab=tap_p}
C {lab_pin.sym} 2120 330 0 0 {name=l57 sig_type=std_logic lab=top_n}
C {lab_pin.sym} 2100 300 0 0 {name=l58 sig_type=std_logic lab=vss}
C {code_shown.sym} -400 450 0 0 {name=control only_toplevel=false value=".nodeset v(voutp)=0.9 v(voutn)=0.9
.control
op
let iq_ua = -i(vddo) / 2 * 1e6
print iq_ua > live.txt
ac dec 20 1 1g
let gain = v(voutp) - v(voutn)
meas ac gain_db find vdb(gain) at=1 > measures.txt
meas ac ugf_hz when vdb(gain)=0 fall=1 >> measures.txt
let ugf_mhz = ugf_hz / 1e6
print gain_db ugf_mhz > figures.txt
.endc"}
