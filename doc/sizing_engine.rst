Sizing engine
=============

The sizing engine sizes the ADC driver amplifier from the project's gm/ID tables and writes its sizes, its predicted
figures and its transistor-level netlist. It runs under tclsh:

    tclsh engine/rimfire.tcl size adc_driver

make size runs it on spec/adc_driver.tcl and prints the table of predicted figures. It writes:

.. list-table::
   :header-rows: 1

   * - File
     - Contents
   * - build/design/adc_driver.sizes.tcl
     - every device (W, L, fingers of 5 um), the passives, the currents and ratios, and the groups of devices and of
       passives that the layout scripts draw, each with its devices, nets and fingers
   * - build/design/adc_driver.predicted.tcl
     - the points (corner, temperature and supply of each label), the figures at every point, the worst point of
       each, and the design targets
   * - build/design/adc_driver.table.txt
     - the printed table
   * - build/design/adc_driver.spice
     - the amplifier as a subcircuit of kit devices, each with mult beside an equal m
   * - build/xschem/adc_driver.sch, adc_driver.sym, op.sch, ac.sch, fft.sch, settle.sch, offset.sch
     - the schematic, symbol and benches, netlisted by xschem into build/netlist/
   * - build/netlist/groups/
     - each layout group as a subcircuit of its devices on the amplifier's nets, for its LVS

The specification dict holds the load, the closed-loop gain, the input resistor of the gain-of-2 circuit, vocm, the
source common mode, ibias, the supply and temperature ranges, the output swing and every row of the locked limits
file. tests/engine.test reads the locked file and fails where a limit, a temperature or a supply end differs. The
corners (process with its res and cap states) and the combinations of temperature and supply are read from the locked
file itself. The benches take their load, vocm, source common mode, ibias and feedback resistors from the same dict.

The engine's code is split by job, in the order of the steps below: engine/amplifier.tcl (design choices, points and
device helpers), engine/operate.tcl (operating point and headroom), engine/loops.tcl (small-signal circuit and loops),
engine/distortion.tcl, engine/predict.tcl and engine/sizing.tcl (the sizing steps).

Circuit
-------

The amplifier is the two-stage Miller amplifier of the architecture, with a PMOS input pair, NMOS first-stage sinks, a
class-AB output stage whose PMOS side is driven through a sense device and a PMOS mirror from the opposite side, a
quiescent-current loop and a folded reduced-current common-mode loop. Names are those of the netlist, side 1 on voutp.

.. list-table::
   :header-rows: 1

   * - Devices
     - Role
     - Terminals (drain, gate, source)
   * - mb0, mb1, mb2
     - bias: NMOS diode on ibias, its mirror, the PMOS diode bias_p
     - ibias/ibias, bias_p/ibias, bias_p/bias_p
   * - mb5, mb6
     - the common-mode tail's cascode bias: an NMOS copy of ibias (one finger of mb0's four) into a PMOS diode of one
       finger, L = 4 um
     - bias_cmc/ibias, bias_cmc/bias_cmc
   * - mb7, mb8, mb9
     - the mirror cascodes' bias: a PMOS copy of bias_p into an NMOS diode stacked on an NMOS diode (the foot)
     - bias_nc/bias_p, bias_nc/bias_nc on cascode_foot, cascode_foot/cascode_foot
   * - mt, m1, m2
     - tail and input pair, wells on vdd
     - tail/bias_p, first_p/vinp, first_n/vinn
   * - msk1, msk2
     - first-stage sinks
     - first_p and first_n, gate sink_gate
   * - mn1, mn2
     - output NMOS
     - voutp/first_p, voutn/first_n
   * - ms1, ms2
     - sense devices at 1:ks of Mn
     - cascode_n/first_p, cascode_p/first_n
   * - mc1, mc2
     - NMOS cascodes between the mirror nodes and the drains of Ms and Mf
     - mirror_n/bias_nc/cascode_n, mirror_p/bias_nc/cascode_p
   * - md1, md2, mp1, mp2
     - mirror diodes with their sources on vdd and their bulk on vddo, output PMOS on vddo at M times Md; the four
       share one n-well on vddo in the layout (vddo and vdd are always at the same voltage, so vddo also biases the
       diodes' well and its current still measures the quiescent current, apart from well leakage)
     - mirror_p, mirror_n; voutp/mirror_p, voutn/mirror_n
   * - mq1, mq2, mqd, mqm, mqx
     - quiescent-current loop: replica sense devices, PMOS mirror, NMOS diode at iq_ctrl
     - iq_sense/first_p, iq_sense/first_n, iq_sense, iq_ctrl/iq_sense, iq_ctrl
   * - mct, mcc, mcw, mcn, mf0, mf1, mf2
     - common-mode loop: tail (a copy of the bias_p diode beside mt, L = 1 um) and its cascode, wide device (N times)
       on cm_sense, narrow device on vocm, fold mirror into the Md nodes through the cascodes
     - cm_mid/bias_p, cm_tail/bias_cmc/cm_mid, cm_fold/cm_sense, vss/vocm, cm_fold, cascode_p/cm_fold,
       cascode_n/cm_fold
   * - cc1, cc2, rz1, rz2
     - Miller capacitors (cap_mim_m3_1) and nulling resistors (res_high_po), output to Mn gate
     - voutp-czp-first_p, voutn-czn-first_n
   * - rq, cq
     - quiescent-current loop filter and break point
     - iq_ctrl to sink_gate, sink_gate to vss
   * - rs1, rs2, ccm
     - common-mode sensing and the capacitor C of the CMFB pair
     - voutp and voutn to cm_sense, cm_tail to vdd
   * - mx0 to mx10, mxi, mxj
     - power-down switches and the pd inverter (W = 1 um, L = 0.5 um)
     - pd pulls ibias, first_p, first_n, cm_fold, sink_gate and bias_nc low, pdb pulls bias_p, bias_cmc,
       mirror_p and mirror_n high

The quiescent-current loop holds the sinks at the pair current. The sinks are mirrored from the NMOS diode mqx, which
carries the current of the two replica devices mq1 and mq2, so the quiescent current of each side is

    Iq = Ipair x (Mn fingers / Mq fingers) x (Mqx fingers / sink fingers) / 2.

The fold current balances each Md diode, Md = Iq / M = Ims + If, where the common-mode pair delivers If with its gates
equal.

Steps
-----

The engine works at the points of sign-off: every corner of the locked limits file (tt, ss_hot, ss_cold, ff_cold,
ff_hot, sf_hot and fs_cold, each a process with its res and cap states) at every combination of -40, 27 and 125 C with
3.0 and 3.6 V, and the tt corner's own point, 27 C and 3.3 V, where the rows without combinations are held. That is 43
points. Steps 2 to 5 take each device at each corner and temperature, because their device points do not depend on the
supply, and the loop capacitors of step 5 are chosen at all 43 points.

The tables are swept on one finger of 5 um, the engine's own finger (finding E5).

1. The unity-gain frequency target is the settling time of the specification at a feedback factor of 1/3 less a
   slewing share of 15 %, times a margin of 1.4 (45.3 MHz). The slew target of each side (17.5 V/us) moves half the
   differential step within the slewing share plus the closed-loop time constant at that frequency, because slewing
   ends where the linear response's own slope falls to the slew rate.
2. Cc starts at 1 pF and is raised to 3.5 times the first-stage node capacitance. The passes take the node capacitance
   at the widths before they are rounded to whole fingers: a wider pair adds drain capacitance to that node, so Cc and
   the pair grow together, and rounded widths can step up a group of fingers at each pass and run away. The step
   shrinks from pass to pass, and a pass limit of 20 reached stops the engine. gm1 = 2 pi UGF Cc at every corner
   and temperature with the corner's cap state, the pair current is gm1 over a gm/ID of 14 (at least the slew
   target times Cc, since a slewing side takes the whole tail current less its own sink), and the pair width is the
   larger of the one that reaches gm1 at each point and the one whose area holds 0.75 of the offset target. The kit's
   generator draws a MIM square of at most 30 um a side, so each Cc is written as an array of equal square units
   (finding L1), n by n units with n the least that keeps a unit within 30 um, each unit the square that holds 1/n^2
   of Cc (four units of 18.94 um today).
3. The output NMOS takes the gm that puts the second pole at 2.5 times each point's unity-gain frequency, at a
   gm/ID of 11 at its worst point, which sets Iq. Ms is Mn over ks = 4, and Md is the largest of the gm/ID choices
   (from 8 down) whose mirror pole clears 3 times the fastest unity-gain frequency. Mp is M = 2 times Md.
4. Rz = (1 + (C1 + C2) / Cc + C1 C2 / Cc^2) / Gm2 at tt places the Miller zero on the second pole, where C1 holds
   the wiring estimate of first_p (below). Rz is a res_high_po of 2.85 um width, since at 1.41 um even the shortest
   resistor of 0.5 um is above the ohms that it takes. The earlier (1 + C2 / Cc) / Gm2 left C1 out, which the layout's
   wiring made matter: on the extracted netlist the steps at ff_hot settled in 125.8 ns, and with this Rz (l 2.95
   against 1.85 um) in 104.4 ns, the worst of the seven corners 115.9 ns at sf_hot (signoff sim, 25 December 2026).

   The wiring estimate of first_p (and first_n) is 1.4 fF for each finger on the net (the drains of the pair and the
   sink, the gates of Mn, Ms and Mq), from the kit's Magic extraction rules for a 5 um contact column in li1 and
   metal1 and its share of a 0.32 um metal2 track, and 0.12 fF/um over 250 um of top-level route: 244 fF for the
   present sizes, against 392 and 390 fF that the extraction finds on first_p and first_n (make pex, 25 December
   2026; doc: Layout, Extracted netlist). The loops of the engine's predictions carry it on both nodes. Cc is still sized from the devices' C1
   alone: with the estimate in C1 there, the engine grew the design to 2.07 mA of supply current, over the 2 mA
   limit (make size, 25 December 2026; rimfire:engine_wiring).
5. The sinks, the quiescent-current loop and the fold mirror are sized for their currents. Of the sink counts from the
   least that the sinks' gm/ID allows to six more, the sink and reference (Mqx) fingers whose ratio puts the quiescent
   current nearest its target are taken. The PMOS mirror of the quiescent-current loop (Mqd, Mqm) has L = 4 um. The
   mirror cascodes carry the Md current at a gm/ID of 10, and their bias stacks an NMOS diode on a foot of one finger
   each at 2.5 uA. The common-mode tail is a copy of the bias_p diode (L = 1 um) whose whole finger count centres
   the output common-mode error over the 43 points, and its cascode (L = 1 um) carries it at a gm/ID of 20 (see "The
   output common mode" below). Rq is 2.5 kohm. At 5 kohm the quiescent-current loop kept 46.9 deg at sf_hot, -40
   C, 3.6 V on the extracted netlist, whose wiring adds about 144 fF at sink_gate, 74 fF at iq_ctrl and 109 fF at
   iq_sense, and at 2.5 kohm it keeps 53.8 deg at worst over the 42 combinations (signoff sim, 25 December 2026).
   The capacitor C and the loop filter capacitor are each the smallest square of the choices that gives its loop a
   margin of 60 deg at every point.
6. The headroom check runs every device at every table corner (tt, ss, ff, sf and fs at -40, 27 and 125 C), at 3.0
   and 3.6 V, with the output at 0.4 and 1.4 V. A device whose vds is less than its vdsat plus 50 mV stops the engine
   with its name and the corner. The passives do not enter the operating point, so the table corners cover the
   sign-off corners.
7. The corner reduction (engine/reduce.tcl) gives each device the largest width that any point needs and reports each
   figure at its worst point, held against its limit.
8. The predictions are made at all 43 points, each with its own res and cap states. Until finding E4 the engine paired
   the passives with temperature instead (high above 27 C, low below), so it never evaluated ss with low res and cap at
   125 C, where the loop bench finds the least main-loop margin.

The output common-mode error under mismatch
-------------------------------------------

engine/mismatch.tcl predicts the sigma of the output common-mode error at every point. A threshold error of one
device is a voltage in series with its gate, so it drives gm times that voltage from its drain to its source. The
small-signal circuit of the offset bench (the gain-of-2 circuit, the bias chain free, every loop closed, at DC)
turns each such current into an output common-mode error; the devices are independent, so their variances add. Each
device's threshold sigma is the Pelgrom fit of its kind (a pair's coefficient over the square root of two) over the
square root of its area. Every device of the netlist that carries current is in one group of the breakdown (bias,
quiescent-current loop, mirror, output, fold, CMFB pair, sinks, input pair, cascodes). This is the balance that the
CMFB pair holds: each imbalance of a current it must absorb, over the pair's gm, times T / (1 + T) of the
common-mode loop gain T of the gain-of-2 circuit (about 11 at tt). tests/engine.test holds the pair's own device and
the fold diode against those hand values within 5 %.

On the sizes before the repair the engine gave 23.1 mV at tt, 27 C, 3.3 V, against 25.1 mV over 100 samples and
21.2 mV over seeds 1 to 30 (finding M1), and by group bias 18.3, quiescent-current loop 11.3, mirror 5.9, output 4.7,
fold 2.7, CMFB pair 2.1 and sinks 1.7 mV against the silenced-group simulations of the finding (19.1, 10.6, 7.0, 4.1,
2.6, 2.1 and 1.6 mV).

The engine sizes for the target of the plan (10 mV, 8 mV aimed). Three ways were tried on its prediction, in runs
of the engine with those choices on 24 December 2026:

1. A common-mode tail on the main tail's reference without a cascode, or with one at L = 2 to 3 um for both tails:
   the bias group falls to 1.4 to 4 mV, but the settled error over the 42 combinations reaches 21 to 29 mV, since the
   fold current that the pair must supply stays within 76 to 79 uA over the corners while a tail tied to the main
   tail's line follows it by 6 to 13 %.
2. The tail's own reference with more area (bias_n at L = 4 um, four to sixteen bias_p fingers, three times the
   reference current, two and four replica fingers): 12.9 to 18.1 mV for 0.02 to 0.2 mA more.
3. More gm in the CMFB pair (N = 1 to 3, gm/ID 13 to 16, Rs of 30 to 50 kohm): the common-mode and
   quiescent-current loops lose their 60 deg in the engine before the sigma reaches 10 mV.

The design takes the shared reference with the cascode at L = 1 um (the tail held near 0.45 to 0.6 V, so that mt's
drift with the supply offsets Mp's, as it did before), Rs of 50 kohm each (the sense pole twice as far out, which
gives the common-mode loop the margin for more pair gm), one finger for mb5 and for the mirror cascodes' bias, and
then the first of its candidates, in the order of the current each adds, whose sigma at tt is at most 8 mV, else the
least within 10 mV: N = 4, 3 and 2 for the pair, with one or two fingers for each replica mq and for mqd and mqm.
In make size of 24 December 2026 the candidates give 15.5, 12.4, 10.3 and 8.0 mV at 1.317, 1.324, 1.405 and
1.419 mA at tt, so the
engine takes the last, N = 2 with two replica fingers. The prediction at tt is 8.0 mV: bias 3.1, quiescent-current
loop 5.0, mirror 3.7, output 3.0, fold 1.7, CMFB pair 1.7 and sinks 1.1 mV. make compare holds it against the sigma
of the signed cm_err_mv of the offset bench's 30 samples of the whole run, within a ratio of 1.4.

The output common mode
----------------------

The common-mode loop settles where the CMFB pair's wide device carries the fold current that balances each Md diode,
If = Iq / M - Ims. Its error is the difference between the current that the pair delivers with its gates equal and
that fold current, divided by the pair's transconductance: with N = 4 each 1 % of the fold current is about 4 mV.
The fold current is the difference of two currents twice its size, so a drift of the ratios that set it counts twice.
Before this change the error drifted by about 70 mV over the 42 combinations, from four imbalances, each a pair of
devices whose drains sit at different voltages:

- the common-mode tail, at a source-drain voltage of vdd - vocm - Vsg against its diode's Vsg, carried more current
  at 3.6 V and at 125 C (94.7 to 102.9 uA between tt, 27 C, 3.0 V and ff, 125 C, 3.6 V);
- Mp, at vdd - vout, against its diode Md, at Vsg (Mp to Md from 2.10 to 2.19);
- Ms and Mf, with their drains on the mirror node at vdd - Vsg, against Mn and the fold diode at about 0.9 V;
- the PMOS mirror of the quiescent-current loop, Mqm at vdd - 0.95 V against Mqd at Vsg, which moves Iq.

The engine removes three at their source and models the fourth:

- The common-mode tail had a reference of its own until the repair of finding M1, an NMOS copy of ibias into a PMOS
  diode of L = 4 um, so that its current followed neither the supply nor the main tail's bias line. Under mismatch
  that reference and the main tail's mirror did not track (58 % of the variance of the output common mode, see
  "The output common-mode error under mismatch"), so the tail is now a copy of the bias_p diode beside mt, of the same
  length, with a cascode that holds its drain near 0.45 to 0.6 V. The cascode keeps its current off the supply while
  mt follows it, as before; the drift that this leaves is centred like the others.
- Cascodes put the drains of Ms and Mf at the source of an NMOS device whose gate is a diode stacked on a foot, about
  one Vgs above ground, close to Mn's drain at vocm, so Ms to Mn and Mf to its diode no longer follow the supply.
- The quiescent-current loop's PMOS mirror has L = 4 um.
- Mp and Md cannot be put at equal source-drain voltages: Md is a diode at Vsg, while Mp sits at vdd - vout, which is
  more than Vsg at every output and supply. A PMOS cascode in the output path would take the 1.4 V swing at 3.0 V,
  ss, -40 C, and a regulated diode would put a pole at the mirror node below the unity-gain frequency. Longer Mp and
  Md (the 5 V PMOS only halves its output conductance from 1 to 4 um) would lower the mirror pole by more than ten
  times. The drift stays, and the engine takes it from the tables at each device's own drain voltage.

The engine then centres the error: it settles the error at every point (each pass puts the outputs at vocm plus the
previous pass's error, since Mn and Mp see the output voltage), moves the tail's current on a secant through the last
two evaluations until the least worst error is found, and takes the whole finger counts of tail and reference nearest
that ratio. A tail outside 60 % of its first estimate stops the engine. The pair keeps N = 4: a pair of N = 2 divides
the same imbalance by a larger transconductance, and a probe of it lost about 12 deg of common-mode and
quiescent-current margin.

The tables are swept on one finger of 5 um, the design's own finger. A table of 10 um fingers (finding E5) read the
5 um finger's current 4 % high and its channel-length modulation about twice too strong at L = 1 um, which was most of
the engine's disagreement with the simulation of the common-mode error. Along vds the current (or, at a given current,
vgs) between two rows of the table follows a cubic Hermite curve with the rows' own gds as slopes, since a straight
line reads the concave current low.

Predictions
-----------

The operating point of every device is found from the tables by following the bias chain and both loops. The DC gain,
the unity-gain frequency and the three phase margins come from a small-signal nodal analysis (engine/mna.tcl) of the
whole circuit built from the table values at that point: the open-loop differential gain with 2 pF and the pair's gate
load on each output, and a Tian probe at cm_sense and at the sink_gate end of Rq. Every unity crossing from 1 kHz to
1 GHz is searched for (see "Speed" for the one kind that the search misses) and the smallest margin is reported. The
slew rate of each side is half the tail current over Cc, and the settling time is slewing followed by linear settling
at the closed-loop bandwidth. The SFDR starts from the third harmonic that the output stage needs at the gates of Mn,
Ms and Mq to hold a 2 Vppd sine, solved with both loops holding their sums. That harmonic acts as a source in series
with those gates, and the nodal analysis of the closed gain-of-2 circuit (its input and feedback resistors, Cc and the
load) gives the output that 1 V of such a source makes at three times 200 kHz. An earlier form divided the harmonic by
one plus the loop gain alone, which left out the output stage's own gain of about 1.7 at that frequency and read the
SFDR about 6 dB high against the fft bench. The offset
sigma adds the pair and the sinks referred to the input. The common-mode error is the cm_sense voltage at which the
CMFB pair carries the fold current that balances the mirror, settled with the outputs where the loop leaves them.

At tt and 27 C, make size predicts (the supply current counts the vdd and vddo pins, not the bias source; the figures
come from make size in the fresh-clone .ci/run of this release, and the loop bench's from its sign-off run):

.. list-table::
   :header-rows: 1

   * - Figure
     - 3.0 V
     - 3.6 V
     - Worst (point)
     - Limit
   * - DC gain (dB)
     - 86.8
     - 87.9
     - 81.9 (fs_cold, 125 C, 3.0 V)
     - 66 or more
   * - unity-gain frequency (MHz)
     - 61.3
     - 64.9
     - 44.9 (ss_hot, 125 C, 3.0 V)
     - 30 or more
   * - phase margin (deg)
     - 79.1
     - 79.4
     - 69.1 (ss_cold, 125 C, 3.6 V)
     - 50 or more
   * - CM phase margin (deg)
     - 74.1
     - 72.6
     - 66.4 (sf_hot, -40 C, 3.6 V)
     - 50 or more
   * - IQ phase margin (deg)
     - 73.8
     - 72.3
     - 67.3 (sf_hot, -40 C, 3.6 V)
     - 50 or more
   * - supply current of vdd and vddo (mA)
     - 1.313
     - 1.344
     - 1.385 (fs_cold, 125 C, 3.6 V)
     - 2 or less
   * - settling (ns)
     - 60.0
     - 56.7
     - 78.4 (ss_hot, 125 C, 3.0 V)
     - 120 or less
   * - SFDR (dB)
     - 101.1
     - 101.6
     - 94.9 (fs_cold, 125 C, 3.0 V)
     - 66 or more
   * - offset sigma (mV)
     - 1.08
     - 1.07
     - 1.10 (ss_hot, -40 C, 3.0 V)
     - 2 or less (stretch)
   * - output common-mode error (mV)
     - 5.4
     - 5.9
     - 12.1 (sf_hot, 125 C, 3.0 V)
     - 20 or less (stretch)
   * - quiescent current (uA)
     - 345.7
     - 356.1
     - 332.9 (sf_hot, -40 C, 3.0 V), design value 355.3
     - within 30 % (stretch)

make compare holds these against the simulation at the same points. At the worst points of the three loops, the loop
bench of the same run gives 65.7 deg (main, ss_cold, 125 C, 3.6 V), 63.4 deg (common mode, sf_hot, -40 C, 3.6 V) and
64.5 deg (quiescent current, the same point). The op bench gives the output common-mode error at 12.2 mV at worst
(sf_hot, 125 C, 3.0 V), and make compare holds the engine's error against it at every one of the 42 combinations
within 5 mV: the two differ by 1.6 mV at most (sf_hot, -40 C, 3.0 V).

Mismatch is not in these figures. The 30 fixed-seed samples of the offset bench at tt, 27 C, 3.3 V in the whole
sign-off run of 24 December 2026 (the repair of the benches) print the signed error: the output common mode sits
0.33 mV above vocm on average with a sigma of 21.2 mV, so the stretch row holds for the nominal design and not for
every sample.

Speed
-----

The engine sizes and predicts at all 43 points in about 5 s of one core. Most of the time goes to table lookups, the
operating point of the two loops and the crossing search, and each is kept short in the following ways.

- Table lookups. Each table is held in an array indexed by its temperature, length, vds and vsb, so a lookup reads the
  two rows around its vgs (or current) by a bisecting search of one sweep and never scans the table. The rows of a
  sweep are checked (every field a number, vgs rising) when the sweep is first read. Lookups are cached by device,
  point and bias, and the first stage's operating point is cached by the sizes that it depends on, so the passes of
  the common-mode tail, which move only the tail, reuse it.
- Operating point. The diode voltages are found by Newton steps to 1 nV (8 at most) and the quiescent-current loop is
  iterated until the first stage's output moves by less than 10 nV (8 passes at most). Either limit reached stops the
  engine with its message.
- Nodal analysis. The nodes are eliminated in minimum-degree order with the diagonal as pivot unless another row of
  its column is ten times larger. The elimination of each matrix pattern is compiled once into straight-line Tcl and
  run at every frequency, and it is compiled again whenever a pivot falls below a tenth of its column. A solve of the
  whole amplifier takes about 0.35 ms.
- Crossing search. The loop gain is sampled at three points a decade from 1 kHz to 1 GHz. An interval whose phase
  steps by more than 45 deg is halved in log frequency until it does not, so a gain that rises through 1 and falls
  back between two grid points is sampled inside its bump and both crossings are found. An interval that still steps
  after 10 halvings is refused with a message that names it. Each change of side of 1 is refined by regula falsi
  (Illinois) on log magnitude against log frequency to 1e-10. A narrow bump whose phase moves by less than 45 deg
  between two grid points is not halved and its crossings are missed (a bump of Qz 50 and Qp 400, whose phase moves
  by 2 deg there). It is the listed miss rimfire:loop_search_narrow_bump. The loop bench, which does not use this
  search, interpolates the crossings of its own sweep at 40 points a decade.
- Distortion. The output stage's Newton solver reads the four table rows around each device's vds once, starts from
  the previous phase of the sine, keeps its Jacobian (chord steps, 12 at most) and copies the symmetric half of the
  period from the other.

make bench-engine (engine/benchmark.tcl) runs the engine on the amplifier and one loop bench simulation of the
schematic at tt, 27 C, 3.0 V, three times each in turn, and prints the median CPU seconds of each. It is never run in
CI. The changes above did not move any printed figure by more than 1e-4 of itself (the unity-gain frequency moved most,
by 5.4e-5). The fixture of the predictions was renewed later, when the slew rate was halved to the current of one side
and the SFDR took the output stage's own gain (see "Predictions").

.. list-table::
   :header-rows: 1

   * - Run (this machine, one core)
     - Engine, 43 points (s)
     - Engine per point (s)
     - Loop simulation per point (s)
     - Ratio
   * - the engine before these changes (commit cb9cbe7), same benchmark
     - 70.9
     - 1.65
     - 5.17
     - 3.1
   * - this release (make bench-engine, 24 December 2026)
     - 5.26
     - 0.122
     - 4.16
     - 34.0

Checks
------

tests/engine.test holds the engine's own checks:

.. list-table::
   :header-rows: 1

   * - Check
     - Passes when
   * - unity-gain frequency
     - the prediction at tt, 27 C, 3.0 V is within a ratio of 1.25 of gm1 / (2 pi Cc) from the table
   * - DC gain
     - the prediction is within 3 dB of the product of the two stages' gm over their output conductances
   * - points
     - the engine's 43 points are the locked corners at every combination and the tt corner's own point, ss_cold is
       evaluated at 125 C with low res and cap, and the worst of each figure is the least or greatest of all points
   * - schematic
     - xschem's netlist of the generated schematic holds the same devices, nets and parameters as the engine's own, and
       every device and passive at the W, L and fingers of the sizes file, with the groups that the layout reads; a
       drawn device one finger short and a group entry of other fingers are both found, and a group of two lengths
       stops the engine
   * - operating point
     - ngspice on the op bench's netlist at tt, 27 C, 3.0 V finds every device but the power-down switches in
       saturation and a supply current within 30 % of the prediction
   * - headroom in simulation
     - ngspice on the op bench's netlist at every sign-off corner, at -40 and 125 C and 3.0 and 3.6 V, with a DC input
       that drives the outputs to 0.4 and 1.4 V through the gain of 2 (both polarities, 56 operating points), finds
       the differential output within 2 % of 1 V and every device but the power-down switches with vds at least vdsat
       plus 50 mV; the least margin is 87 mV (mcc, the common-mode tail's cascode, sf_hot, 125 C, 3.0 V). The check holds each
       operating point against its own temperature, supply and input, because an alter that a reset undoes would
       otherwise go unseen
   * - engine headroom
     - a supply of 2.6 V stops the engine's own headroom check with the device (a mirror cascode) and the corner
   * - output common mode
     - the tail and reference counts are the fewest reference fingers within 0.3 % of the ratio, with cases just inside
       and just past 0.3 %; the centred design's settled errors over the 43 points are within 1.5 mV of symmetric; a
       third settling pass moves the error by less than 0.1 mV; a tail 10 % too large is centred within a range of
       20 % and stops the engine with its message within 5 %
   * - sizing passes
     - Cc that has not settled in its pass limit stops the engine; a loop capacitor that no choice can give its margin
       names the best margin found; the sink and reference fingers put the quiescent current within 3 % of its target
   * - start in unity-gain feedback
     - from the outputs at vocm a transient settles within 20 mV of vocm; from the outputs at 2.8 V it stays there (the
       outputs above 2.5 V at tt, 27 C, 3.3 V and at ss, 125 C, 3.0 V), which is the listed miss
       rimfire:unity_gain_start
   * - corner reduction
     - unequal widths and figures in both orders, values just past each limit, a missing corner and a garbled value
   * - predictions against the fixture
     - a regression guard: every figure at every point is within 0.1 deg, 0.1 dB or 0.1 % (of the figure) of the
       committed fixture tests/cases/adc_driver.predicted.tcl, written by an earlier build of the engine (make
       update-fixture). It detects a change and says nothing of whether a figure is right, which make compare judges
       against the simulation. The fixture is renewed only in a commit of its own that gives the reason, never in the
       commit that changes the engine. A missing or garbled fixture fails, and tests/compare.test holds cases just
       inside and just past each bound
   * - nodal solver
     - a compiled elimination whose pivot falls below a tenth of its column is compiled again from new pivots, and a
       source's row, whose diagonal is zero, takes another row's pivot, each within 1e-12 of the circuit's closed form
   * - bad input
     - a missing key or limit, an unknown corner, a missing table, a target that no size can meet, a corner without
       its process or with res alone, rows held at different combinations and a garbled inline table each stop the
       engine with its own message

tests/loop.test holds the crossing search against a fine grid of the same loops with three crossings and with two in
both orders, a bump between two grid points (both crossings found), a phase step that no halving resolves (refused)
and the narrow bump of the listed miss. tests/benchmark.test holds the benchmark's arithmetic and its CPU count against
a child's own count in /proc.

The planted fault tests/faults/corner_reduction_swapped.patch exchanges min and max in the corner reduction, and
make test-engine must then print 'corner reduction'.
