written_by {engine/rimfire.tcl size adc_driver}
figures {
    tt_27_3v0 {dc_gain 84}
}
worst {dc_gain {value 84 corner tt_27_3v0 limit 66 meets 1}}
targets {}
