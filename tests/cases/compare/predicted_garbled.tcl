written_by {engine/rimfire.tcl size adc_driver}
points
