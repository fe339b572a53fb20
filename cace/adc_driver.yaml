# written by engine/rimfire.tcl size adc_driver; CACE 2.13.0 reads it (make cace)
name: adc_driver
description: 3.3 V fully differential ADC driver amplifier
PDK: sky130A
cace_format: 5.2

paths:
  root: .
  schematic: ../xschem
  netlist: netlist
  templates: templates
  runs: runs

pins:
  vinp:
    description: positive input
    type: signal
    direction: input
  vinn:
    description: negative input
    type: signal
    direction: input
  voutp:
    description: positive output
    type: signal
    direction: output
  voutn:
    description: negative output
    type: signal
    direction: output
  vocm:
    description: output common-mode reference
    type: signal
    direction: input
  ibias:
    description: bias current, 10 uA into the pin
    type: signal
    direction: input
  pd:
    description: power down, high asserted
    type: signal
    direction: input
  vdd:
    description: supply of the first stage and the loops
    type: power
    direction: inout
  vddo:
    description: supply of the output stage
    type: power
    direction: inout
  vss:
    description: ground
    type: ground
    direction: inout

default_conditions:
  corner:
    description: process section of the kit
    typical: tt
  res:
    description: res_high_po parameter file
    typical: nom
  cap:
    description: cap_mim_m3_1 parameter file
    typical: nom
  rescap:
    description: passives file
    typical: res_typical__cap_typical
  temperature:
    description: temperature in C
    typical: 27
  vdd:
    description: supply of vdd and vddo
    typical: 3.3
    unit: V
  iterations:
    description: mismatch sample
    typical: 1

parameters:
  ac_tt:
    display: ac at tt
    spec:
      gain_db:
        display: gain_db
        unit: dB
        minimum:
          value: 66
        typical:
          value: any
      ugf_hz:
        display: ugf_mhz
        unit: MHz
        typical:
          value: any
      iq_a:
        display: iq_ua
        unit: uA
        typical:
          value: any
    tool:
      ngspice:
        template: ac.sch
        format: ascii
        suffix: .data
        spiceinit_path: templates/spiceinit
        variables: [gain_db, ugf_hz, iq_a]
    conditions:
      corner:
        enumerate: [tt]
      res:
        enumerate: [nom]
      cap:
        enumerate: [nom]
      rescap:
        enumerate: [res_typical__cap_typical]
      temperature:
        enumerate: [-40, 27, 125]
      vdd:
        enumerate: [3.0, 3.6]
  loop_tt:
    display: loop at tt
    spec:
      ugf_hz:
        display: ugf_mhz
        unit: MHz
        minimum:
          value: 30
        typical:
          value: any
      pm_deg:
        display: pm_deg
        unit: deg
        minimum:
          value: 50
        typical:
          value: any
      iq_a:
        display: iq_ua
        unit: uA
        typical:
          value: any
    tool:
      ngspice:
        template: loop.sch
        format: ascii
        suffix: .data
        spiceinit_path: templates/spiceinit
        variables: [ugf_hz, pm_deg, iq_a]
    conditions:
      corner:
        enumerate: [tt]
      res:
        enumerate: [nom]
      cap:
        enumerate: [nom]
      rescap:
        enumerate: [res_typical__cap_typical]
      temperature:
        enumerate: [-40, 27, 125]
      vdd:
        enumerate: [3.0, 3.6]
  op_tt:
    display: op at tt
    spec:
      idd_a:
        display: idd_ma
        unit: mA
        maximum:
          value: 2
        typical:
          value: any
      iq_a:
        display: iq_ua
        unit: uA
        typical:
          value: any
    tool:
      ngspice:
        template: op.sch
        format: ascii
        suffix: .data
        spiceinit_path: templates/spiceinit
        variables: [idd_a, iq_a]
    conditions:
      corner:
        enumerate: [tt]
      res:
        enumerate: [nom]
      cap:
        enumerate: [nom]
      rescap:
        enumerate: [res_typical__cap_typical]
      temperature:
        enumerate: [-40, 27, 125]
      vdd:
        enumerate: [3.0, 3.6]
  fft_tt:
    display: fft at tt
    spec:
      sfdr_db:
        display: sfdr_db
        unit: dB
        minimum:
          value: 66
        typical:
          value: any
      iq_a:
        display: iq_ua
        unit: uA
        typical:
          value: any
    tool:
      ngspice:
        template: fft.sch
        format: ascii
        suffix: .data
        spiceinit_path: templates/spiceinit
        variables: [sfdr_db, iq_a]
    conditions:
      corner:
        enumerate: [tt]
      res:
        enumerate: [nom]
      cap:
        enumerate: [nom]
      rescap:
        enumerate: [res_typical__cap_typical]
      temperature:
        enumerate: [27]
      vdd:
        enumerate: [3.3]
  settle_tt:
    display: settle at tt
    spec:
      settle_s:
        display: settle_ns
        unit: ns
        maximum:
          value: 120
        typical:
          value: any
      iq_a:
        display: iq_ua
        unit: uA
        typical:
          value: any
    tool:
      ngspice:
        template: settle.sch
        format: ascii
        suffix: .data
        spiceinit_path: templates/spiceinit
        variables: [settle_s, iq_a]
    conditions:
      corner:
        enumerate: [tt]
      res:
        enumerate: [nom]
      cap:
        enumerate: [nom]
      rescap:
        enumerate: [res_typical__cap_typical]
      temperature:
        enumerate: [27]
      vdd:
        enumerate: [3.3]
  offset_tt:
    display: offset at tt
    spec:
      vos_v:
        display: vos_mv
        unit: mV
        typical:
          value: any
      iq_a:
        display: iq_ua
        unit: uA
        typical:
          value: any
    tool:
      ngspice:
        template: offset.sch
        format: ascii
        suffix: .data
        spiceinit_path: templates/spiceinit
        variables: [vos_v, iq_a]
        collate: iterations
    conditions:
      corner:
        enumerate: [tt_mm]
      res:
        enumerate: [nom]
      cap:
        enumerate: [nom]
      rescap:
        enumerate: [res_typical__cap_typical]
      temperature:
        enumerate: [27]
      vdd:
        enumerate: [3.3]
      iterations:
        enumerate: [1, 2, 3, 4, 5, 6, 7, 8, 9, 10, 11, 12, 13, 14, 15, 16, 17, 18, 19, 20, 21, 22, 23, 24, 25, 26, 27, 28, 29, 30]
  ac_ss_hot:
    display: ac at ss_hot
    spec:
      gain_db:
        display: gain_db
        unit: dB
        minimum:
          value: 66
        typical:
          value: any
      ugf_hz:
        display: ugf_mhz
        unit: MHz
        typical:
          value: any
      iq_a:
        display: iq_ua
        unit: uA
        typical:
          value: any
    tool:
      ngspice:
        template: ac.sch
        format: ascii
        suffix: .data
        spiceinit_path: templates/spiceinit
        variables: [gain_db, ugf_hz, iq_a]
    conditions:
      corner:
        enumerate: [ss]
      res:
        enumerate: [high]
      cap:
        enumerate: [high]
      rescap:
        enumerate: [res_high__cap_high]
      temperature:
        enumerate: [-40, 27, 125]
      vdd:
        enumerate: [3.0, 3.6]
  loop_ss_hot:
    display: loop at ss_hot
    spec:
      ugf_hz:
        display: ugf_mhz
        unit: MHz
        minimum:
          value: 30
        typical:
          value: any
      pm_deg:
        display: pm_deg
        unit: deg
        minimum:
          value: 50
        typical:
          value: any
      iq_a:
        display: iq_ua
        unit: uA
        typical:
          value: any
    tool:
      ngspice:
        template: loop.sch
        format: ascii
        suffix: .data
        spiceinit_path: templates/spiceinit
        variables: [ugf_hz, pm_deg, iq_a]
    conditions:
      corner:
        enumerate: [ss]
      res:
        enumerate: [high]
      cap:
        enumerate: [high]
      rescap:
        enumerate: [res_high__cap_high]
      temperature:
        enumerate: [-40, 27, 125]
      vdd:
        enumerate: [3.0, 3.6]
  op_ss_hot:
    display: op at ss_hot
    spec:
      idd_a:
        display: idd_ma
        unit: mA
        maximum:
          value: 2
        typical:
          value: any
      iq_a:
        display: iq_ua
        unit: uA
        typical:
          value: any
    tool:
      ngspice:
        template: op.sch
        format: ascii
        suffix: .data
        spiceinit_path: templates/spiceinit
        variables: [idd_a, iq_a]
    conditions:
      corner:
        enumerate: [ss]
      res:
        enumerate: [high]
      cap:
        enumerate: [high]
      rescap:
        enumerate: [res_high__cap_high]
      temperature:
        enumerate: [-40, 27, 125]
      vdd:
        enumerate: [3.0, 3.6]
  fft_ss_hot:
    display: fft at ss_hot
    spec:
      sfdr_db:
        display: sfdr_db
        unit: dB
        minimum:
          value: 66
        typical:
          value: any
      iq_a:
        display: iq_ua
        unit: uA
        typical:
          value: any
    tool:
      ngspice:
        template: fft.sch
        format: ascii
        suffix: .data
        spiceinit_path: templates/spiceinit
        variables: [sfdr_db, iq_a]
    conditions:
      corner:
        enumerate: [ss]
      res:
        enumerate: [high]
      cap:
        enumerate: [high]
      rescap:
        enumerate: [res_high__cap_high]
      temperature:
        enumerate: [125]
      vdd:
        enumerate: [3.0]
  settle_ss_hot:
    display: settle at ss_hot
    spec:
      settle_s:
        display: settle_ns
        unit: ns
        maximum:
          value: 120
        typical:
          value: any
      iq_a:
        display: iq_ua
        unit: uA
        typical:
          value: any
    tool:
      ngspice:
        template: settle.sch
        format: ascii
        suffix: .data
        spiceinit_path: templates/spiceinit
        variables: [settle_s, iq_a]
    conditions:
      corner:
        enumerate: [ss]
      res:
        enumerate: [high]
      cap:
        enumerate: [high]
      rescap:
        enumerate: [res_high__cap_high]
      temperature:
        enumerate: [125]
      vdd:
        enumerate: [3.0]
  ac_ss_cold:
    display: ac at ss_cold
    spec:
      gain_db:
        display: gain_db
        unit: dB
        minimum:
          value: 66
        typical:
          value: any
      ugf_hz:
        display: ugf_mhz
        unit: MHz
        typical:
          value: any
      iq_a:
        display: iq_ua
        unit: uA
        typical:
          value: any
    tool:
      ngspice:
        template: ac.sch
        format: ascii
        suffix: .data
        spiceinit_path: templates/spiceinit
        variables: [gain_db, ugf_hz, iq_a]
    conditions:
      corner:
        enumerate: [ss]
      res:
        enumerate: [low]
      cap:
        enumerate: [low]
      rescap:
        enumerate: [res_low__cap_low]
      temperature:
        enumerate: [-40, 27, 125]
      vdd:
        enumerate: [3.0, 3.6]
  loop_ss_cold:
    display: loop at ss_cold
    spec:
      ugf_hz:
        display: ugf_mhz
        unit: MHz
        minimum:
          value: 30
        typical:
          value: any
      pm_deg:
        display: pm_deg
        unit: deg
        minimum:
          value: 50
        typical:
          value: any
      iq_a:
        display: iq_ua
        unit: uA
        typical:
          value: any
    tool:
      ngspice:
        template: loop.sch
        format: ascii
        suffix: .data
        spiceinit_path: templates/spiceinit
        variables: [ugf_hz, pm_deg, iq_a]
    conditions:
      corner:
        enumerate: [ss]
      res:
        enumerate: [low]
      cap:
        enumerate: [low]
      rescap:
        enumerate: [res_low__cap_low]
      temperature:
        enumerate: [-40, 27, 125]
      vdd:
        enumerate: [3.0, 3.6]
  op_ss_cold:
    display: op at ss_cold
    spec:
      idd_a:
        display: idd_ma
        unit: mA
        maximum:
          value: 2
        typical:
          value: any
      iq_a:
        display: iq_ua
        unit: uA
        typical:
          value: any
    tool:
      ngspice:
        template: op.sch
        format: ascii
        suffix: .data
        spiceinit_path: templates/spiceinit
        variables: [idd_a, iq_a]
    conditions:
      corner:
        enumerate: [ss]
      res:
        enumerate: [low]
      cap:
        enumerate: [low]
      rescap:
        enumerate: [res_low__cap_low]
      temperature:
        enumerate: [-40, 27, 125]
      vdd:
        enumerate: [3.0, 3.6]
  fft_ss_cold:
    display: fft at ss_cold
    spec:
      sfdr_db:
        display: sfdr_db
        unit: dB
        minimum:
          value: 66
        typical:
          value: any
      iq_a:
        display: iq_ua
        unit: uA
        typical:
          value: any
    tool:
      ngspice:
        template: fft.sch
        format: ascii
        suffix: .data
        spiceinit_path: templates/spiceinit
        variables: [sfdr_db, iq_a]
    conditions:
      corner:
        enumerate: [ss]
      res:
        enumerate: [low]
      cap:
        enumerate: [low]
      rescap:
        enumerate: [res_low__cap_low]
      temperature:
        enumerate: [-40]
      vdd:
        enumerate: [3.0]
  settle_ss_cold:
    display: settle at ss_cold
    spec:
      settle_s:
        display: settle_ns
        unit: ns
        maximum:
          value: 120
        typical:
          value: any
      iq_a:
        display: iq_ua
        unit: uA
        typical:
          value: any
    tool:
      ngspice:
        template: settle.sch
        format: ascii
        suffix: .data
        spiceinit_path: templates/spiceinit
        variables: [settle_s, iq_a]
    conditions:
      corner:
        enumerate: [ss]
      res:
        enumerate: [low]
      cap:
        enumerate: [low]
      rescap:
        enumerate: [res_low__cap_low]
      temperature:
        enumerate: [-40]
      vdd:
        enumerate: [3.0]
  ac_ff_cold:
    display: ac at ff_cold
    spec:
      gain_db:
        display: gain_db
        unit: dB
        minimum:
          value: 66
        typical:
          value: any
      ugf_hz:
        display: ugf_mhz
        unit: MHz
        typical:
          value: any
      iq_a:
        display: iq_ua
        unit: uA
        typical:
          value: any
    tool:
      ngspice:
        template: ac.sch
        format: ascii
        suffix: .data
        spiceinit_path: templates/spiceinit
        variables: [gain_db, ugf_hz, iq_a]
    conditions:
      corner:
        enumerate: [ff]
      res:
        enumerate: [low]
      cap:
        enumerate: [low]
      rescap:
        enumerate: [res_low__cap_low]
      temperature:
        enumerate: [-40, 27, 125]
      vdd:
        enumerate: [3.0, 3.6]
  loop_ff_cold:
    display: loop at ff_cold
    spec:
      ugf_hz:
        display: ugf_mhz
        unit: MHz
        minimum:
          value: 30
        typical:
          value: any
      pm_deg:
        display: pm_deg
        unit: deg
        minimum:
          value: 50
        typical:
          value: any
      iq_a:
        display: iq_ua
        unit: uA
        typical:
          value: any
    tool:
      ngspice:
        template: loop.sch
        format: ascii
        suffix: .data
        spiceinit_path: templates/spiceinit
        variables: [ugf_hz, pm_deg, iq_a]
    conditions:
      corner:
        enumerate: [ff]
      res:
        enumerate: [low]
      cap:
        enumerate: [low]
      rescap:
        enumerate: [res_low__cap_low]
      temperature:
        enumerate: [-40, 27, 125]
      vdd:
        enumerate: [3.0, 3.6]
  op_ff_cold:
    display: op at ff_cold
    spec:
      idd_a:
        display: idd_ma
        unit: mA
        maximum:
          value: 2
        typical:
          value: any
      iq_a:
        display: iq_ua
        unit: uA
        typical:
          value: any
    tool:
      ngspice:
        template: op.sch
        format: ascii
        suffix: .data
        spiceinit_path: templates/spiceinit
        variables: [idd_a, iq_a]
    conditions:
      corner:
        enumerate: [ff]
      res:
        enumerate: [low]
      cap:
        enumerate: [low]
      rescap:
        enumerate: [res_low__cap_low]
      temperature:
        enumerate: [-40, 27, 125]
      vdd:
        enumerate: [3.0, 3.6]
  fft_ff_cold:
    display: fft at ff_cold
    spec:
      sfdr_db:
        display: sfdr_db
        unit: dB
        minimum:
          value: 66
        typical:
          value: any
      iq_a:
        display: iq_ua
        unit: uA
        typical:
          value: any
    tool:
      ngspice:
        template: fft.sch
        format: ascii
        suffix: .data
        spiceinit_path: templates/spiceinit
        variables: [sfdr_db, iq_a]
    conditions:
      corner:
        enumerate: [ff]
      res:
        enumerate: [low]
      cap:
        enumerate: [low]
      rescap:
        enumerate: [res_low__cap_low]
      temperature:
        enumerate: [-40]
      vdd:
        enumerate: [3.6]
  settle_ff_cold:
    display: settle at ff_cold
    spec:
      settle_s:
        display: settle_ns
        unit: ns
        maximum:
          value: 120
        typical:
          value: any
      iq_a:
        display: iq_ua
        unit: uA
        typical:
          value: any
    tool:
      ngspice:
        template: settle.sch
        format: ascii
        suffix: .data
        spiceinit_path: templates/spiceinit
        variables: [settle_s, iq_a]
    conditions:
      corner:
        enumerate: [ff]
      res:
        enumerate: [low]
      cap:
        enumerate: [low]
      rescap:
        enumerate: [res_low__cap_low]
      temperature:
        enumerate: [-40]
      vdd:
        enumerate: [3.6]
  ac_ff_hot:
    display: ac at ff_hot
    spec:
      gain_db:
        display: gain_db
        unit: dB
        minimum:
          value: 66
        typical:
          value: any
      ugf_hz:
        display: ugf_mhz
        unit: MHz
        typical:
          value: any
      iq_a:
        display: iq_ua
        unit: uA
        typical:
          value: any
    tool:
      ngspice:
        template: ac.sch
        format: ascii
        suffix: .data
        spiceinit_path: templates/spiceinit
        variables: [gain_db, ugf_hz, iq_a]
    conditions:
      corner:
        enumerate: [ff]
      res:
        enumerate: [high]
      cap:
        enumerate: [high]
      rescap:
        enumerate: [res_high__cap_high]
      temperature:
        enumerate: [-40, 27, 125]
      vdd:
        enumerate: [3.0, 3.6]
  loop_ff_hot:
    display: loop at ff_hot
    spec:
      ugf_hz:
        display: ugf_mhz
        unit: MHz
        minimum:
          value: 30
        typical:
          value: any
      pm_deg:
        display: pm_deg
        unit: deg
        minimum:
          value: 50
        typical:
          value: any
      iq_a:
        display: iq_ua
        unit: uA
        typical:
          value: any
    tool:
      ngspice:
        template: loop.sch
        format: ascii
        suffix: .data
        spiceinit_path: templates/spiceinit
        variables: [ugf_hz, pm_deg, iq_a]
    conditions:
      corner:
        enumerate: [ff]
      res:
        enumerate: [high]
      cap:
        enumerate: [high]
      rescap:
        enumerate: [res_high__cap_high]
      temperature:
        enumerate: [-40, 27, 125]
      vdd:
        enumerate: [3.0, 3.6]
  op_ff_hot:
    display: op at ff_hot
    spec:
      idd_a:
        display: idd_ma
        unit: mA
        maximum:
          value: 2
        typical:
          value: any
      iq_a:
        display: iq_ua
        unit: uA
        typical:
          value: any
    tool:
      ngspice:
        template: op.sch
        format: ascii
        suffix: .data
        spiceinit_path: templates/spiceinit
        variables: [idd_a, iq_a]
    conditions:
      corner:
        enumerate: [ff]
      res:
        enumerate: [high]
      cap:
        enumerate: [high]
      rescap:
        enumerate: [res_high__cap_high]
      temperature:
        enumerate: [-40, 27, 125]
      vdd:
        enumerate: [3.0, 3.6]
  fft_ff_hot:
    display: fft at ff_hot
    spec:
      sfdr_db:
        display: sfdr_db
        unit: dB
        minimum:
          value: 66
        typical:
          value: any
      iq_a:
        display: iq_ua
        unit: uA
        typical:
          value: any
    tool:
      ngspice:
        template: fft.sch
        format: ascii
        suffix: .data
        spiceinit_path: templates/spiceinit
        variables: [sfdr_db, iq_a]
    conditions:
      corner:
        enumerate: [ff]
      res:
        enumerate: [high]
      cap:
        enumerate: [high]
      rescap:
        enumerate: [res_high__cap_high]
      temperature:
        enumerate: [125]
      vdd:
        enumerate: [3.0]
  settle_ff_hot:
    display: settle at ff_hot
    spec:
      settle_s:
        display: settle_ns
        unit: ns
        maximum:
          value: 120
        typical:
          value: any
      iq_a:
        display: iq_ua
        unit: uA
        typical:
          value: any
    tool:
      ngspice:
        template: settle.sch
        format: ascii
        suffix: .data
        spiceinit_path: templates/spiceinit
        variables: [settle_s, iq_a]
    conditions:
      corner:
        enumerate: [ff]
      res:
        enumerate: [high]
      cap:
        enumerate: [high]
      rescap:
        enumerate: [res_high__cap_high]
      temperature:
        enumerate: [125]
      vdd:
        enumerate: [3.0]
  ac_sf_hot:
    display: ac at sf_hot
    spec:
      gain_db:
        display: gain_db
        unit: dB
        minimum:
          value: 66
        typical:
          value: any
      ugf_hz:
        display: ugf_mhz
        unit: MHz
        typical:
          value: any
      iq_a:
        display: iq_ua
        unit: uA
        typical:
          value: any
    tool:
      ngspice:
        template: ac.sch
        format: ascii
        suffix: .data
        spiceinit_path: templates/spiceinit
        variables: [gain_db, ugf_hz, iq_a]
    conditions:
      corner:
        enumerate: [sf]
      res:
        enumerate: [high]
      cap:
        enumerate: [low]
      rescap:
        enumerate: [res_high__cap_low]
      temperature:
        enumerate: [-40, 27, 125]
      vdd:
        enumerate: [3.0, 3.6]
  loop_sf_hot:
    display: loop at sf_hot
    spec:
      ugf_hz:
        display: ugf_mhz
        unit: MHz
        minimum:
          value: 30
        typical:
          value: any
      pm_deg:
        display: pm_deg
        unit: deg
        minimum:
          value: 50
        typical:
          value: any
      iq_a:
        display: iq_ua
        unit: uA
        typical:
          value: any
    tool:
      ngspice:
        template: loop.sch
        format: ascii
        suffix: .data
        spiceinit_path: templates/spiceinit
        variables: [ugf_hz, pm_deg, iq_a]
    conditions:
      corner:
        enumerate: [sf]
      res:
        enumerate: [high]
      cap:
        enumerate: [low]
      rescap:
        enumerate: [res_high__cap_low]
      temperature:
        enumerate: [-40, 27, 125]
      vdd:
        enumerate: [3.0, 3.6]
  op_sf_hot:
    display: op at sf_hot
    spec:
      idd_a:
        display: idd_ma
        unit: mA
        maximum:
          value: 2
        typical:
          value: any
      iq_a:
        display: iq_ua
        unit: uA
        typical:
          value: any
    tool:
      ngspice:
        template: op.sch
        format: ascii
        suffix: .data
        spiceinit_path: templates/spiceinit
        variables: [idd_a, iq_a]
    conditions:
      corner:
        enumerate: [sf]
      res:
        enumerate: [high]
      cap:
        enumerate: [low]
      rescap:
        enumerate: [res_high__cap_low]
      temperature:
        enumerate: [-40, 27, 125]
      vdd:
        enumerate: [3.0, 3.6]
  fft_sf_hot:
    display: fft at sf_hot
    spec:
      sfdr_db:
        display: sfdr_db
        unit: dB
        minimum:
          value: 66
        typical:
          value: any
      iq_a:
        display: iq_ua
        unit: uA
        typical:
          value: any
    tool:
      ngspice:
        template: fft.sch
        format: ascii
        suffix: .data
        spiceinit_path: templates/spiceinit
        variables: [sfdr_db, iq_a]
    conditions:
      corner:
        enumerate: [sf]
      res:
        enumerate: [high]
      cap:
        enumerate: [low]
      rescap:
        enumerate: [res_high__cap_low]
      temperature:
        enumerate: [125]
      vdd:
        enumerate: [3.0]
  settle_sf_hot:
    display: settle at sf_hot
    spec:
      settle_s:
        display: settle_ns
        unit: ns
        maximum:
          value: 120
        typical:
          value: any
      iq_a:
        display: iq_ua
        unit: uA
        typical:
          value: any
    tool:
      ngspice:
        template: settle.sch
        format: ascii
        suffix: .data
        spiceinit_path: templates/spiceinit
        variables: [settle_s, iq_a]
    conditions:
      corner:
        enumerate: [sf]
      res:
        enumerate: [high]
      cap:
        enumerate: [low]
      rescap:
        enumerate: [res_high__cap_low]
      temperature:
        enumerate: [125]
      vdd:
        enumerate: [3.0]
  ac_fs_cold:
    display: ac at fs_cold
    spec:
      gain_db:
        display: gain_db
        unit: dB
        minimum:
          value: 66
        typical:
          value: any
      ugf_hz:
        display: ugf_mhz
        unit: MHz
        typical:
          value: any
      iq_a:
        display: iq_ua
        unit: uA
        typical:
          value: any
    tool:
      ngspice:
        template: ac.sch
        format: ascii
        suffix: .data
        spiceinit_path: templates/spiceinit
        variables: [gain_db, ugf_hz, iq_a]
    conditions:
      corner:
        enumerate: [fs]
      res:
        enumerate: [low]
      cap:
        enumerate: [high]
      rescap:
        enumerate: [res_low__cap_high]
      temperature:
        enumerate: [-40, 27, 125]
      vdd:
        enumerate: [3.0, 3.6]
  loop_fs_cold:
    display: loop at fs_cold
    spec:
      ugf_hz:
        display: ugf_mhz
        unit: MHz
        minimum:
          value: 30
        typical:
          value: any
      pm_deg:
        display: pm_deg
        unit: deg
        minimum:
          value: 50
        typical:
          value: any
      iq_a:
        display: iq_ua
        unit: uA
        typical:
          value: any
    tool:
      ngspice:
        template: loop.sch
        format: ascii
        suffix: .data
        spiceinit_path: templates/spiceinit
        variables: [ugf_hz, pm_deg, iq_a]
    conditions:
      corner:
        enumerate: [fs]
      res:
        enumerate: [low]
      cap:
        enumerate: [high]
      rescap:
        enumerate: [res_low__cap_high]
      temperature:
        enumerate: [-40, 27, 125]
      vdd:
        enumerate: [3.0, 3.6]
  op_fs_cold:
    display: op at fs_cold
    spec:
      idd_a:
        display: idd_ma
        unit: mA
        maximum:
          value: 2
        typical:
          value: any
      iq_a:
        display: iq_ua
        unit: uA
        typical:
          value: any
    tool:
      ngspice:
        template: op.sch
        format: ascii
        suffix: .data
        spiceinit_path: templates/spiceinit
        variables: [idd_a, iq_a]
    conditions:
      corner:
        enumerate: [fs]
      res:
        enumerate: [low]
      cap:
        enumerate: [high]
      rescap:
        enumerate: [res_low__cap_high]
      temperature:
        enumerate: [-40, 27, 125]
      vdd:
        enumerate: [3.0, 3.6]
  fft_fs_cold:
    display: fft at fs_cold
    spec:
      sfdr_db:
        display: sfdr_db
        unit: dB
        minimum:
          value: 66
        typical:
          value: any
      iq_a:
        display: iq_ua
        unit: uA
        typical:
          value: any
    tool:
      ngspice:
        template: fft.sch
        format: ascii
        suffix: .data
        spiceinit_path: templates/spiceinit
        variables: [sfdr_db, iq_a]
    conditions:
      corner:
        enumerate: [fs]
      res:
        enumerate: [low]
      cap:
        enumerate: [high]
      rescap:
        enumerate: [res_low__cap_high]
      temperature:
        enumerate: [-40]
      vdd:
        enumerate: [3.6]
  settle_fs_cold:
    display: settle at fs_cold
    spec:
      settle_s:
        display: settle_ns
        unit: ns
        maximum:
          value: 120
        typical:
          value: any
      iq_a:
        display: iq_ua
        unit: uA
        typical:
          value: any
    tool:
      ngspice:
        template: settle.sch
        format: ascii
        suffix: .data
        spiceinit_path: templates/spiceinit
        variables: [settle_s, iq_a]
    conditions:
      corner:
        enumerate: [fs]
      res:
        enumerate: [low]
      cap:
        enumerate: [high]
      rescap:
        enumerate: [res_low__cap_high]
      temperature:
        enumerate: [-40]
      vdd:
        enumerate: [3.6]
