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
     - every device (W, L, fingers of 5 um), the passives, the currents and ratios, and the input_pair entry that the
       pair's layout script reads
   * - build/design/adc_driver.predicted.tcl
     - the points (corner, temperature and supply of each label), the figures at every point, the worst point of
       each, and the design targets
   * - build/design/adc_driver.table.txt
     - the printed table
   * - build/design/adc_driver.spice
     - the amplifier as a subcircuit of kit devices, each with mult beside an equal m
   * - build/xschem/adc_driver.sch, adc_driver.sym, op.sch, ac.sch
     - the schematic, symbol and benches, netlisted by xschem into build/netlist/
   * - build/netlist/input_pair.spice
     - the matched pair as drawn by layout/input_pair.tcl, for LVS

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
     - mirror_n/first_p, mirror_p/first_n
   * - md1, md2, mp1, mp2
     - mirror diodes on vdd, output PMOS on vddo at M times Md
     - mirror_p, mirror_n; voutp/mirror_p, voutn/mirror_n
   * - mq1, mq2, mqd, mqm, mqx
     - quiescent-current loop: replica sense devices, PMOS mirror, NMOS diode at iq_ctrl
     - iq_sense/first_p, iq_sense/first_n, iq_sense, iq_ctrl/iq_sense, iq_ctrl
   * - mct, mcw, mcn, mf0, mf1, mf2
     - common-mode loop: tail, wide device (N times) on cm_sense, narrow device on vocm, fold mirror into the Md nodes
     - cm_tail, cm_fold/cm_sense, vss/vocm, cm_fold, mirror_p/cm_fold, mirror_n/cm_fold
   * - cc1, cc2, rz1, rz2
     - Miller capacitors (cap_mim_m3_1) and nulling resistors (res_high_po), output to Mn gate
     - voutp-czp-first_p, voutn-czn-first_n
   * - rq, cq
     - quiescent-current loop filter and break point
     - iq_ctrl to sink_gate, sink_gate to vss
   * - rs1, rs2, ccm
     - common-mode sensing and the capacitor C of the CMFB pair
     - voutp and voutn to cm_sense, cm_tail to vdd
   * - mx0 to mx7, mxi, mxj
     - power-down switches and the pd inverter (W = 1 um, L = 0.5 um)
     - pd pulls ibias, first_p, first_n, cm_fold and sink_gate low, pdb pulls bias_p, mirror_p and mirror_n high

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

1. The unity-gain frequency target is the settling time of the specification at a feedback factor of 1/3 less a
   slewing share of 15 %, times a margin of 1.4 (45.3 MHz), and the slew target is half the differential step over
   the slewing share.
2. Cc starts at 1 pF and is raised to four times the first-stage node capacitance. gm1 = 2 pi UGF Cc at every corner
   and temperature with the corner's cap state, the pair current is gm1 over a gm/ID of 14 (at least the slew
   current), and the pair width is the larger of the one that reaches gm1 at each point and the one whose area holds
   0.75 of the offset target.
3. The output NMOS takes the gm that puts the second pole at 2.5 times each point's unity-gain frequency, at a
   gm/ID of 10 at its worst point, which sets Iq. Ms is Mn over ks = 4, and Md is the largest of the gm/ID choices
   (from 8 down) whose mirror pole clears 3 times the fastest unity-gain frequency. Mp is M = 2 times Md.
4. Rz = (1 + C2 / Cc) / Gm2 at tt places the Miller zero on the second pole.
5. The sinks, the quiescent-current loop and the fold mirror are sized for their currents. The common-mode tail is
   (N + 1) / N times the fold current in whole bias units of 2.5 uA. The capacitor C and the loop filter capacitor are
   each the smallest square of the choices that gives its loop a margin of 60 deg at every point.
6. The headroom check runs every device at every table corner (tt, ss, ff, sf and fs at -40, 27 and 125 C), at 3.0
   and 3.6 V, with the output at 0.4 and 1.4 V. A device whose vds is less than its vdsat plus 50 mV stops the engine
   with its name and the corner. The passives do not enter the operating point, so the table corners cover the
   sign-off corners.
7. The corner reduction (engine/reduce.tcl) gives each device the largest width that any point needs and reports each
   figure at its worst point, held against its limit.
8. The predictions are made at all 43 points, each with its own res and cap states. Until finding E4 the engine paired
   the passives with temperature instead (high above 27 C, low below), so it never evaluated ss with low res and cap at
   125 C, where the loop bench finds the least main-loop margin.

Widths come from the tables of W = 10 um fingers, and the kit bins its models by width, so the 5 um fingers of the
design carry a few percent more or less current than the tables give.

Predictions
-----------

The operating point of every device is found from the tables by following the bias chain and both loops. The DC gain,
the unity-gain frequency and the three phase margins come from a small-signal nodal analysis (engine/mna.tcl) of the
whole circuit built from the table values at that point: the open-loop differential gain with 2 pF and the pair's gate
load on each output, and a Tian probe at cm_sense and at the sink_gate end of Rq. Every unity crossing from 1 kHz to
1 GHz is found and the smallest margin is reported. The settling time is slewing into Cc followed by linear settling
at the closed-loop bandwidth. The SFDR is the third harmonic that the output stage needs at the gates of Mn to hold a
2 Vppd sine, solved with both loops holding their sums, divided by the loop gain at three times 200 kHz. The offset
sigma adds the pair and the sinks referred to the input. The common-mode error is the cm_sense voltage at which the
CMFB pair carries the fold current that balances the mirror.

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
     - 84.2
     - 85.2
     - 79.2 (fs_cold, 125 C, 3.0 V)
     - 66 or more
   * - unity-gain frequency (MHz)
     - 60.5
     - 64.3
     - 44.4 (ss_hot, 125 C, 3.0 V)
     - 30 or more
   * - phase margin (deg)
     - 80.6
     - 80.6
     - 70.2 (ss_cold, 125 C, 3.6 V)
     - 50 or more
   * - CM phase margin (deg)
     - 74.0
     - 69.9
     - 63.0 (sf_hot, -40 C, 3.6 V)
     - 50 or more
   * - IQ phase margin (deg)
     - 72.0
     - 67.9
     - 62.2 (sf_hot, -40 C, 3.6 V)
     - 50 or more
   * - supply current of vdd and vddo (mA)
     - 1.256
     - 1.269
     - 1.289 (fs_cold, 125 C, 3.6 V)
     - 2 or less
   * - settling (ns)
     - 55.0
     - 51.8
     - 74.3 (ss_hot, 125 C, 3.0 V)
     - 120 or less
   * - SFDR (dB)
     - 100.1
     - 100.7
     - 93.8 (fs_cold, 125 C, 3.0 V)
     - 66 or more
   * - offset sigma (mV)
     - 1.17
     - 1.16
     - 1.19 (sf_hot, -40 C, 3.0 V)
     - 2 or less (stretch)
   * - output common-mode error (mV)
     - 11.6
     - 51.5
     - 84.8 (fs_cold, 125 C, 3.6 V)
     - 20 or less (stretch), missed
   * - quiescent current (uA)
     - 333.3
     - 336.1
     - 323.9 (sf_hot, -40 C, 3.0 V), design value 367.5
     - within 30 % (stretch)

make compare holds these against the simulation at the same points. At the worst points of the three loops, the loop
bench of the same run gives 65.9 deg (main, ss_cold, 125 C, 3.6 V), 63.1 deg (common mode, sf_hot, -40 C, 3.6 V) and
62.1 deg (quiescent current, the same point).

The common-mode error grows with the supply because the output PMOS carries more current at a larger source-drain
voltage, which the fold current must take back through a CMFB pair of low transconductance. It is a stretch row, and
the op bench of the whole sign-off run finds it missed on the schematic too (62.0 mV at worst, ff_hot, 125 C,
3.6 V), so it is on the pending list. The engine leaves out the CMFB tail's channel-length modulation and the drift of
the Mp to Md ratio with their drain voltages (finding C1), so its value at tt and at its worst point disagrees with the
simulation, and both disagreements are listed.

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
       every device and passive at the W, L and fingers of the sizes file, with the input pair entry that the layout
       reads; a drawn device one finger short and a pair entry of other fingers are both found
   * - operating point
     - ngspice on the op bench's netlist at tt, 27 C, 3.0 V finds every device but the power-down switches in
       saturation and a supply current within 30 % of the prediction
   * - headroom in simulation
     - ngspice on the op bench's netlist at every sign-off corner, at -40 and 125 C and 3.0 and 3.6 V, with a DC input
       that drives the outputs to 0.4 and 1.4 V through the gain of 2 (both polarities, 56 operating points), finds
       the differential output within 2 % of 1 V and every device but the power-down switches with vds at least vdsat
       plus 50 mV; the least margin is 187 mV (mn1 and mn2 at 0.4 V, ss_cold, 125 C, 3.0 V). The check holds each
       operating point against its own temperature, supply and input, because an alter that a reset undoes would
       otherwise go unseen
   * - engine headroom
     - a supply of 2.2 V stops the engine's own headroom check with the device and the corner
   * - corner reduction
     - unequal widths and figures in both orders, values just past each limit, a missing corner and a garbled value
   * - bad input
     - a missing key or limit, an unknown corner, a missing table, a target that no size can meet, a corner without
       its process or with res alone, rows held at different combinations and a garbled inline table each stop the
       engine with its own message

The planted fault tests/faults/corner_reduction_swapped.patch exchanges min and max in the corner reduction, and
make test-engine must then print 'corner reduction'.
