Layout
======

The amplifier's layout is built from cells, one for each group of matched devices and each group of passives. Magic
Tcl scripts draw them from the engine's sizes file: layout/matched_group.tcl draws every group of transistors and
layout/passives.tcl every group of passives (make layout, one GDS each in build/gds/). The engine writes the groups
into the sizes file (groups and passive_groups, each with its devices, nets and fingers) and each group's schematic into
build/netlist/groups/, so a cell and its LVS schematic come from the same entry. Every cell is a [[cell]] of
signoff/adc_driver.toml, checked in the kit's full DRC and in LVS with pins and sizes, and its ports are the
amplifier's nets that its devices touch. Each generator also writes the landing spots of the cell's ports beside its
GDS (NAME.pins), and layout/adc_driver.tcl places the cells and routes them in the top cell (Top cell, below).

Matched groups
--------------

The devices of a group share one kind, one length and the engine's finger of 5 um, and each finger is the kit's own
generator's device (nf = 1). The generator spreads each device's fingers over rows of equal slots so that its centroid
sits at the centre of the group, with a row and its mirror image, and takes as many rows as keep the cell near square.
Each row has a dummy finger at both ends, its gate, drain and source on a sheet of li tied to the ring, so LVS drops
it. Drains and sources run on metal2 tracks over each row, one for each net of the row, and the gates in the channels
between rows; a diode's gate joins its drain. A closed ring of the well's type surrounds the group: an n-tap ring in the
n-well of a PMOS group, a p-tap ring on the substrate of an NMOS group, on the group's bulk net. A tap strip across the
middle of each cell, joined to the ring in li, keeps every diffusion within the kit's 15 um of a tap (rule LU.3).

The input pair takes each row's gates from the channel on the side away from the middle, with the order of gates and
tracks swapped in the mirrored rows, so that both gates see the same wiring. Its gate-to-opposite-drain couplings in
the extraction were 8.70 and 3.26 fF with the earlier script, whose gate_a ran on two tracks and gate_b on one, and are
5.58 fF both now.

Wherever exactly two devices of a group share a finger count (m1 and m2, md1 and md2, mp1 and mp2), the generator
pairs their nets: each row below the middle takes the order of gates and tracks of its mirror row above with the
pair swapped, and a middle row puts each net opposite its partner, so both sides see the same wiring. In the mirror
group this brought the coupling of mirror_p to voutn and of mirror_n to voutp from 20.02 and 11.80 fF to 14.65 and
14.61 fF.

The mirror group holds Md1, Md2, Mp1 and Mp2 in one n-well on vddo. Md's sources are on vdd and its bulk on vddo, and
the two pins are always at the same voltage, so vddo also biases the diodes' well (finding D2).

In the table, letters follow the order of the devices, d is a dummy finger inside a row, and the dummies at the ends of
every row are left out. Sizes are the cells' bounding boxes, from make layout on 24 December 2026.

.. list-table::
   :header-rows: 1

   * - Cell
     - Devices (fingers)
     - Rows
     - Size (um)
   * - input_pair
     - pfet, L = 1: A m1 (80), B m2 (80)
     - 6 rows of 27, ABAB.../BABA.../dABAB...B/BABA...Ad/BABA.../ABAB..., common centroid
     - 65.88 x 46.52
   * - sinks
     - nfet, L = 2: A msk1 (21), B msk2 (21)
     - 5 rows of 9, ABABABABA/BABABABAB/dABBdABAd/BABAABBAB/ABABABABA, common centroid
     - 37.68 x 35.24
   * - output_1, output_2
     - nfet, L = 1: A mn (40), B ms (10), C mq (2), on first_p or first_n
     - 4 rows of 13, AABAAAABAAACA/ABAAABAAAABAA/AABAAAABAAABA/ACAAABAAAABAA, common centroid
     - 35.88 x 28.27
   * - mirror
     - pfet, L = 1: A md1 (19), B md2 (19), C mp1 (38), D mp2 (38)
     - 5 rows of 23, common centroid
     - 57.88 x 39.43
   * - cmfb
     - pfet, L = 1: A mcw (30), B mcn (15)
     - 5 rows of 11, dABAABAABAd/dAABAABAABd/dAABABABAAd/dBAABAABAAd/dABAABAABAd, common centroid
     - 33.88 x 39.43
   * - fold
     - nfet, L = 2: A mf0 (12), B mf1 (12), C mf2 (12)
     - 6 rows of 8, dABCABCd three times, then dCBACBAd three times, common centroid
     - 34.68 x 41.43
   * - cascodes
     - nfet, L = 1: A mc1 (18), B mc2 (18)
     - 4 rows of 9, ABABABABA/BABABABAB/BABABABAB/ABABABABA, common centroid
     - 29.08 x 28.27
   * - bias_p
     - pfet, L = 1: A mb2 (4), B mt (56), C mb7 (1), D mct (55)
     - 5 rows of 25, mt and mct interleaved, mct not centred
     - 60.68 x 36.61
   * - bias_n
     - nfet, L = 2: A mb0 (4), B mb1 (4)
     - 4 rows of 4, dABd/dABd/dBAd/dBAd, common centroid
     - 21.48 x 28.27
   * - iq_mirror
     - pfet, L = 4: A mqd (2), B mqm (2)
     - 4 rows of 2, AB/dd/dd/BA, common centroid
     - 24.28 x 29.52
   * - iq_ref
     - nfet, L = 2: mqx (11)
     - 3 rows of 5, dAAAA/dAAAd/AAAAd
     - 23.28 x 22.08
   * - cm_cascode
     - pfet, L = 1: mcc (596)
     - 6 rows of 100
     - 209.48 x 42.92
   * - cm_cascode_diode
     - pfet, L = 4: mb6 (1)
     - 1 row of 1
     - 18.08 x 8.61
   * - cm_cascode_bias
     - nfet, L = 2: mb5 (1)
     - 1 row of 1
     - 12.48 x 7.70
   * - cascode_bias
     - nfet, L = 1: A mb8 (1), B mb9 (1)
     - 1 row of 3, BAd, mb9 not centred
     - 13.48 x 8.30
   * - switches_n
     - nfet, W = 1 um, L = 0.5: the power-down switches mxj, mx0, mx10, mx2, mx3, mx6, mx7 (1 each)
     - 7 rows of 1, F/D/B/A/C/E/G
     - 15.18 x 20.40
   * - switches_p
     - pfet, W = 1 um, L = 0.5: mxi, mx1, mx9, mx4, mx5 (1 each)
     - 5 rows of 3, dDd/dBd/dAd/dCd/dEd
     - 16.58 x 16.61

cm_cascode is long rather than square because its 596 fingers fill six rows, the most whose tracks fit over a finger.
The switches and the single devices are no matched groups. Each switch takes a row of its own between dummies, which
wastes area (about 330 um2 a cell) that a one-row cell would save.

Passives
--------

.. list-table::
   :header-rows: 1

   * - Cell
     - Devices
     - Arrangement
     - Size (um)
   * - cc
     - Cc1 and Cc2, cap_mim_m3_1, four units of 19.31 um each
     - two columns of four units, mirrored, top plates (voutp, voutn) facing
     - 43.54 x 83.64
   * - rz
     - Rz1 and Rz2, res_high_po w 2.85 l 1.85
     - two strips side by side in one p+ guard ring
     - 7.84 x 7.67
   * - rs
     - Rs1 and Rs2, res_high_po w 0.69 l 105.08
     - each four segments of l 26.27 in series, interleaved ABAB, a dummy segment at each end tied to vss
     - 12.88 x 32.09
   * - rq
     - Rq, res_high_po w 0.69 l 4.2
     - one strip in a p+ guard ring
     - 2.35 x 10.02
   * - cq, ccm
     - Cq and Ccm, cap_mim_m3_1 5 x 5 um
     - one unit each
     - 6.86 x 5.40

The kit's generator draws a MIM square of at most 30 um a side, so the engine writes each Cc as an array of equal
units (finding L1), and the layout draws the same array. LVS merges the series segments of a resistor back into the
schematic's one device, so the engine rounds Rs up to a length that splits into four segments on the 0.01 um grid.

Top cell
--------

layout/adc_driver.tcl (make layout, build/gds/adc_driver.gds) reads the group cells' GDS and their landing spots and
places them in five rows, from the top down. In each row the cell named first below sits on the vertical axis and the
others pack outwards from it, 4 um apart; output_2 is drawn flipped, so that output_1, Cc and output_2 are mirrored
about the axis.

.. list-table::
   :header-rows: 1

   * - Row
     - On the axis
     - Left of it, outwards
     - Right of it, outwards
   * - 1
     - cm_cascode
     - cm_cascode_bias, cm_cascode_diode
     - cmfb
   * - 2
     - mirror
     - switches_p, bias_p, bias_n, cascode_bias (the bias at the left end)
     - cascodes, ccm
   * - 3
     - cc
     - output_1
     - output_2, rs
   * - 4
     - input_pair
     - iq_mirror, switches_n
     - rz, fold
   * - 5
     - sinks
     - cq, rq, iq_ref
     -

The floorplan keeps the input pair and the sinks on the axis, Cc between the two output cells, the CMFB above and the
quiescent-current loop (iq_mirror, iq_ref, Rq, Cq) beside the input pair and the sinks, and the bias at the left end.
The rows are as tall as their tallest cell, and Cc (83.6 um) makes row 3 much taller than its other cells, which
leaves about a third of the block empty. The quiescent-current loop's cells first sat at the two ends of rows 2 and 3,
with 354, 282 and 223 um of top-level wiring on sink_gate, iq_ctrl and iq_sense; beside the sinks they take 139, 64
and 189 um, and the loop's margin on the extracted netlist at tt, -40 C, 3.6 V rose from 49.7 to 52.1 deg (loop
bench on signoff extract's netlist, 24 December 2026).

Routing. Each port of a cell leaves on a vertical metal3 spine to the channel above or below its row (towards most of
the net's other cells), each net runs on one horizontal metal4 lane of each channel it reaches, and a net on more than
one channel joins its lanes by a metal3 trunk across the rows between. A spine lands on the net's metal2 track nearest
the channel by a via2, or on a ring's or a resistor's metal1 by a via1 and a via2, or leaves a capacitor's plate on
metal4 and steps down to metal3 2.5 um above the cell. Spines and trunks take columns on a 0.45 um grid that no other
vertical metal3 uses over the same height (0.45 um apart, and 1.34 um and more from a MIM plate, rule capm.11). Where
both halves of a pair of nets (vinp and vinn, voutp and voutn, first_p and first_n, czp and czn, cascode_p and
cascode_n, mirror_p and mirror_n) leave a cell and its mirror image, they take mirror columns. The top-level wiring of
each net is written beside the GDS (adc_driver.wiring, with the spines and trunks in adc_driver.routes); on 24
December 2026 it was 245.4 and 305.1 um for first_p and first_n, 223.8 and 187.4 um for voutp and voutn, and 291.2
and 272.8 um for cascode_p and cascode_n: the cells off the axis (rs, rz, fold, switches_n, switches_p) are not
mirrored, so their spines and lanes are not either.

Supplies. A supply that devices draw current from lands by straps: a 1.2 um metal3 strap every 12 um of the cell's
tracks, from the track farthest from the channel, with a via2 on every track of the supply it crosses. Each supply
has a 4 um metal4 lane in each channel and three 3 um metal3 trunks, at a fifth, a half and four fifths of the
block's width. The rule: the kit's technology LEF gives 6.8 mA/um for metal3 and metal4, 2.8 mA/um for metal1 and
metal2, and 0.48 mA for a via2 or via3 cut, at 90 C; at 125 C the design takes a quarter of each. vss carries the
whole supply current, at most 1.48 mA (fs_cold, 125 C, 3.6 V, whole run of 24 December 2026), so a lane carries at
most 22 % of its 6.8 mA at 125 C and a trunk 29 % of its 5.1 mA; a strap of 1.2 um (2.0 mA) with three via2 cuts
(0.36 mA a track) takes its share of the 0.4 mA of an output cell over two straps or more. The metal2 tracks inside
the cells (0.32 um, 0.22 mA at 125 C) were not checked one by one.

The first routing landed each supply once, on the cell's ring or one track: on the extracted netlist at tt, 27 C,
3.6 V the output stage's sources sat 26.4 mV above vss and the output common mode 45 mV below vocm. With the straps
the sources sit at most 4.2 mV above vss and vddo's devices 2.4 mV below it, and the output common mode is 2.3 mV off
(an operating point of signoff extract's netlist, 24 December 2026).

The top cell is 300.30 x 348.32 um (adc_driver.area_um2 104695, with 8095 fF of wiring, adc_driver.wiring_fF). It
is clean in the kit's full DRC (KLayout and Magic) and in LVS against the schematic with pins and sizes, in the whole
run of 25 December 2026. Every port of the symbol is labelled on its metal4 lane,
and so are cm_sense and sink_gate. vss is the only net that taps the substrate.

Extracted netlist
-----------------

The whole run holds every row on the top cell's extracted netlist, which make pex writes in two steps. signoff
extract writes Magic's R and C extraction of the top cell (build/extracted/adc_driver.spice), in which each finger
and each dummy is a kit device of its own: 1531 devices, about 44,000 resistors and 919 capacitors of 8.1 pF in all
(make pex, 25 December 2026).
layout/pex_reduce.py then writes build/pex/adc_driver.spice, which the configuration names as the cell's extracted
netlist (the variable own_extraction):

- Fingers of the same model, W and L on the same four nets become one device with m and mult equal to their count,
  and with the mean of their ad, as, pd and ps. Drain and source are exchanged where Magic wrote them the other way.
- The terminals of such a device that share a role (drain, gate, source or bulk) become one node. Each net's
  wiring is reduced to these nodes, the pieces that carry its capacitors and the piece that bears the net's name, by
  eliminating every other node of the net's conductance matrix, which is exact at DC for the nodes kept.
- Each capacitor keeps its value, on the nodes that hold its two pieces, and a capacitor between two pieces of one
  node is left out (0.5 fF in all).
- The merged devices come in the order of the schematic's devices where one matches (model, L, W and nets), then
  the rest (dummies, resistor segments) in sorted order. Each kit device draws its mismatch when ngspice expands it,
  so the order fixes what each sample draws. In Magic's order, which changes from run to run, two whole runs that
  differed only in Rz, which carries no DC current, gave 6.5 and 4.3 mV for the output common-mode error sigma of
  the 30 samples (whole runs of 25 December 2026).

The result holds 70 devices, about 3,700 resistors and the same 8.1 pF (make pex, 25 December 2026). signoff checks in every run that it matches
the schematic and holds at least half of the capacitance that Magic finds.

The reduction leaves out the wiring between the fingers of one device, not the wiring between two devices or between
two terminals of one device. A first version that joined a diode's drain and gate in one node moved the output
common mode by 6.6 mV at tt, 27 C, 3.3 V, because Md's current flows in the wire between its drains and the point
where its gates are tapped and the common-mode loop's gain is only about 7 (ngspice operating points of the settle
bench's circuit, 24 December 2026). With the terminals apart, the reduced
netlist's operating point in the settle bench at tt, 27 C, 3.3 V is within 1.1 mV of Magic's at each of 27 named
nodes (0.12 mV at cm_sense), and the loop bench at tt gave at worst 68.6, 63.5 and 52.2 deg for the main, CM and IQ
loops, against 68.6, 63.6 and 52.1 deg on Magic's netlist (signoff sim, 24 December 2026). Test pex-3.1 holds the two
netlists together in the ac bench at tt, 27 C, 3.3 V in every CI run: supply current within 0.2 %, the outputs and
cm_sense within 0.5 mV, first_p and first_n within 1 mV, and the open-loop gain at 1, 10 and 100 MHz within 0.05,
0.05 and 0.1 dB and 0.5, 0.5 and 1 deg. Its other tests hold the merging and the elimination against values worked
by hand (10 ohm pieces in parallel, a star of 10, 20 and 30 ohm) and fail on a garbled or missing netlist.

Every row at every point of sign-off, worst value and its point, on the schematic (signoff sim with -D top_layout=,
each bench at every corner) and on the extracted netlist (the whole run), both of 25 December 2026 with the sizes of
this release:

.. list-table::
   :header-rows: 1

   * - Row
     - Schematic
     - Extracted
   * - DC gain
     - 80.39 dB, fs_cold 125 C 3.0 V
     - 80.39 dB, fs_cold 125 C 3.0 V
   * - Unity-gain frequency
     - 46.43 MHz, fs_cold 125 C 3.0 V
     - 46.38 MHz, fs_cold 125 C 3.0 V
   * - Main-loop phase margin
     - 71.11 deg, ss_cold 125 C 3.6 V
     - 64.90 deg, ss_cold 125 C 3.6 V
   * - CM loop phase margin
     - 72.93 deg, sf_hot -40 C 3.6 V
     - 62.96 deg, sf_hot -40 C 3.6 V
   * - IQ loop phase margin
     - 65.67 deg, sf_hot 125 C 3.6 V
     - 54.78 deg, sf_hot 125 C 3.6 V
   * - Supply current
     - 1.484 mA, fs_cold 125 C 3.6 V
     - 1.479 mA, fs_cold 125 C 3.6 V
   * - SFDR
     - 92.20 dB, ss_hot
     - 90.39 dB, ss_hot
   * - Settling
     - 89.13 ns, ff_hot
     - 115.88 ns, sf_hot
   * - Offset sigma, 30 samples
     - 0.919 mV, tt
     - 0.916 mV, tt
   * - Output common-mode error
     - 12.16 mV, fs_cold 125 C 3.6 V
     - 11.76 mV, fs_cold 125 C 3.6 V
   * - Power-down current
     - 0.0168 uA, sf_hot 125 C 3.6 V
     - 0.0168 uA, sf_hot 125 C 3.6 V
   * - Quiescent-current error
     - 6.32 %, sf_hot -40 C 3.0 V
     - 6.87 %, sf_hot -40 C 3.0 V

Every row is met after extraction. Two changes of the engine recovered the rows that the first extraction missed.
With Rz from (1 + C2 / Cc) / Gm2 the steps settled in 125.8 ns at ff_hot; the settle bench there gave 102 ns with the
capacitors of first_p and first_n removed and 121 ns with those of tail and bias_p removed, while those of voutp and
voutn, czp and czn, mirror_p and mirror_n or the cascode nets moved it by at most 1.6 ns (ngspice on the ff_hot deck of
the whole run of 25 December 2026 with Rz of 1.85 um). The engine now takes Rz from the second pole with C1 in it, C1 holding its wiring estimate, which
lengthens Rz from 1.85 to 2.95 um (doc: Sizing engine, step 4). The quiescent-current loop kept 46.9 deg at sf_hot,
-40 C, 3.6 V with Rq of 5 kohm, 9 of the 42 combinations under the limit, because the wiring adds about 144, 74 and
109 fF at sink_gate, iq_ctrl and iq_sense, mostly inside the cells (whole run of 25 December 2026); Rq is now 2.5 kohm.

The engine's wiring estimate of first_p and first_n is 244 fF (153 fingers at 1.4 fF and 250 um at 0.12 fF/um)
against the 392 and 390 fF that the extraction finds on them (make pex, 25 December 2026). The estimate counts the fingers' own columns and the
route, and leaves out that each net's metal2 track runs the length of every row that holds one of its fingers, so
that a net with few fingers in a wide cell carries more than its fingers (rimfire:engine_wiring).

The offset sigma is 0.916 mV on the extracted netlist against 0.919 mV on the schematic, with the same 30 seeds and
the merged devices in the schematic's order (whole run and signoff sim of 25 December 2026); in Magic's order an
earlier whole run of the same day gave 1.35 mV, because each sample drew other numbers.

The loops lose their margin to the extracted capacitance, not to the resistance: on the loop bench at tt, -40 C, 3.6
V, Magic's netlist of the first floorplan (the quiescent-current loop's cells at the row ends) gave 76.7, 61.9
and 49.7 deg for the main, CM and IQ loops; with every extracted capacitor removed 85.6, 72.7 and 61.5 deg, and with
every wire resistance divided by 1000 73.7, 61.1 and 50.2 deg. Removed from a few nets at a time, the capacitance of
first_p and first_n (387 fF each) holds the main loop's loss (82.2 deg without it), that of sink_gate, iq_ctrl and
iq_sense most of the IQ loop's (58.2 deg) and part of the CM loop's (66.1 deg), and that of the CM cascode's nets
none, although they carry the most (cm_tail 1052 fF, cm_mid 1076 fF, bias_cmc 860 fF, on the 596 fingers' tracks 200
um long). Most of it lies inside the cells: sink_gate, for one, keeps 144 of its 174 fF when its top-level wiring
shrinks from 354 to 139 um.

The settling time moves for the same reason. On the settle bench at tt (27 C, 3.3 V) on Magic's netlist, it
settles in 101.5 ns against the schematic's 72.1 ns; with every extracted capacitor removed in 72.1 ns, with only
the capacitance of first_p and first_n removed in 95.4 ns, with only that of the IQ loop's nets removed in 101.9 ns
and with only that of the CM loop's nets removed in 102.1 ns.

The loop bench was also run with its break source's magnitude changed by alter @src[acmag] in place of alterparam and
reset between the loops: the figures were the same and the run took 198 s against 161 s, so the bench keeps
alterparam.

Run time. On Magic's netlist a run costs far more than the plan's CPU time: op about 15 s, ac 32 s, loop 137 s, fft
600 s and settle 1000 s at tt (signoff sim, 24 December 2026) against 8, 8, 8, 60 and 30 s, and ngspice spends about
11 s of each run reading the 44,000 resistors. On the reduced netlist, with KLU (options = "klu" in the
configuration's [spice] table: Sparse 1.3 took 103 s on the whole run's loop deck at sf_hot, -40 C, 3.0 V that KLU
did in 15 s, to the same figures, 25 December 2026), the
settle bench's time step at most 0.5 ns, and the ac bench's inputs no longer held at vocm while ngspice seeks the
operating point (held there, Newton failed at 21 of the 42 combinations and ngspice fell back to a transient, whole
run of 24 December 2026), the runs of the whole run of 25 December 2026 took, eight at once:

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - Mean
     - Longest
     - Plan
   * - op
     - 42
     - 0.8 s
     - 1.4 s
     - 8 s
   * - ac
     - 42
     - 1.8 s
     - 3.5 s
     - 8 s
   * - loop
     - 42
     - 9.9 s
     - 42.0 s
     - 8 s
   * - fft
     - 7
     - 27.5 s
     - 28.5 s
     - 60 s
   * - settle
     - 7
     - 19.4 s
     - 21.7 s
     - 30 s
   * - offset
     - 30
     - 1.1 s
     - 1.8 s
     - 6 s

These are wall times of each ngspice run from its deck to its log, with eight runs at once on this 8-core machine,
so they include the share of the machine that the other runs take. Fourteen of the 42 loop runs reach their operating
points only by ngspice's transient fallback, after gmin and source stepping fail in unity-gain feedback, and take
longest, so the loop runs take 9.9 s on average against the plan's 8 s (rimfire:loop_bench_time). The count moves
between extractions of the same layout: an earlier whole run of the same day, before the devices took the schematic's
order, had six such runs and a mean of 7.6 s. The whole run of the amplifier took 17 min 35 s on this
machine and 58 CPU minutes (drc 78 s, lvs 14 s, pex 13 s, spec 138 s and faults 914 s of wall time, whole run of 25
December 2026, with make cace running beside it), against about 66 CPU minutes that the plan's table gives the
amplifier's lines.

Checks
------

make check-layout runs checks/layout_rules.py on every matched group whose two devices it can name (guard ring, a
dummy at each row end, the centroids of the two within 10 nm), by their gates where they differ (input_pair, mirror,
cmfb) and by their drains where they share a gate (sinks, output_1, output_2, fold, cascodes, bias_p, bias_n by mb0 and
mb1, iq_mirror). It then extracts the 1:1 groups (signoff extract) and runs checks/symmetry.tcl on each.

.. list-table::
   :header-rows: 1

   * - Group
     - Gate to opposite drain (fF)
     - Drain to the rest (fF)
     - Verdict
   * - input_pair (vinp, vinn; first_p, first_n)
     - 5.582, 5.582
     - 149.836, 149.836
     - pass
   * - sinks (first_p, first_n)
     - shared gate
     - 51.955, 52.298 (ratio 1.007)
     - pass
   * - mirror, Mp (mirror_p, mirror_n; voutp, voutn)
     - 14.652, 14.610 (ratio 1.003)
     - 100.438, 100.435
     - pass
   * - mirror, Md (mirror_p, mirror_n)
     - diodes
     - 139.518, 139.143 (ratio 1.003)
     - pass
   * - fold (cascode_p, cascode_n)
     - shared gate
     - 46.741, 49.606 (ratio 1.061)
     - pass
   * - cascodes (mirror_p, mirror_n)
     - shared gate
     - 42.181, 42.203 (ratio 1.001)
     - pass

The figures are from make check-layout in the working tree of this release (signoff extract, capacitance only).
