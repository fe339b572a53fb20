# Characterisation of adc_driver

Written by make cace (engine/rimfire.tcl cace adc_driver) from the runs it made; make update-views copies it here.

Corners: tt, ss_hot. Netlist: schematic (build/cace/netlist/schematic/adc_driver.spice, netlisted by CACE from the engine's xschem schematic).

| parameter | limit | worst | point | runs | path | verdict |
|---|---|---|---|---|---|---|
| DC gain | >= 66 dB | 81.58 dB | tt temp=125 vdd=3.0 | 12 | cace | meets |
| unity-gain frequency, open loop (ac) | none | 47.94 MHz | ss_hot temp=125 vdd=3.0 | 12 | cace | reported |
| unity-gain frequency, main loop | >= 30 MHz | 46.91 MHz | ss_hot temp=125 vdd=3.0 | 12 | cace | meets |
| phase margin, main loop | >= 50 deg | 78.78 deg | tt temp=125 vdd=3.0 | 12 | cace | meets |
| phase margin, common-mode loop | >= 50 deg | 76.79 deg | tt temp=-40 vdd=3.6 | 12 | ngspice | meets |
| phase margin, quiescent-current loop | >= 50 deg | 69.82 deg | tt temp=125 vdd=3.6 | 12 | ngspice | meets |
| supply current | <= 2 mA | 1.469 mA | tt temp=125 vdd=3.6 | 12 | cace | meets |
| SFDR | >= 66 dB | 92.2 dB | ss_hot temp=125 vdd=3.0 | 2 | cace | meets |
| settling to 0.1 % | <= 120 ns | 88.61 ns | ss_hot temp=125 vdd=3.0 | 6 | cace | meets |
| offset sigma | <= 2 mV | 0.9193 mV | tt temp=27 vdd=3.3, sigma of 30 samples | 30 | cace | meets |

CACE 2.13.0 ran every bench of the datasheet (path cace, its run RUN_2026-12-25_01-38-17), with exit status 0; the plain ngspice path ran the common-mode and quiescent-current loops, which no bench of the datasheet can break inside the cell (path ngspice, the loop bench's own deck).

At tt, 27 C, 3.0 V: dc gain 85.1 dB against sign-off's 85.09 dB (within 0.5 dB), agree.
At tt, 27 C, 3.0 V: unity-gain frequency 64.58 MHz against sign-off's 67.35 MHz (within 5 %), agree.
