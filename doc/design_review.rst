Design review
=============

The table holds the faults found in the plan of the amplifier and the level shifter before design work, each shown by a
concrete case at its worst corner, with the change made to the plan and the test or run that covers it. A finding whose
test belongs to a part that is not built yet names that part and stays open there, with a row on the pending list.

Unless a row names another run, "the whole sign-off run" below is signoff run signoff/adc_driver.toml on the schematic
netlists of 24 December 2026, made after the repair of the benches (findings M2 and M3), and every figure of a row that
cites it comes from its report.

.. list-table::
   :header-rows: 1
   :widths: 5 7 36 32 20

   * - Id
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R1
     - high
     - The common-mode loop is closed inside the cell. Tian probes in the external feedback wires, driven in phase,
       break only the input common-mode path, whose gain stays far below 1, so cm_pm_deg finds no crossing at any of
       the 42 runs, whether the loop is stable or C is missing.
     - The loop is broken at cm_sense inside the cell. The loop bench is a command bench that moves the cm_sense
       terminals of Rs1 and Rs2 onto a new node in a copy of the netlist and places the probe there.
     - benches/loop.tcl, the loop bench, on the schematic at all 42 combinations in the whole sign-off run
       (cm_phase_margin/schematic met, 63.37 deg at worst, sf_hot, -40 C, 3.6 V). tests/loop.test: loop-3.1 holds the DC point of the
       amplifier within 1 mV at every node with the probes at rest, and loop-1.1 measures a two-pole loop within 1 deg
       of its hand calculation.
   * - R2
     - high
     - The quiescent-current loop's break at the sink gates is a single net in the flat extracted netlist, so no series
       probe can be inserted there, and a probe drawn into the cell is an ideal element that fails LVS.
     - The filter resistor Rq (res_high_po, iq_ctrl to sink_gate) is the break point. The loop bench finds it by its
       nets and model and moves its sink_gate terminal onto the probe.
     - The loop bench at all 42 combinations of the whole sign-off run (iq_phase_margin/schematic met, 64.46 deg at
       worst, sf_hot, -40 C, 3.6 V), and tests/loop.test,
       loop-2.1 (Rq missing), loop-2.2 (cm_sense missing) and loop-2.3 (a garbled netlist), each of which must fail.
   * - R3
     - high
     - The CMFB pair's gates sit at 0.9 V. An NMOS pair has no tail headroom at ss and -40 C, and a PMOS pair that feeds
       the Md diode nodes directly has its drain above its source at tt and at ff, -40 C, 3.6 V, so the loop opens.
     - The CMFB pair is PMOS and folded through an NMOS mirror that sinks a common-mode current from Md1 and Md2. The
       mirror pole enters the predicted CM phase margin.
     - The engine's headroom check at every table corner, both supply ends and both swing ends (make size, and
       headroom-1.2 of tests/engine.test for a supply too low), and ngspice's operating point of the op bench at every
       sign-off corner, -40 and 125 C, 3.0 and 3.6 V, outputs at 0.4 and 1.4 V (headroom-1.1, least margin above vdsat
       87 mV, the common-mode tail's cascode). op.vocm_err_mv and loop.cm_pm_deg on the schematic at
       all 42 combinations in the whole sign-off run: the loop holds (63.37 deg at worst) and the common-mode error
       meets its stretch row (12.17 mV at worst, finding C1).
   * - R4
     - high
     - A Cc halved in the engine before gm1 is derived halves gm1 too, so the margin moves by about 2 deg and
       phase_margin still passes. A build that remakes only the layout leaves the schematic with the full Cc and fails
       LVS instead.
     - Size faults patch the final value in the engine's writer, and their build remakes the schematics and the layout.
     - The engine's writer applies the final Cc and Mn in one procedure (writer::final), after the predictions. The
       cc_halved fault patches it and remakes the schematics. The whole sign-off run catches it by
       phase_margin/schematic (35.93 deg at ss_cold, 125 C, 3.6 V, 24 of 42 combinations under 50 deg).
   * - R5
     - medium
     - The quiescent-current loop restores the Ms current, so a halved Mn can only lower the supply current, and a fault
       held against supply_current (a maximum) can never be caught.
     - One fault with Mn halved alone and Ms kept, held against sfdr. If the seven fft corners miss it, it is listed as a
       miss and nothing is resized.
     - The output_nmos_halved fault halves Mn's fingers and width in the engine's writer and remakes the
       schematics. Held against sfdr, the whole sign-off run does not catch it: the SFDR rises at all seven corners
       (finding F1), so the entry stays listed as adc_driver:faults:output_nmos_halved. The entry against
       unity_gain_freq does not catch it either once every run is live (finding M3) and is listed too. The third
       entry, output_nmos_halved_iq, catches it by iq_phase_margin.
   * - R6
     - medium
     - Sized for a margin of 1.5 at its cold corner, the level shifter has a ratio of about 1.8 to 2.1 at 1.62 V, 3.6 V,
       ss, 125 C, so at half width it is near 1 and may still switch slowly. With no layout, switches fails on the clean
       copy and a fault against it catches nothing.
     - switches uses a fixed 20 ns window with its crossing measures in may_fail, and the fault is held against
       switches/schematic until the layout exists. The engine prints the ratio at that case.
     - Open: the pulldown_halved fault and the engine's contention test.
   * - R7
     - high
     - Counted at the first times per run, CI needs 63 to 78 minutes on two cores.
     - The budget is CPU time per run times the runs that sign-off counts, over two cores, about 84 CPU minutes. Runs
       are made cheaper, and no corner, combination, sample or fault is dropped.
     - .ci/run prints the time of every step.
   * - R8
     - medium
     - Tables that stop at VSB = 0.8 V refuse every lookup of the PMOS input pair with its well on vdd at 3.6 V, where
       VSB is near 1.0 V at ss, -40 C.
     - VSB runs from 0 to 2.0 V in 0.4 V steps.
     - tests/gmid.test (input-pair-corners) finds the input pair's point at ss and ff, -40 and 125 C, 3.6 V, with the
       source settled by the body effect, in the tables of make tables.
   * - R9
     - medium
     - A Pelgrom fit from 30 samples a size, held against a third size within 25 %, fails a correct fit about one run in
       five.
     - 200 samples a size, as instances in one deck.
     - tests/gmid.test (pelgrom-third-size) holds the fit of make tables against a 200-sample run at W = 5 um,
       L = 1 um with a seed of its own, within 25 %, for both thick-oxide devices.
   * - R10
     - medium
     - Views that make writes in place are compared with themselves, so a stale committed schematic passes once make
       has overwritten it.
     - make writes only under build/, make update-views copies views onto their committed paths outside CI, and the
       rebuilt check compares the committed view with the built one.
     - The [[rebuilt]] entries of the schematics, symbol and benches, and the stale_schematic fault, which leaves the
       committed schematic with 36 fingers of mn1, four fewer than the 40 that the engine writes, and must fail the
       rebuilt check. tests/faults.test holds every planted patch to apply with no offset and no fuzz.
   * - S1
     - high
     - Phase margin is read at the first unity crossing. With N = 4 the CMFB pair's gain rises five times between its
       zero at gm1/C and its pole at (gmN + gm1)/C, so a common-mode loop gain that levels off below 1 can rise above 1
       again and cross a second time at tens of MHz with a small margin, while the bench prints the margin of the first
       crossing.
     - The loop bench finds every unity crossing of each loop from 1 kHz to 1 GHz, well above the mirror poles, and
       prints the smallest margin among them. A loop with no crossing still fails its figure.
     - tests/loop.test: loop-1.2, a common-mode loop of three crossings whose least margin is at the last, and
       loop-1.3 and loop-1.4, two crossings with the least margin first and last, each within 1 deg of its hand
       calculation.
   * - P1
     - medium
     - The plan's input pair area of 20 um2 per device was meant to give 2 mV offset sigma. The Pelgrom fit of make
       tables gives 18.0 mV um for the pair difference of pfet_g5v0d10v5, so 20 um2 gives a pair offset sigma of
       4.0 mV.
     - The engine sizes the pair's area from the Pelgrom fit of make tables (18.0 mV um for the pair difference of
       pfet_g5v0d10v5), for 0.75 of the offset target, so 144 um2 at least. make size gives 380 um2 per device, set
       by gm1, and a predicted offset sigma of 1.10 mV at the worst corner.
     - make size; open: the offset bench.
   * - P2
     - high
     - ngspice does not pass an instance's m= into the kit subcircuit's mult, and the kit scales mismatch by
       1/sqrt(l w mult). A netlist written in the symbols' LVS format carries m= alone, so 200 instances of the input
       pair's line at tt_mm, seed 11 (W = 5 um, L = 1 um, m = 64) give a threshold sigma of 5.77 mV against 0.72 mV for
       one device of W = 320 um (the procedure of mult-3.1 in tests/mult.test, run once on the line without mult).
     - Every netlist that is simulated carries mult beside m on each kit device (MF beside m on cap_mim_m3_1): the
       engine's own writer and xschem's simulation format both write it, and netgen deletes mult for LVS.
     - tests/mult.test: mult-3.1 runs the pair's line as make schematics writes it, 200 instances at tt_mm, seed 11,
       beside 200 devices of the full area (0.721 against 0.722 mV, within 25 %); mult-2.1 runs tests/check_mult.tcl on every
       netlist that make writes, with its cases of equal, missing, unequal and garbled multipliers.
   * - E1
     - medium
     - The Ms currents feed the Md diodes of the push-pull path, so their sum cannot reach an error amplifier without a
       second PMOS mirror in that path, whose pole would add to the mirror pole of every output.
     - The quiescent-current loop senses two replica devices Mq1 and Mq2 (one finger each, gates on the Mn gates,
       drains on a common PMOS diode), so it still senses only the output NMOS current. The sensed current is mirrored
       into the NMOS diode at iq_ctrl, which drives the first-stage sinks through Rq, and the loop settles where the
       sinks carry the pair current, which ibias sets. The quiescent current follows from the finger ratios.
     - op.iq_err_pct and loop.iq_pm_deg at all 42 combinations of the whole sign-off run (iq_error met on the
       schematic, 6.37 % at worst; iq_phase_margin met, 64.46 deg at worst), and make compare of quiescent_current
       against the op bench's iq_ua.
   * - E2
     - medium
     - With the Md diodes on vddo, half the current of vddo is the quiescent current plus the Md current of one side,
       so iq_err_pct reads about 50 % with a correct quiescent current.
     - The Md diodes sit on vdd, and vddo feeds the two output PMOS devices and their well alone.
     - The written netlist (build/netlist/adc_driver.spice) and op.iq_err_pct at all 42 combinations of the whole
       sign-off run.
   * - E3
     - medium
     - The model's cgg, cgs and cgd that ngspice reports are intrinsic and leave out the overlap capacitances cgso and
       cgdo, so the tables had no gate-drain Miller capacitance in saturation. Against the loop bench (signoff sim of the
       loop bench at tt beside the engine's nodal analysis of the same sizes, before the fix), the engine's main loop
       showed about 16 deg less phase lag at 200 MHz and 85 deg of margin at tt, 27 C, 3.0 V against about 76 deg.
     - The tables add cgso and cgdo to cgs, cgd and cgg. The engine's first-stage node capacitance grows, so Cc and
       the pair grow with it.
     - tests/gmid.test, the table points against a direct operating point with the overlaps added; make compare,
       phase_margin at tt and at the worst corner.
   * - E4
     - high
     - The engine paired the passives with temperature (high above 27 C, low below), while sign-off pairs them with the
       corner at every temperature of its combinations. It never evaluated ss with low res and cap at 125 C, where the
       loop bench finds the least main-loop margin (65.9 deg), and reported 75.4 deg at sf, 125 C, 3.6 V as its worst.
     - The engine reads the corners (process, res and cap) and the combinations from the locked limits file and
       predicts at every corner at every combination and at the tt corner's own point, 43 points. make compare holds
       each figure at tt, at the simulation's worst point and at the engine's worst point. The sizes did not change.
       With today's sizes (make size of this release) the engine's worst main-loop margin is 69.14 deg at ss_cold,
       125 C, 3.6 V, the point where the loop bench of the whole sign-off run gives its least, 65.71 deg.
     - tests/engine.test, points-1.1 to points-1.4; make compare of the whole sign-off run in CI.
   * - C1
     - medium
     - The output common-mode error missed its stretch row at 24 of 42 combinations (62.0 mV at ff_hot, 125 C, 3.6 V).
       The error is the imbalance of the fold current that the CMFB pair must take up, over the pair's transconductance
       (about 4 mV for each 1 %), and four pairs of devices with their drains at different voltages moved it with the
       supply and temperature: the common-mode tail against its diode (94.7 to 102.9 uA between tt, 27 C, 3.0 V and
       ff, 125 C, 3.6 V), Mp against Md (2.10 to 2.19), Ms and Mf on the mirror node against Mn and the fold diode,
       and the quiescent-current loop's PMOS mirror, which moves Iq. The engine disagreed with the simulation (11.6
       against 2.2 mV at tt, 27 C, 3.0 V), mostly through its tables (finding E5).
     - The common-mode tail is L = 4 um on a reference of its own (an NMOS copy of ibias into a PMOS diode of 4 um)
       with a cascode; NMOS cascodes put the drains of Ms and Mf near Mn's drain voltage; the quiescent-current loop's
       PMOS mirror is L = 4 um. Mp and Md stay at different drain voltages, since Md is a diode and a cascode in the
       output path would take the swing; the engine models that drift and centres the error by the ratio of the tail to
       its reference. N stays 4: a probe with N = 2 met the row by a larger transconductance and lost about 12 deg of
       common-mode and quiescent-current margin. doc/sizing_engine.rst, "The output common mode", gives the reasons.
     - op.vocm_err_mv at all 42 combinations of the whole sign-off run: 12.17 mV at worst (sf_hot, 125 C, 3.0 V), with
       cm_phase_margin 63.37 deg and iq_phase_margin 64.46 deg at worst and the supply current 1.386 mA at worst (1.32
       before the change, in the run of its issue). make compare of cm_error at every combination, within 5 mV. The
       30 samples of the offset bench in the whole sign-off run give 0.33 mV mean and 21.2 mV sigma (finding C3).
       tests/engine.test, cm-1.1 to cm-1.5.
   * - E5
     - high
     - The gm/ID tables were swept on a finger of 10 um, while every device of the design is drawn in fingers of
       5 um, and the kit bins its models by width. At L = 1 um, VGS = 0.988 V, the 5 um NMOS finger carries 4 % less
       current per um than the 10 um one, and its current rises 1.8 % from VDS = 0.9 to 1.68 V against 3.1 %, so the
       engine read the output NMOS at its drain voltage 1.5 % low against its replica and the fold current 3 % low.
       With the tables at 5 um, Cc, which the passes raised at rounded widths, ran away: a wider pair adds drain
       capacitance to the first-stage node, and each pass added a group of fingers (six passes, then the limit, with
       no error).
     - The tables are swept at the engine's own finger of 5 um, and vds is interpolated by a Hermite curve with the
       rows' gds. The passes take the node capacitance at widths before rounding and stop the engine when they have
       not settled in 20 passes. Cc is 3.5 times the first-stage capacitance (it was 4, which the main loop's 66 deg
       of margin did not need), the output NMOS takes a gm/ID of 11 (10 before), and the sink and reference fingers
       are searched for the quiescent current nearest its target, so that the design keeps its current near where the
       signed-off design ran it (the supply current rises by 0.07 mA to 1.39 mA at worst).
     - tests/gmid.test: the table points against a direct operating point of a 5 um finger, and interpolation-vds,
       interpolation-vds-by-id and interpolation-vds-direct (midway between rows, within 0.05 % of ngspice where the
       straight line is not); tests/engine.test: size-1.1, size-1.2 and iq-1.1; make compare of the whole sign-off run.
   * - C2
     - high
     - In unity-gain feedback the amplifier also rests with every current off: with the outputs near vdd the PMOS pair
       is cut off, the first stage, Ms and the fold carry nothing, and nothing drives the outputs down. A transient
       from the outputs at 2.8 V stays there for 10 us at tt, 27 C, 3.3 V and at ss, 125 C, 3.0 V, and at ss, 125 C
       it did so with the sizes before finding C1 as well. The DC solution of the ac and loop benches fell into that
       state at ss_hot and ss_cold, 125 C (gain_db -45 dB, no crossing of any loop).
     - The ac and loop benches start their DC solution with the outputs and inputs at vocm, and every bench proves a
       live operating point before it prints a figure (finding M2). A start-up circuit is not built; the gain-of-2
       circuit of the specification pulls the inputs toward the source common mode and finds the working state at all
       42 combinations.
     - tests/engine.test: start-1.1 (from vocm the outputs settle within 20 mV of vocm) and start-1.2, the listed miss
       rimfire:unity_gain_start, which fails once a start-up brings the outputs back.
   * - C3
     - medium
     - The common-mode error is judged without mismatch. Thirty fixed-seed samples at tt, 27 C, 3.3 V give 0.33 mV
       mean and 21.2 mV sigma (the signed cm_err_mv of the offset bench in the whole sign-off run, seeds 1 to 30),
       against 0.1 mV predicted without mismatch: the mismatch of the currents that the CMFB pair must balance, over
       the pair's transconductance (finding M1 of the plan's review).
     - The engine predicts the sigma from every current-carrying device's Pelgrom fit through the small-signal circuit
       of the offset bench (engine/mismatch.tcl) and sizes for it: the common-mode tail is a copy of the bias_p diode
       beside the main tail, Rs is 50 kohm, and of its candidates the engine takes N = 2 with two replica fingers
       (doc/sizing_engine.rst, "The output common-mode error under mismatch"). The whole run after the repair (24
       December 2026) gives 6.74 mV over seeds 1 to 30 and make mc500 7.58 mV over seeds 1 to 500, against 7.96 mV
       predicted, for 0.098 mA more supply current.
       The plan's aim of the systematic error plus 2 sigma within 20 mV is not met (25.6 mV), a listed row.
     - make compare holds the engine's sigma against the signed cm_err_mv of the 30 CI samples within 1.4; make mc500
       prints the signed error's mean, sigma and worst; make cm-groups gives each group's simulated part.
   * - T1
     - medium
     - A sampling switch of nfet 10 um and pfet 5 um (L = 0.15 um) on 2 pF leaves the sampling capacitor 1 mV behind
       the amplifier at about 120 ns for a step that ends near 1.1 V at ss, -40 C, while the amplifier's own output
       settles in about 46 ns, so the settle bench would measure the switch.
     - The switch's size is part of the specification dict, chosen for an on-resistance times 2 pF under 1 ns at every
       output level from 0.4 to 1.4 V at every corner: nfet_01v8 and pfet_01v8 of 320 um each, 8 fingers, L =
       0.15 um, on the ADC's 1.8 V rail. Both devices are nearly off near 1.0 V at ss, -40 C, where the two
       thresholds with their body effect add up to about the rail.
     - checks/sampling_switch.tcl and tests/switch.test: the worst on-resistance is 458 ohm (0.916 ns) at ss_cold,
       1.0 V, 0.9 of the widths gives 1.017 ns and the switch of 10 and 5 um 46 ns. The settle bench at the seven
       corners of the whole sign-off run, with centred, rising and falling steps (settling/schematic met, 91.99 ns at
       worst, sf_hot).
   * - F1
     - medium
     - With Mn halved and Ms kept, the SFDR at 200 kHz rises at every corner, so a fault held against sfdr alone is
       never caught. The quiescent output current falls by about half, but that row is a stretch row, which judges
       nothing. The output common mode rises, and in unity-gain feedback the main loop loses its unity crossing.
     - The fault keeps its entry against sfdr, listed as a miss, and has a second entry against unity_gain_freq.
       Nothing is resized. The lost crossing was the dead state of finding M3, and a third entry holds the fault
       against iq_phase_margin.
     - The [[fault]] entries of output_nmos_halved. With the fault the SFDR is 108.2 to 118.5 dB at the seven
       corners (92.3 to 104.7 dB without it, in the run of the fft bench's issue), so the sfdr entry catches nothing
       and is the listed miss adc_driver:faults:output_nmos_halved. For the second and third entries see M3.
   * - D5
     - medium
     - A CACE datasheet and templates written in place by make are compared by [[rebuilt]] with themselves, so a stale
       committed datasheet passes.
     - make writes them under build/cace/, make update-views copies them onto cace/ and the report onto doc/, and
       [[rebuilt]] compares the two.
     - The [[rebuilt]] entries of cace/adc_driver.yaml and cace/templates/, and the planted fault
       stale_datasheet, a committed datasheet whose limit of the dc gain differs from the built one, which the
       rebuilt check must fail.
   * - M2
     - high
     - In unity-gain feedback the amplifier also rests with every current off (finding C2): the tail node at vdd, the
       Mn gates low, the outputs at 2.8 to 3.4 V and about 135 uA left in the bias and the common-mode tail. The
       runs of the plan's later review (its finding M2) saw a transient from the outputs at 2.8 V stay there at 21 of
       the 28 points of the seven corners at -40 and 125 C and 3.0 and 3.6 V, and, with mismatch at ss, res and cap
       high, 125 C, 3.0 V, the unity-gain offset bench solve into that state for 19 of 50 samples despite its nodeset
       and print offsets near zero for them (a sigma of 0.78 mV against 1.18 mV from a live start). Nothing in a
       bench noticed a dead amplifier.
     - The offset bench is the gain-of-2 circuit at the source common mode, where no such state exists, and refers the
       differential output to the input by one plus the gain of the same sample, measured by a second solution with
       the sources 10 mV apart on each side. Every bench starts its DC solution from vocm on the outputs and opens with
       an active point whose quiescent output current the post script, or the loop bench itself, holds against 10 %
       of the engine's value at the run's point; under it the run stops, names the point and prints no figure, so
       sign-off counts a failed run. The op bench's pd point is not judged. The CACE templates write the same current
       and make cace reports a dead run as a run without results. After the repair of finding M1 (C3 below) the ac
       bench's unity-gain DC point solved into that state at 4 of 42 combinations (ss_hot and ss_cold, 125 C); a
       start from a power-up (optran) does not help there, because its 1 GH and 1 F hold the transient far from DC
       (at fs_cold, 125 C, 3.0 V it read 83.0 dB and 40.8 MHz against 80.4 dB and 46.4 MHz from the DC point). The ac
       bench and its CACE template therefore hold their DC point by the op bench's gain-of-2 network behind 1 GH at
       each end, which is open from 1 Hz up. The loop bench keeps its second start from a power-up, now read after a
       further 100 us: the operating point of optran is the transient's last step, whose supply current was up to 1 %
       off the DC point's on the repaired sizes.
     - tests/live.test: the threshold just either side of 10 %, a missing or garbled current, a live mismatch sample
       of the offset bench and the same sample with pd asserted, which fails naming its point and prints no figure,
       and the offset against the output over a noise gain of 3; tests/benches.test, the start and active point of
       every deck; tests/cace.test, cace-4.3. Thirty samples at tt, seeds 1 to 30, give an offset sigma of 1.025 mV
       in the gain-of-2 bench (the whole sign-off run) against 1.023 mV in the unity-gain bench that it replaced
       (signoff sim of that bench with 30 samples on the same schematic, 24 December 2026). The unity-gain state
       stays the listed row rimfire:unity_gain_start.
   * - M3
     - medium
     - With Mn halved (the output_nmos_halved fault), the loop bench's DC solution from vocm lands in the dead state
       at 20 of the 42 combinations (0.0005 uA at tt, -40 C, 3.0 V against the engine's 337 uA), while a transient from
       power-up reaches a live state there (149.7 uA at the power-up start of the output_nmos_halved_iq run of the
       whole sign-off run; outputs at 1.546 V after a 200 us transient from all nodes at zero on the same netlist,
       24 December 2026). The entry against unity_gain_freq caught the fault only because those 20 runs, measured
       dead, had no crossing.
     - Where the loop bench's first DC solution is dead, it takes every DC solution again by ngspice's transient from
       power-up (optran, 300 us) and measures only a live one. Measured live, the faulty copy keeps its main loop
       (40.9 to 80.3 MHz, phase margin 49.98 to 73.6 deg) but loses the common-mode loop's crossing and has 23.4 to
       30.4 deg of quiescent-current margin at all 42 combinations, so a third entry, output_nmos_halved_iq, holds the
       fault against iq_phase_margin, and the entry against unity_gain_freq is listed as a miss.
     - The fault entries of the whole sign-off run: output_nmos_halved_iq catches the fault, output_nmos_halved_ugf
       is the listed miss adc_driver:faults:output_nmos_halved_ugf. tests/loop.test: loop-5.1, the power-up deck, and
       loop-5.2, which measures the clean amplifier at tt, 27 C, 3.0 V from vocm and from power-up within 0.1 deg.
