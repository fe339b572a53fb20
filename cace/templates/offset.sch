v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {adc_driver offset template of the CACE datasheet, written by engine/rimfire.tcl size adc_driver} -200 -300 0 0 0.4 0.4 {}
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
value=0.9
}
C {lab_pin.sym} 680 270 0 0 {name=l29 sig_type=std_logic lab=src_p}
C {lab_pin.sym} 680 330 0 0 {name=l30 sig_type=std_logic lab=0}
C {vsource.sym} 800 300 0 0 {name=vsn
value=0.9
}
C {lab_pin.sym} 800 270 0 0 {name=l31 sig_type=std_logic lab=src_n}
C {lab_pin.sym} 800 330 0 0 {name=l32 sig_type=std_logic lab=0}
C {sky130_fd_pr/res_high_po.sym} 920 300 0 0 {name=rinp
W=1.41
L=42.22
model=res_high_po
spiceprefix=X
mult=1
}
C {lab_pin.sym} 920 270 0 0 {name=l33 sig_type=std_logic lab=src_p}
C {lab_pin.sym} 920 330 0 0 {name=l34 sig_type=std_logic lab=vinn}
C {lab_pin.sym} 900 300 0 0 {name=l35 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1040 300 0 0 {name=rfp
W=1.41
L=85.64
model=res_high_po
spiceprefix=X
mult=1
}
C {lab_pin.sym} 1040 270 0 0 {name=l36 sig_type=std_logic lab=vinn}
C {lab_pin.sym} 1040 330 0 0 {name=l37 sig_type=std_logic lab=voutp}
C {lab_pin.sym} 1020 300 0 0 {name=l38 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1160 300 0 0 {name=rinn
W=1.41
L=42.22
model=res_high_po
spiceprefix=X
mult=1
}
C {lab_pin.sym} 1160 270 0 0 {name=l39 sig_type=std_logic lab=src_n}
C {lab_pin.sym} 1160 330 0 0 {name=l40 sig_type=std_logic lab=vinp}
C {lab_pin.sym} 1140 300 0 0 {name=l41 sig_type=std_logic lab=vss}
C {sky130_fd_pr/res_high_po.sym} 1280 300 0 0 {name=rfn
W=1.41
L=85.64
model=res_high_po
spiceprefix=X
mult=1
}
C {lab_pin.sym} 1280 270 0 0 {name=l42 sig_type=std_logic lab=vinp}
C {lab_pin.sym} 1280 330 0 0 {name=l43 sig_type=std_logic lab=voutn}
C {lab_pin.sym} 1260 300 0 0 {name=l44 sig_type=std_logic lab=vss}
C {code_shown.sym} -400 450 0 0 {name=control only_toplevel=false value=".lib CACE\{PDK_ROOT\}/CACE\{PDK\}/libs.tech/combined/sky130.lib.spice CACE\{corner\}
.include CACE\{PDK_ROOT\}/CACE\{PDK\}/libs.tech/combined/continuous/parameters_res_CACE\{res\}.spice
.include CACE\{PDK_ROOT\}/CACE\{PDK\}/libs.tech/combined/continuous/parameters_cap_CACE\{cap\}.spice
.include CACE\{PDK_ROOT\}/CACE\{PDK\}/libs.tech/combined/rescap/CACE\{rescap\}.spice
.include CACE\{PDK_ROOT\}/CACE\{PDK\}/libs.tech/combined/rescap/CACE\{rescap\}__lin.spice
.include CACE\{DUT_path\}
.temp CACE\{temperature\}
.param vdd=CACE\{vdd\}
.option seed=CACE\{iterations\}
.nodeset v(voutp)=0.9 v(voutn)=0.9
.control
set num_threads=1
op
let iq_a = -i(vddo) / 2
let iq_ua = iq_a * 1e6
let vod = v(voutp) - v(voutn)
let cm_err_mv = ((v(voutp) + v(voutn)) / 2 - v(vocm)) * 1e3
alter vsp dc = 0.91
alter vsn dc = 0.89
op
let gain = (op1.vod - (v(voutp) - v(voutn))) / 0.02
let vos_mv = op1.vod / (1 + gain) * 1e3
let cm_err_mv = op1.cm_err_mv
let iq_ua = op1.iq_ua
let vos_v = vos_mv / 1e3
let iq_a = op1.iq_a
set csnumprec=10
echo $&vos_v $&iq_a > CACE\{simpath\}/CACE\{filename\}_CACE\{N\}.data
.endc"}
