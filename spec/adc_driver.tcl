adc_driver {
    load_pf 2
    gain 2
    rin_ohms 10e3
    vocm 0.9
    source_cm 0.9
    ibias_ua 10
    supply {min 3.0 nominal 3.3 max 3.6}
    temperatures {-40 27 125}
    swing {0.4 1.4}
    step_vppd 1.0
    settle_band 0.001
    offset_probe_mv 10
    tone_khz 200
    output_vppd 2.0
    fft {points 512 periods 3 settle_us 3 step_fraction 0.05 reltol 1e-5}
    settle {edge_ns 1 final_us 1 record_us 4 steps {{centred 0.5 -0.5 0.5} {setup 1.5 0.5 0.0} {rising 2.0 0.0 1.0} {falling 3.0 1.0 0.0}}}
    sampling_switch {rail 1.8 nfet_w 320 pfet_w 320 l 0.15 fingers 8 tau_ns 1}
    limits {
        dc_gain {figure ac.gain_db min 66 unit dB}
        unity_gain_freq {figure loop.ugf_mhz min 30 unit MHz}
        phase_margin {figure loop.pm_deg min 50 unit deg}
        cm_phase_margin {figure loop.cm_pm_deg min 50 unit deg}
        iq_phase_margin {figure loop.iq_pm_deg min 50 unit deg}
        supply_current {figure op.idd_ma max 2 unit mA}
        sfdr {figure fft.sfdr_db min 66 unit dB}
        settling {figure settle.settle_ns max 120 unit ns}
        offset_sigma {figure offset.vos_mv max 2 unit mV stretch true}
        cm_error {figure op.vocm_err_mv max 20 unit mV stretch true}
        powerdown_current {figure op.idd_pd_ua max 1 unit uA stretch true}
        iq_error {figure op.iq_err_pct max 30 unit % stretch true}
    }
}
