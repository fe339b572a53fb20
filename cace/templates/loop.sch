v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {adc_driver main-loop template of the CACE datasheet, written by engine/rimfire.tcl size adc_driver} -200 -300 0 0 0.4 0.4 {}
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
C {vsource.sym} 680 300 0 0 {name=vdp
value="dc 0 ac \{adm\}"
}
C {lab_pin.sym} 680 270 0 0 {name=l29 sig_type=std_logic lab=voutp}
C {lab_pin.sym} 680 330 0 0 {name=l30 sig_type=std_logic lab=vinn}
C {vsource.sym} 800 300 0 0 {name=vdn
value="dc 0 ac \{-adm\}"
}
C {lab_pin.sym} 800 270 0 0 {name=l31 sig_type=std_logic lab=voutn}
C {lab_pin.sym} 800 330 0 0 {name=l32 sig_type=std_logic lab=vinp}
C {isource.sym} 920 300 0 0 {name=idp
value="dc 0 ac \{idm\}"
}
C {lab_pin.sym} 920 270 0 0 {name=l33 sig_type=std_logic lab=0}
C {lab_pin.sym} 920 330 0 0 {name=l34 sig_type=std_logic lab=voutp}
C {isource.sym} 1040 300 0 0 {name=idn
value="dc 0 ac \{-idm\}"
}
C {lab_pin.sym} 1040 270 0 0 {name=l35 sig_type=std_logic lab=0}
C {lab_pin.sym} 1040 330 0 0 {name=l36 sig_type=std_logic lab=voutn}
C {code_shown.sym} -400 450 0 0 {name=control only_toplevel=false value=".lib CACE\{PDK_ROOT\}/CACE\{PDK\}/libs.tech/combined/sky130.lib.spice CACE\{corner\}
.include CACE\{PDK_ROOT\}/CACE\{PDK\}/libs.tech/combined/continuous/parameters_res_CACE\{res\}.spice
.include CACE\{PDK_ROOT\}/CACE\{PDK\}/libs.tech/combined/continuous/parameters_cap_CACE\{cap\}.spice
.include CACE\{PDK_ROOT\}/CACE\{PDK\}/libs.tech/combined/rescap/CACE\{rescap\}.spice
.include CACE\{PDK_ROOT\}/CACE\{PDK\}/libs.tech/combined/rescap/CACE\{rescap\}__lin.spice
.include CACE\{DUT_path\}
.temp CACE\{temperature\}
.param vdd=CACE\{vdd\}
.param adm=0 idm=0
.nodeset v(voutp)=0.9 v(voutn)=0.9 v(vinp)=0.9 v(vinn)=0.9
.control
set num_threads=1
optran 0 0 0 100n 300u 0
op
let iq_a = -i(vddo) / 2
alterparam adm=1
alterparam idm=0
reset
optran 0 0 0 100n 300u 0
ac dec 40 1k 1g
let va = (v(voutp) - v(voutn)) / 2
let ia = (i(vdp) - i(vdn)) / 2
alterparam adm=0
alterparam idm=1
reset
optran 0 0 0 100n 300u 0
ac dec 40 1k 1g
let vb = (v(voutp) - v(voutn)) / 2
let ib = (i(vdp) - i(vdn)) / 2
let tian_d = 2 * (ac1.ia * vb - ac1.va * ib) + ac1.va + ib
let t = -1 / (1 - 1 / tian_d)
let tdb = db(t)
let tph = 180 / pi * cph(t)
let ugf_hz = -1
let phase = -1000
meas ac ugf_hz when tdb=0 fall=1
meas ac phase find tph when tdb=0 fall=1
let pm_deg = 180 + phase
let iq_a = op1.iq_a
set csnumprec=10
echo $&ugf_hz $&pm_deg $&iq_a > CACE\{simpath\}/CACE\{filename\}_CACE\{N\}.data
.endc"}
