# rimfire-sizer

rimfire-sizer sizes, draws and signs off analog blocks on the SKY130 PDK. Its first block is a 3.3 V fully
differential ADC driver amplifier, a two-stage Miller amplifier with a class-AB output stage and a reduced-current
common-mode feedback loop. Its second is a 1.8 V to 3.3 V level shifter. Sizes come from gm/ID tables that the project
builds with ngspice, and every schematic, bench and layout is made from them by make.

This release holds the gm/ID tables, the sizing engine of the amplifier with its predicted figures, the generated
xschem schematic, symbol and op, ac and loop benches, which sign-off runs on the schematic at every corner and
combination, the comparison of predicted with simulated figures at the same points, and the first central cell, the
amplifier's matched PMOS input pair, sized by the engine and carried through a Magic layout, the project's own layout
rules and sign-off. The list of what is not built or not met yet is signoff/pending, which CI prints.

## Set-up

On a fresh machine, from the repository's root:

    make          # gm/ID tables, the sizing engine, netlists, layouts and the layout rules, then the predicted figures
    make test     # everything above, the own tests, the sign-off runs and make compare; CI runs this

The machine must have the tools below. .ci/run installs the Debian packages that it uses and stops with a clear message
when a tool is missing.

| tool | used for |
|---|---|
| signoff | the project's sign-off: the kit's DRC, netgen LVS, extraction and the specification's rows |
| xschem | schematics and their SPICE netlists, with the kit's xschemrc |
| Magic | layout scripts with the kit's device generators |
| KLayout Python ($PYTHON_EXE with the klayout module) | the project's layout rules |
| ngspice | the gm/ID tables, the Pelgrom fit, the passives table, the operating-point checks and the benches |
| tclsh 8.6 with tcltest | the engine and the tests |

$PDK_ROOT must hold sky130A (default /opt/pdk).

Sign-off is `signoff run signoff/adc_driver.toml` and `signoff run signoff/level_shifter.toml` (both are `make
signoff`). Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is
on the pending list, and CI accepts it. SIGNOFF FAIL fails CI.

## Targets

| target | what it does |
|---|---|
| make tables | the gm/ID tables, the Pelgrom fit and the passives table into build/tables/, one ngspice run per corner, side by side |
| make size | the sizing engine on spec/adc_driver.tcl into build/design/ and build/netlist/, then the table of predicted figures |
| make schematics | xschem netlists of the engine's schematic and benches into build/netlist/, and the input pair's netlist |
| make update-views | copies the built schematics, symbol and benches from build/xschem/ onto xschem/, the CACE datasheet and templates onto cace/, and the last report of make cace onto doc/adc_driver_cace.md; never run in CI |
| make layout | the Magic layout scripts on the engine's sizes file, one cell for each group of devices and of passives, and the top cell that places and routes them (layout/adc_driver.tcl), into build/gds/ (doc/layout.rst) |
| make pex | the top cell's netlist that sign-off simulates, build/pex/adc_driver.spice: Magic's R and C extraction (signoff extract) with the fingers of each device merged by layout/pex_reduce.py (doc/layout.rst) |
| make check-layout | the project's layout rules on every matched group and the symmetry of the extracted 1:1 groups |
| make test-own | the tcltest suites in tests/ |
| make test-engine | the engine's suite alone (tests/engine.test) |
| make signoff | both sign-off runs, then prints signoff/pending |
| make compare | each predicted figure beside the simulated one from the last sign-off run, failing where they disagree |
| make mc500 | 500 fixed-seed mismatch samples of the offset bench on the schematic, with the mean, sigma and worst of the offset and of the signed output common-mode error; never run in CI |
| make cm-groups | after a whole sign-off run, the output common-mode error of its 30 offset samples with the mismatch of one group of devices at a time, beside the engine's part of each group; never run in CI |
| make cace | the CACE datasheet's benches at CACE_CORNERS (tt and ss_hot unless given), by CACE or the plain ngspice path, into build/cace/report.md; it cross-checks against the last whole sign-off run, so make signoff must have run first |
| make update-fixture | copies the engine's predictions onto tests/cases/adc_driver.predicted.tcl, the regression fixture that the engine's suite holds them against; never run in CI, and committed only in a commit of its own that gives the reason |
| make bench-engine | the engine's CPU seconds per point against one loop bench simulation at tt, 27 C, 3.0 V; never run in CI |

make writes only under build/, and no GDS, waveform or extraction output is committed.

## gm/ID tables

make tables writes build/tables/DEVICE.CORNER.tsv for nfet_g5v0d10v5, pfet_g5v0d10v5, nfet_01v8 and pfet_01v8 at tt, ss,
ff, sf and fs. Each corner is one ngspice run (tables/sweep.tcl) that loads the kit's combined sky130.lib.spice once and
sweeps a single 5 um finger, the engine's own (nf = 1, with the symbol's diffusion geometry), over the grid below. The
tables are never committed. CI builds them first and prints their wall and CPU time. The engine checks the rows of a
sweep (every field a number, vgs rising) when it first reads that sweep.

| axis | thick oxide (g5v0d10v5) | thin oxide (01v8) |
|---|---|---|
| temp (C) | -40, 27, 125 | -40, 27, 125 |
| l (um) | 0.5, 0.6, 0.8, 1, 1.5, 2, 3, 4 | 0.15, 0.18, 0.25, 0.35, 0.5, 1, 2 |
| vds (V) | 0.1, 0.2, 0.4, 0.8, 1.2, 1.8, 2.5, 3.6 | 0.1, 0.2, 0.4, 0.8, 1.2, 1.6, 2.0 |
| vsb (V) | 0 to 2.0 in 0.4 steps | 0 to 2.0 in 0.4 steps |
| vgs (V) | 0 to 3.6 in 25 mV steps | 0 to 2.0 in 25 mV steps, which covers the 1.98 V rail |

Every row holds temp, l, vds, vsb and vgs, then id, gm, gds, gmb, cgg, cgs, cgd, cdb, vth and vdsat. cgg, cgs and cgd
include the overlap capacitances (cgso, cgdo), which the model reports apart from its intrinsic ones. Voltages are
magnitudes, so a PMOS row reads like an NMOS one. Currents, conductances and capacitances are divided by the 5 um width,
so they are per um. cdb is the drain junction capacitance (the model's capbd), and the capacitances are magnitudes.
The kit bins its models by width, so the tables are swept at the width of the design's fingers: a 10 um finger reads
the 5 um finger's current 4 % high and its channel-length modulation about twice too strong at L = 1 um.

make tables also fits the Pelgrom coefficient of each thick-oxide device (tables/mismatch.tcl). One deck at tt_mm holds
200 instances at each of two sizes (W = 2 um, L = 0.5 um and W = 10 um, L = 4 um, seed 1), and the fit of
sigma(VT) = A / sqrt(W L) through both is written to build/tables/pelgrom.tsv as avt_mv_um, the coefficient of the
difference of two devices (sqrt(2) A).

engine/gmid.tcl looks a point up with linear interpolation between the neighbouring rows in temperature, L and vsb.
Between two vds rows every column is interpolated linearly except the one that the lookup solves for: id at a vgs, or
vgs at a current, follows the cubic Hermite curve through both rows with the rows' own gds (or -gds/gm) as slopes,
because the current is concave in vds. A lookup by gm/ID is read on the strong-inversion side of the sweep's gm/ID
peak. A point outside the grid, or a gm/ID above the
peak or below the top of the sweep, is refused with an error that names the device, corner and value. Nothing is
extrapolated. From the repository's root:

    $ tclsh
    % source engine/gmid.tcl
    % gmid::size pfet_g5v0d10v5 tt 27 1 1.4 1.0 12.6
    % gmid::lookup nfet_g5v0d10v5 ss -40 2 1.2 0 vgs 1.1
    % gmid::pelgrom pfet_g5v0d10v5

The arguments are device, corner, temp (C), l (um), vds and vsb (V), then gm/ID (1/V) for gmid::size, or vgs or gmid
and its value for gmid::lookup. gmid::size returns current_density, gm_gds, cgg_per_um, vgs, vdsat and ft, and
gmid::lookup returns every column with gm_id, gm_gds and ft. Units are SI (A per um, F per um, Hz). With the tables of
make tables, the size example (the input pair's point at tt, 27 C) gives 0.499 uA per um at a VGS of 1.390 V.

## Layout rules

checks/layout_rules.py reads a GDS and checks each matched group, named by the gate nets of its two devices (--group)
or, where they share a gate, by their drain nets (--drains, with the shared gate as an optional third net). A third
device of a group lengthens its rows and must sit inside the ring too, while only the two named are held to the
centroid rule. The ring's type follows the devices: an n-tap ring in the n-well of a PMOS group, a p-tap ring on the
substrate of an NMOS group. LVS drops shorted dummies and the kit's DRC asks for no guard ring, so these rules are
checked nowhere else.

| rule | passes when |
|---|---|
| guard ring | a closed tap ring of the well's type (n-tap in an n-well, p-tap on the substrate) encloses every finger of the group |
| dummy | each row has a dummy finger beyond its outermost finger at both ends |
| centroid | the gate-area centroids of the A and B fingers lie within 10 nm of each other |

The check prints a rule only when it fails (every rule with --verbose), so the word of a planted fault never shows
on a clean layout. The tests in tests/layout_rules.test draw a passing case and a case just past each rule with
tests/cases/make_layout_cases.py, for a PMOS and an NMOS group, by gates and by drains and with a third device, and
hold a missing and a garbled file, which must fail.

checks/symmetry.tcl measures a matched group's symmetry from its extracted netlist (signoff extract, with its
parasitic capacitors): the coupling of each gate to the opposite drain, and each drain's capacitance to every net
but the other drain (the drain-to-drain capacitance is shared by both sides), A against B within 10 %. Pieces of a
net (NET__x) count as the net. With --name and --pending, a failure that the pending list holds as
rimfire:symmetry:NAME is reported and passes, and a pass that it still holds fails. A pair with no capacitor from
either gate to the opposite drain, or a drain with no capacitor, cannot be judged and fails, and so does a coupling
present on one side only. tests/symmetry.test holds a
symmetric case, cases just past and just inside 10 % in both directions for both figures, sums worked by hand, the
listed forms, and missing or garbled netlists, which must fail.

## Sizing engine

`tclsh engine/rimfire.tcl size adc_driver` (make size) sizes the amplifier from the tables, checks the headroom of every
device at every table corner and writes the sizes, the predictions and the netlist. It predicts at the points that
sign-off holds: every corner of signoff/adc_driver.limits.toml, with its process and its res and cap states, at -40, 27
and 125 C and at 3.0 and 3.6 V, and the tt corner's own point (27 C, 3.3 V), 43 points in all. The corners and
combinations are read from that file, never typed into the engine. doc/sizing_engine.rst describes the circuit, the
steps, the predictions, their checks and what keeps the engine fast.

make bench-engine runs the engine and one loop bench simulation of the schematic at tt, 27 C, 3.0 V three times each
and prints the medians of their CPU seconds (one core of this project's 8-core machine):

| run | engine, 43 points | engine per point | loop simulation per point | ratio |
|---|---|---|---|---|
| the engine before this release (commit cb9cbe7) under the same benchmark, 24 December 2026 | 70.9 s | 1.65 s | 5.17 s | 3.1 |
| this release (make bench-engine, 24 December 2026) | 5.26 s | 0.122 s | 4.16 s | 34.0 |

| file | contents |
|---|---|
| build/design/adc_driver.sizes.tcl | W, L and fingers of every device, the passives, currents and ratios, and the layout's groups (groups, passive_groups) |
| build/design/adc_driver.predicted.tcl | the points (corner, temperature, supply), the predicted figures at each and the worst point of each |
| build/design/adc_driver.spice | the engine's own netlist of the amplifier, each kit device with mult beside an equal m |
| build/xschem/ | the amplifier's schematic and symbol, and the op, ac, fft, settle and offset benches |
| build/netlist/groups/ | each layout group's schematic, for its LVS (doc/layout.rst) |

The passives table (build/tables/passives.tsv, from tables/passives.tcl) holds res_high_po at widths of 0.69, 1.41 and
2.85 um
and cap_mim_m3_1 squares at the kit's typical, high and low passive sections and at -40, 27 and 125 C.

## Schematics and benches

The engine writes the amplifier's xschem schematic and symbol and five benches into build/xschem/, and xschem netlists
them with the kit's xschemrc into build/netlist/ (simulation format, so every kit device carries mult beside m). xschem
comments out the top level of a netlist unless it writes the LVS format, which drops mult, so make restores the
.subckt and .ends lines of the amplifier. The committed copies in xschem/ are written by make update-views, and the
[[rebuilt]] entries of signoff/adc_driver.toml fail when one of them differs from the built view.

| bench | circuit | prints |
|---|---|---|
| loop | unity-gain feedback, the load on each side, Tian probes in the feedback paths and at cm_sense and Rq | ugf_mhz, pm_deg, cm_pm_deg, iq_pm_deg |
| op | gain of 2 with res_high_po (rin and gain times rin), sources at the source common mode, the load on each side, then pd at vdd | idd_ma (vdd and vddo pins), vocm_err_mv, iq_ua (half of the vddo current), iq_err_pct (iq_ua against the engine's quiescent current), idd_pd_ua |
| ac | open loop from 1 Hz up, inputs through 1 F, the DC point held by the gain-of-2 network of the op bench behind 1 GH at each end (the unity-gain circuit at DC can rest with every current off, finding M2), the load on each side | gain_db at 1 Hz, ugf_mhz |
| fft | gain of 2 with res_high_po, the load on each side, a differential sine of 0.25 V peak per side at 200 kHz (2 Vppd at the output) | sfdr_db (ngspice's fft), sfdr_dft_db (benches/dft.tcl) |
| settle | gain of 2, each output through the sampling switch onto 2 pF, a sequence of 1 V differential output steps | settle_ns for the centred, rising and falling steps, slew_v_us (benches/settle.tcl) |
| offset | gain of 2 as in the op bench, mismatch on, then a second solution with the sources 10 mV above and below the source common mode | vos_mv (the differential output over the noise gain, one plus the gain of the same sample from the second solution), cm_err_mv (signed), iq_ua |

In unity-gain feedback the amplifier also rests with every current off: with the outputs, and so the inputs, above
the tail's input range the PMOS pair is cut off, the sinks pull the Mn gates low and nothing drives the outputs down.
The gain-of-2 circuit keeps its inputs at 0.6 V plus a third of the outputs and has no such state, so the offset bench
uses it. Every bench starts its DC solution from vocm on the outputs (.nodeset, and on the inputs where they are wired
to the outputs), and its control block opens with the active point: an operating point whose quiescent output current,
half the current of vddo, goes to live.txt. The benches write their figures to figures.txt, not to the run log, and the
post script prints them only after it has judged that point (benches/live.tcl, and benches/dft.tcl and
benches/settle.tcl, which print their own figures after it; the loop bench judges its own). Where the current is under
10 % of the engine's quiescent output current at the run's corner, temperature and supply (build/design's predicted
file), the post script stops with a message that names the point and prints no figure, so sign-off counts a failed
run. The op bench's pd point is not judged, since its current is off by design. The halved output NMOS of the planted
fault keeps about half of the engine's current, far above the threshold. A start-up circuit is not built
(rimfire:unity_gain_start).

The fft bench reads its record coherently: 512 samples over 3 whole periods of 200 kHz (a sample interval of 29.3 ns),
after 3 us of settling, linearized onto exactly the sample instants from a transient with a maximum step of a twentieth
of the interval and reltol of 1e-5. ngspice's fft with a rectangular window gives sfdr_db, the fundamental over the
largest other bin above DC. The post script benches/dft.tcl computes the same ratio by a direct DFT of the same samples
as sfdr_dft_db, and make compare holds the two within 1 dB at tt. The kit's res_high_po model has no voltage
coefficient, so the SFDR leaves out the distortion of the input and feedback resistors themselves.

The settle bench steps the differential output from -0.5 to +0.5 V (centred), from 0 to +1 V (rising) and from +1 V
to 0 (falling), each edge 1 ns long and 1 us before the next, with a set-up step from +0.5 V to 0 that is not measured.
The post script benches/settle.tcl takes the final value of the differential voltage on the sampling capacitors 1 us
after each step and prints as settle_ns the time from the step until that voltage last leaves a band of 1 mV around
it. slew_v_us is the least over the three steps of the slope between 20 % and 80 % of the step at the amplifier's
outputs, per side (half the differential slope). The sampling switch is the ADC's: a transmission gate of nfet_01v8 and
pfet_01v8 of 320 um each (L = 0.15 um, 8 fingers), gates on a 1.8 V rail and ground. Its size is in the
specification dict, chosen so that its on-resistance times 2 pF stays under 1 ns at every output level from 0.4 to
1.4 V at every sign-off corner, since a switch sized for tt alone (10 and 5 um) would set the settling time itself at
ss, -40 C. checks/sampling_switch.tcl simulates the switch at every corner and level, and tests/switch.test holds it.

The offset bench is run with 30 fixed-seed mismatch samples at tt in the whole run (the stretch row offset_sigma, its
sigma). It prints the signed output common-mode error and the quiescent output current of each sample beside the
offset, which no row holds yet. make mc500 runs 500 samples on the schematic (seeds 1 to 500, sample N with seed N) and prints their mean,
sigma and worst with benches/montecarlo.tcl. doc/adc_driver_mc.rst gives the result.

The load, gain, rin, vocm, source common mode and ibias of every bench are those of spec/adc_driver.tcl (2 pF, 2,
10 kOhm, 0.9 V, 0.9 V and 10 uA), which the writer and benches/loop.tcl read. ibias is fed by an ideal source from a
supply of its own, so idd_ma and idd_pd_ua count the amplifier's pins alone. The benches take {vdd} from signoff and
hold no model. tests/check_mult.tcl fails where a simulated netlist
gives a kit device m= without an equal mult= (MF= for cap_mim_m3_1), since ngspice does not hand m to the kit's
mismatch scaling. The whole run holds the rows on the top cell's extracted netlist, which make pex writes from
Magic's R and C extraction with the fingers of each device merged (doc/layout.rst, Extracted netlist). `signoff sim
-D top_layout= signoff/adc_driver.toml op --corner tt` runs a bench on the schematic instead, and -D own_extraction=
on Magic's netlist as signoff extract writes it.

The loop bench (benches/loop.tcl) is a command bench. It copies the netlist that signoff gives it, moves the cm_sense
ends of the two res_high_po on cm_sense (Rs1, Rs2) and the sink_gate end of the res_high_po on sink_gate (Rq) onto new
nodes, found by their nets (or the nets' pieces NET__*, which the extraction with resistance names) and model since
extraction renumbers devices, and places a Tian probe at each break. The
main loop is measured in unity-gain feedback with the load on each side by two probes in the feedback paths, excited in
antiphase. Every unity crossing from 1 kHz to 1 GHz is found, and the bench prints the lowest crossover as ugf_mhz and
the least margin of each loop as pm_deg, cm_pm_deg and iq_pm_deg. A loop with no crossing leaves its figure out with a
message that names the loop. The engine and the bench share one Tian formula (engine/loopgain.tcl). The bench
interpolates each crossing between the points of its sweep (40 a decade), while the engine searches a coarse grid and
refines each crossing. The bench's tests (tests/loop.test) run small netlists of ideal loops written by
tests/cases/make_loop_cases.tcl against hand calculations of the same loops, the main, common-mode and
quiescent-current loops each within 1 deg.

make compare (`tclsh engine/rimfire.tcl compare adc_driver`) prints every figure that the engine predicts beside the
simulated one of the last whole sign-off run (build/signoff/adc_driver/spec/values.csv, and the op runs' logs for
iq_ua), at the same point three times:

| point | row held at every combination | row held at the seven corners alone |
|---|---|---|
| tt | tt, 27 C, 3.0 V | the tt corner's own point, 27 C, 3.3 V |
| worst simulated | the simulation's worst combination, with the engine's value there | the simulation's worst corner |
| worst predicted | the engine's worst combination, with the simulation's value there | the engine's worst among the seven corners' own points |

A row held at the corners alone (sfdr, settling, and slew_rate beside settling) also prints the engine's worst of all
43 points, which no bench simulates. offset_sigma, whose samples run at tt alone, is compared there with the sigma of
its 30 samples, and its line of the engine's worst is printed too. Where a bench prints a figure more than once in a
run (settle_ns for three steps), the row's worst is compared. The quiescent output current is compared with the op bench's iq_ua.
Linear figures must agree within a ratio of 1.4, gains and SFDR within 4 dB and phase margins within 12 deg. The output
common-mode error sits near zero, where a ratio means nothing, so it must agree within 5 mV, and at every combination
that the op bench simulates: make compare prints the combination where the two differ most as a fourth line. A
disagreement, and a predicted figure with no simulated value, fails, unless the pending list holds it as a
rimfire:compare:FIGURE row with its reason. A listed figure under which nothing fails fails as well. make compare also
holds the loop bench's crossover at tt, 27 C, 3.0 V against ugf_mhz of the open-loop ac bench of the same run, within
10 %, and the fft bench's sfdr_db at tt against sfdr_dft_db of its post script, within 1 dB.

The post scripts, the switch check and the Monte Carlo summary have suites of their own:

| suite | holds |
|---|---|
| tests/dft.test | a coherent tone with a third harmonic at -70 dBc (70 dB within 0.1 dB), second and third harmonics in both orders, a spur off the harmonics, a DC offset left out, records one row short and one long, a missing file, a garbled line and a header without vd, ngspice's fft of a synthetic deck against the DFT within 0.05 dB, and the script on a live run, a live run without a record and a dead run, which prints no figure |
| tests/settle.test | first-order steps (tau ln 1000 within 1 %), the last exit of a waveform that leaves the band again, excursions just past and just inside the band, unequal slews in both orders, a missing final value and garbled records, an RC driven through a 1 ns ramp in ngspice against its closed form within 1 %, and the script on a dead run, which prints no figure |
| tests/switch.test | the specification's switch under 1 ns at every corner, 0.9 of its widths and the 10 and 5 um switch over it, the worst in both orders, cases just inside and past 1 ns, garbled logs, and the resistance of one point against a dc sweep within 1 % |
| tests/montecarlo.test | mean and sigma of known values, the worst of either sign in both orders, a wrong count, a gap in the samples and a garbled value; the signed common-mode error read beside the offset, missing or garbled |
| tests/cm_groups.test | the silencing of every device outside a group (mult 1e12, m kept), a device without mult, the share of variance that groups explain and the residual a missing group leaves, a group of another count, and a run without its figure, garbled or dead |
| tests/live.test | the liveness threshold just under and just over 10 % at two values, a current that is no number, the engine's value at the run's own point and at none, a missing or garbled live.txt or figures file, a live mismatch sample of the offset bench at tt, the same sample with pd asserted, which fails naming its point and prints no figure, and its offset against the differential output over the noise gain of 3 |
| tests/benches.test | the written decks (the coherent record, the steps through the circuit's inversion, the switch, the offset bench's gain-of-2 circuit and its probe step, the ac bench's DC network behind 1 GH and its inputs through 1 F, the start at vocm and the active point of every deck, the loop bench's power-up start with its 100 us settling, no figure in a run log) and, at tt, the fft bench with its maximum step and reltol halved, within 0.5 dB |

## CACE datasheet

The engine writes the amplifier's CACE datasheet (build/cace/adc_driver.yaml, CACE's format 5.2) and its bench
templates (build/cace/templates/, xschem schematics) from the same specification dict and sizes as the sign-off
benches. Every corner of the locked limits file is a parameter of each bench (ac, loop, op, fft and settle, named
BENCH_CORNER) with the corner's process and its res and cap states, and the benches of the rows held at combinations
run at every temperature and supply of them. The offset runs at tt with 30 mismatch samples, sample N with seed N, as
in sign-off. Each template loads the kit's section of the process and then the parameter files of the passives'
corner, which the kit does not combine with a process in one section. The templates are the sign-off benches' circuits
and share their text where a figure is measured the same way (the fft record and its ratio, the offset's noise-gain
measurement); the main-loop template writes Tian's formula from engine/loopgain.tcl, which also holds it in Tcl for the
loop bench and the engine. Each template starts from vocm on the outputs and writes the quiescent output current of its
active point at the end of its result line, and a run under 10 % of the engine's value at its point is reported as a
run without results. make update-views copies the datasheet and the
templates onto cace/, and [[rebuilt]] entries fail where a committed copy differs from the built one.

make cace cross-checks its figures against the last whole sign-off run (build/signoff/adc_driver/spec/values.csv), so
on a fresh build it stops at once with one line that says to run make signoff first. It then installs CACE 2.13.0 from
the package registry into build/cace/venv with the Python of PYTHON_EXE (3.11,
which has the tkinter that CACE imports), and runs the parameters of CACE_CORNERS on the schematic (tt and ss_hot in
CI; `make cace CACE_CORNERS="tt ss_hot ss_cold ff_cold ff_hot sf_hot fs_cold"` runs them all). Nothing is installed
outside build/. Where CACE does not install or start, make cace says so in one line and every template takes the plain
ngspice path instead: the engine puts each run's conditions into the template as CACE would, xschem netlists it, and
ngspice runs it. The common-mode and quiescent-current loops are closed inside the cell, where a template cannot place
a probe, so they always run by the loop bench's own deck (benches/loop.tcl) at each corner's temperatures and supplies.

The report (build/cace/report.md, copied by make update-views onto doc/adc_driver_cace.md) gives every row with its
limit, its worst value, the point of the worst and the path that ran it (cace or ngspice), and the netlist. It also
holds the dc gain and the main loop's unity-gain frequency at tt, 27 C, 3.0 V against the last whole sign-off run,
within 0.5 dB and 5 %; a disagreement fails make cace unless the pending list holds it as rimfire:cace:dc_gain or
rimfire:cace:unity_gain_freq. A row that fails its limit or has no value fails make cace, and so does a CACE that
exits with a status other than 0 or a plain run whose xschem or ngspice does. The settle template measures
settling by ngspice's own measures (the last crossing of the band), a second method beside the settle bench's post
script; the main-loop template reads the first unity crossing of Tian's loop gain, while the loop bench finds every
crossing. tests/cace.test holds the parameters, the templates' conditions, the worst of each row in both orders with
cases just past each limit, the cross-check just past both bounds, garbled result files, a dead and a live run just
either side of 10 %, a plain run with a failed status, CACE's exit status from a stand-in that exits 0 and 3, the
shared text of the fft and offset benches in both views, Tian's formula in ngspice against the Tcl one, and one plain
run of the op template against ngspice on the op bench's own deck.

## Planted faults

Seven deliberate test bugs, each a patch in tests/faults/ that sign-off applies to a copy of the project, are eight
[[fault]] entries in signoff/adc_driver.toml:

| fault | patch | what must fail |
|---|---|---|
| guard_ring_removed | the tap diffusion and contacts of every group's guard ring left out by the layout generator | make check-layout, which prints 'guard ring: FAIL' |
| end_dummy_removed | the left end dummy of every group's top row left out by the layout generator | make check-layout, which prints 'dummy: FAIL' |
| corner_reduction_swapped | min and max exchanged in the engine's corner reduction | make test-engine, which prints 'corner reduction' |
| stale_schematic | the committed schematic's mn1 four fingers short of the engine's (36 for 40) | the rebuilt check |
| stale_datasheet | the committed CACE datasheet's dc gain limit at tt left at 60 dB for 66 | the rebuilt check |
| cc_halved | Cc halved at its final value in the engine's writer | phase_margin of the rebuilt schematics |
| output_nmos_halved | Mn halved at its final value, its fingers and width, Ms kept | sfdr, as the specification names it |
| output_nmos_halved_ugf | the same patch | unity_gain_freq |

The quiescent-current loop restores the sense current, so a halved Mn can only lower the supply current, and the
quiescent output current is a stretch row that judges nothing. tests/faults.test holds every patch under tests/faults/
to apply with no offset and no fuzz and to say in its first line that it is a deliberate test bug, with cases of a
patch that needs an offset, one that needs fuzz and a garbled one, which must fail.
