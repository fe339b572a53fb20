written_by {engine/rimfire.tcl size adc_driver}
points {
    tt_27_3v0 {corner tt temp 27 vdd 3.0}
    tt_27_3v3 {corner tt temp 27 vdd 3.3}
}
figures {
    tt_27_3v0 {dc_gain 84 settling 56}
    tt_27_3v3 {dc_gain 84.5}
}
worst {}
targets {}
