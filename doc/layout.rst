Layout
======

The amplifier's layout is built from cells, one for each group of matched devices and each group of passives. Magic
Tcl scripts draw them from the engine's sizes file: layout/matched_group.tcl draws every group of transistors and
layout/passives.tcl every group of passives (make layout, one GDS each in build/gds/). The engine writes the groups
into the sizes file (groups and passive_groups, each with its devices, nets and fingers) and each group's schematic into
build/netlist/groups/, so a cell and its LVS schematic come from the same entry. Every cell is a [[cell]] of
signoff/adc_driver.toml, checked in the kit's full DRC and in LVS with pins and sizes, and its ports are the
amplifier's nets that its devices touch. The top cell that places and routes them is not drawn yet.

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
every row are left out. Sizes are the cells' bounding boxes, from make layout in the working tree of this release.

.. list-table::
   :header-rows: 1

   * - Cell
     - Devices (fingers)
     - Rows
     - Size (um)
   * - input_pair
     - pfet, L = 1: A m1 (76), B m2 (76)
     - 6 rows of 26, ABAB.../ABAB.../dABAB...Bd/dBABA...Ad/BABA.../BABA..., common centroid
     - 63.88 x 46.52
   * - sinks
     - nfet, L = 2: A msk1 (19), B msk2 (19)
     - 5 rows of 9, ABABABABA/dBAABBABd/dABBdABAd/dBABABABd/ABABABABA, common centroid
     - 37.68 x 35.24
   * - output_1, output_2
     - nfet, L = 1: A mn (40), B ms (10), C mq (1), on first_p or first_n
     - 5 rows of 11, AABAAAABAAA/dABAAAABAAA/dABAACAABAd/AAABAAAABAd/AAABAAAABAA, common centroid
     - 31.88 x 35.24
   * - mirror
     - pfet, L = 1: A md1 (19), B md2 (19), C mp1 (38), D mp2 (38)
     - 5 rows of 23, common centroid
     - 57.88 x 39.43
   * - cmfb
     - pfet, L = 1: A mcw (28), B mcn (7)
     - 5 rows of 9, dAABAAAAd/dABAAAAAd/dBAABAABd/dAAAAABAd/dAAAABAAd, common centroid
     - 29.88 x 39.43
   * - fold
     - nfet, L = 2: A mf0 (12), B mf1 (12), C mf2 (12)
     - 6 rows of 8, dABCABCd three times, then dCBACBAd three times, common centroid
     - 34.68 x 41.43
   * - cascodes
     - nfet, L = 1: A mc1 (18), B mc2 (18)
     - 4 rows of 9, ABABABABA/BABABABAB/BABABABAB/ABABABABA, common centroid
     - 29.08 x 28.27
   * - bias_p
     - pfet, L = 1: A mb2 (4), B mt (54), C mb7 (2)
     - 6 rows of 11, common centroid
     - 31.48 x 42.92
   * - cm_tail
     - pfet, L = 4: A mb4 (4), B mct (119)
     - 5 rows of 25, mb4's fingers spread among mct's, common centroid
     - 139.28 x 36.61
   * - bias_n
     - nfet, L = 2: A mb0 (3), B mb1 (3), C mb3 (1), D mb5 (3)
     - 3 rows of 5, dABDD/dBCAd/DdABd, interdigitated, mb5 not centred
     - 26.88 x 22.08
   * - iq_mirror
     - pfet, L = 4: A mqd (1), B mqm (1)
     - 1 row of 3, BAd, mqm not centred
     - 29.28 x 8.61
   * - iq_ref
     - nfet, L = 2: mqx (5)
     - 3 rows of 3, dAA/dAd/AAd
     - 17.28 x 22.08
   * - cm_cascode
     - pfet, L = 1: mcc (40)
     - 4 rows of 10
     - 29.48 x 29.52
   * - cm_cascode_diode
     - pfet, L = 4: mb6 (1)
     - 1 row of 1
     - 18.08 x 8.61
   * - cascode_bias
     - nfet, L = 1: A mb8 (1), B mb9 (1)
     - 1 row of 3, BAd
     - 13.48 x 8.30
   * - switches_n
     - nfet, W = 1 um, L = 0.5: the power-down switches mxj, mx0, mx10, mx2, mx3, mx6, mx7 (1 each)
     - 7 rows of 1, F/D/B/A/C/E/G
     - 15.18 x 20.40
   * - switches_p
     - pfet, W = 1 um, L = 0.5: mxi, mx1, mx8, mx9, mx4, mx5 (1 each)
     - 6 rows of 3, dEd/dCd/dAd/dBd/dDd/dFd
     - 17.78 x 18.92

cm_tail is long rather than square because every finger of L = 4 um must stay within about 14 um of a tap. bias_n and
iq_mirror hold odd counts of whole fingers that no common centroid can centre (rimfire:layout_centroid_bias_n_iq).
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
     - Cc1 and Cc2, cap_mim_m3_1, four units of 18.94 um each
     - two columns of four units, mirrored, top plates (voutp, voutn) facing
     - 42.80 x 82.16
   * - rz
     - Rz1 and Rz2, res_high_po w 2.85 l 1.92
     - two strips side by side in one p+ guard ring
     - 7.84 x 7.74
   * - rs
     - Rs1 and Rs2, res_high_po w 0.69 l 211.24
     - each four segments of l 52.81 in series, interleaved ABAB, a dummy segment at each end tied to vss
     - 12.88 x 58.63
   * - rq
     - Rq, res_high_po w 0.69 l 9.51
     - one strip in a p+ guard ring
     - 2.35 x 15.33
   * - cq, ccm
     - Cq and Ccm, cap_mim_m3_1 5 x 5 um
     - one unit each
     - 6.86 x 5.40

The kit's generator draws a MIM square of at most 30 um a side, so the engine writes each Cc as an array of equal
units (finding L1), and the layout draws the same array. LVS merges the series segments of a resistor back into the
schematic's one device, so the engine rounds Rs up to a length that splits into four segments on the 0.01 um grid.

Checks
------

make check-layout runs checks/layout_rules.py on every matched group whose two devices it can name (guard ring, a
dummy at each row end, the centroids of the two within 10 nm), by their gates where they differ (input_pair, mirror,
cmfb) and by their drains where they share a gate (sinks, output_1, output_2, fold, cascodes, bias_p, cm_tail, bias_n by
mb0 and mb1). It then extracts the 1:1 groups (signoff extract) and runs checks/symmetry.tcl on each.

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
