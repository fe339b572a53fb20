# Characterisation of adc_driver

Written by make cace (engine/rimfire.tcl cace adc_driver) from the runs it made; make update-views copies it here.

Corners: tt, ss_hot, ss_cold, ff_cold, ff_hot, sf_hot, fs_cold. Netlist: schematic (build/cace/netlist/schematic/adc_driver.spice, netlisted by CACE from the engine's xschem schematic).

| parameter | limit | worst | point | runs | path | verdict |
|---|---|---|---|---|---|---|
| DC gain | >= 66 dB | 82.51 dB | fs_cold temp=125 vdd=3.0 | 42 | cace | meets |
| unity-gain frequency, open loop (ac) | none | 45.77 MHz | ss_hot temp=125 vdd=3.0 | 42 | cace | reported |
| unity-gain frequency, main loop | >= 30 MHz | 44.9 MHz | ss_hot temp=125 vdd=3.0 | 42 | cace | meets |
| phase margin, main loop | >= 50 deg | 65.71 deg | ss_cold temp=125 vdd=3.6 | 42 | cace | meets |
| phase margin, common-mode loop | >= 50 deg | 63.37 deg | sf_hot temp=-40 vdd=3.6 | 42 | ngspice | meets |
| phase margin, quiescent-current loop | >= 50 deg | 64.46 deg | sf_hot temp=-40 vdd=3.6 | 42 | ngspice | meets |
| supply current | <= 2 mA | 1.386 mA | fs_cold temp=125 vdd=3.6 | 42 | cace | meets |
| SFDR | >= 66 dB | 92.24 dB | ss_hot temp=125 vdd=3.0 | 7 | cace | meets |
| settling to 0.1 % | <= 120 ns | 91.99 ns | sf_hot temp=125 vdd=3.0 | 21 | cace | meets |
| offset sigma | <= 2 mV | 1.023 mV | tt temp=27 vdd=3.3, sigma of 30 samples | 30 | cace | meets |

CACE 2.13.0 ran every bench of the datasheet (path cace, its run RUN_2026-12-24_07-42-05), with exit status 0; the plain ngspice path ran the common-mode and quiescent-current loops, which no bench of the datasheet can break inside the cell (path ngspice, the loop bench's own deck).

At tt, 27 C, 3.0 V: dc gain 87.13 dB against sign-off's 87.13 dB (within 0.5 dB), agree.
At tt, 27 C, 3.0 V: unity-gain frequency 61.35 MHz against sign-off's 61.32 MHz (within 5 %), agree.
