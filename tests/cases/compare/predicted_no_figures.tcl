written_by {engine/rimfire.tcl size adc_driver}
points {
    tt_27_3v0 {corner tt temp 27 vdd 3.0}
}
worst {}
targets {}
