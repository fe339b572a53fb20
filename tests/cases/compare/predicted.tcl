written_by {engine/rimfire.tcl size adc_driver}
points {
    tt_27_3v0 {corner tt temp 27 vdd 3.0}
    tt_27_3v6 {corner tt temp 27 vdd 3.6}
    tt_125_3v0 {corner tt temp 125 vdd 3.0}
    tt_125_3v6 {corner tt temp 125 vdd 3.6}
    ss_hot_27_3v0 {corner ss_hot temp 27 vdd 3.0}
    ss_hot_27_3v6 {corner ss_hot temp 27 vdd 3.6}
    ss_hot_125_3v0 {corner ss_hot temp 125 vdd 3.0}
    ss_hot_125_3v6 {corner ss_hot temp 125 vdd 3.6}
    tt_27_3v3 {corner tt temp 27 vdd 3.3}
}
figures {
    tt_27_3v0 {dc_gain 84 supply_current 1.25 phase_margin 80 sfdr 97 settling 56 quiescent_current 333 slew_rate 45 cm_error 2}
    tt_27_3v6 {dc_gain 85 supply_current 1.27 phase_margin 80.5 sfdr 98 settling 52 quiescent_current 335 slew_rate 47 cm_error 5}
    tt_125_3v0 {dc_gain 80 supply_current 1.28 phase_margin 76 sfdr 97.5 settling 62 quiescent_current 320 slew_rate 42 cm_error 8}
    tt_125_3v6 {dc_gain 81 supply_current 1.30 phase_margin 75 sfdr 98.5 settling 60 quiescent_current 322 slew_rate 44 cm_error 11}
    ss_hot_27_3v0 {dc_gain 83 supply_current 1.10 phase_margin 78 sfdr 96.5 settling 64 quiescent_current 310 slew_rate 41 cm_error 3}
    ss_hot_27_3v6 {dc_gain 84 supply_current 1.12 phase_margin 77 sfdr 96 settling 61 quiescent_current 312 slew_rate 43 cm_error 6}
    ss_hot_125_3v0 {dc_gain 79 supply_current 1.15 phase_margin 74 sfdr 95 settling 70 quiescent_current 300 slew_rate 39 cm_error 9}
    ss_hot_125_3v6 {dc_gain 78 supply_current 1.18 phase_margin 73.5 sfdr 93 settling 72 quiescent_current 305 slew_rate 40 cm_error 12}
    tt_27_3v3 {dc_gain 84.5 supply_current 1.26 phase_margin 80.2 sfdr 96 settling 55 quiescent_current 334 slew_rate 46 cm_error 4}
}
worst {
    dc_gain {value 78 corner ss_hot_125_3v6 limit 66 meets 1}
    supply_current {value 1.30 corner tt_125_3v6 limit 2 meets 1}
    phase_margin {value 73.5 corner ss_hot_125_3v6 limit 50 meets 1}
    sfdr {value 93 corner ss_hot_125_3v6 limit 66 meets 1}
    settling {value 72 corner ss_hot_125_3v6 limit 120 meets 1}
    quiescent_current {value 300 corner ss_hot_125_3v0}
    slew_rate {value 39 corner ss_hot_125_3v0}
}
targets {}
mismatch {at tt_27_3v3 cm_sigma_mv {tt_27_3v3 20.0 ss_hot_125_3v0 18.0}}
