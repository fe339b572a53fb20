# rimfire-sizer

rimfire-sizer sizes, draws and signs off analog blocks on the SKY130 PDK. Its first block is a 3.3 V fully
differential ADC driver amplifier, a two-stage Miller amplifier with a class-AB output stage and a reduced-current
common-mode feedback loop. Its second is a 1.8 V to 3.3 V level shifter. Sizes come from gm/ID tables that the project
builds with ngspice, and every schematic, bench and layout is made from them by make.

This release holds the first central cell, the amplifier's matched PMOS input pair, from its hand-calculated size through
a Magic layout, the project's own layout rules and sign-off. The list of what is not built or not met yet is
signoff/pending, which CI prints.

## Set-up

On a fresh machine, from the repository's root:

    make          # netlists, layouts and the layout rules
    make test     # everything above, the own tests and the sign-off runs; CI runs this

The machine must have the tools below. .ci/run installs the Debian packages that it uses and stops with a clear message
when a tool is missing.

| tool | used for |
|---|---|
| signoff | the project's sign-off: the kit's DRC, netgen LVS, extraction and the specification's rows |
| xschem | schematics and their SPICE netlists, with the kit's xschemrc |
| Magic | layout scripts with the kit's device generators |
| KLayout Python ($PYTHON_EXE with the klayout module) | the project's layout rules |
| ngspice | the hand-calculation points and, later, the tables and benches |
| tclsh 8.6 with tcltest | the engine and the tests |

$PDK_ROOT must hold sky130A (default /opt/pdk).

Sign-off is `signoff run signoff/adc_driver.toml` and `signoff run signoff/level_shifter.toml` (both are `make
signoff`). Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is
on the pending list, and CI accepts it. SIGNOFF FAIL fails CI.

## Targets

| target | what it does |
|---|---|
| make schematics | netlists xschem/*.sch into build/netlist/ |
| make layout | runs the Magic layout scripts on their sizes files into build/gds/ |
| make check-layout | the project's layout rules on the built GDS |
| make first-cut | the ngspice operating points behind the input pair's hand calculation, into build/first_cut/ |
| make test-own | the tcltest suites in tests/ |
| make signoff | both sign-off runs, then prints signoff/pending |

make writes only under build/, and no GDS, waveform or extraction output is committed.

## Layout rules

checks/layout_rules.py reads a GDS and checks each matched group, named by the gate nets of its two devices. LVS drops
shorted dummies and the kit's DRC asks for no guard ring, so these rules are checked nowhere else.

| rule | passes when |
|---|---|
| guard ring | a closed tap ring of the well's type (n-tap in an n-well, p-tap on the substrate) encloses every finger of the group |
| dummy | each row has a dummy finger beyond its outermost finger at both ends |
| centroid | the gate-area centroids of the A and B fingers lie within 10 nm of each other |

The check prints a rule only when it fails (every rule with --verbose), so the word of a planted fault never shows
on a clean layout. The tests in tests/layout_rules.test draw a passing case and a case just past each rule with
tests/cases/make_layout_cases.py, and hold a missing and a garbled file, which must fail.

## Planted faults

Two deliberate test bugs are [[fault]] entries in signoff/adc_driver.toml, each a patch in tests/faults/ that sign-off
applies to a copy of the project: the guard ring removed from the input pair's layout script, which make check-layout
must report as 'guard ring', and one end dummy removed, which it must report as 'dummy'.
