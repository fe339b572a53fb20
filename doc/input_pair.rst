Input pair
==========

The input pair is the first stage's PMOS differential pair of the ADC driver amplifier. Its two devices, A and B, are
pfet_g5v0d10v5 with their n-well brought out as a port of its own, so that the amplifier can tie it to vdd. The pair is
drawn in common centroid with dummies and a guard ring because its threshold mismatch sets the amplifier's offset.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Function
   * - drain_a, drain_b
     - drains of A and B, the first-stage outputs
   * - gate_a, gate_b
     - gates of A and B, the amplifier's inputs
   * - source
     - common source, fed by the tail
   * - well
     - n-well of the pair, its dummies and its guard ring

First-cut size
--------------

The sizing engine does not exist yet, so this size is a hand calculation. The sizes file (layout/input_pair.sizes.tcl)
is a Tcl dict that the layout script reads, so the engine's sizes file can take its place.

The amplifier needs a unity-gain frequency of about 45 MHz at its slowest corner with a Cc of about 1.8 pF, so

    gm1 = 2 pi UGF Cc = 2 pi x 45 MHz x 1.8 pF = 0.51 mS.

The length is 1 um, the shortest that the plan allows for a first-stage gain of 40 dB. At the bias of the amplifier
(gate and drain at 0.9 V and 0.7 V, well at 3.3 V, tt, 27 C), the kit's model gives the points below for a device of
16 fingers of 5 um, 80 um in all. They are from `make first-cut`, which runs ngspice on the sizes file.

.. list-table::
   :header-rows: 1

   * - ID (uA)
     - source (V)
     - gm (mS)
     - gm/ID (1/V)
     - gm/gds
     - cgg (fF)
   * - 30
     - 2.275
     - 0.418
     - 13.9
     - 196
     - 106
   * - 40
     - 2.292
     - 0.504
     - 12.6
     - 184
     - 110
   * - 50
     - 2.307
     - 0.577
     - 11.5
     - 173
     - 113

The first cut takes 40 uA a side (80 uA in the tail), for gm1 = 0.50 mS at a gm/ID of 12.6, in moderate inversion.
Note that the well on vdd raises the threshold by the body effect (VSB near 1.0 V), which the table includes.

The area follows from the offset target of 2 mV sigma. The same run places 200 devices of the full 80 um by 1 um in one
deck with the kit's mismatch models (tt_mm, seed 7) and finds a threshold sigma of 1.37 mV per device, about
12 mV um. The pair's threshold sigma is then

    sigma(dVth) = sqrt(2) x 1.37 mV = 1.93 mV,

which meets the target with little margin before the loads are counted. A device of 20 um2 would give 3.9 mV, so the
plan's first area target is too small for this kit (finding P1 of the design review). The engine will size the area
from its own Pelgrom fit.

.. list-table::
   :header-rows: 1

   * - Quantity
     - Value
   * - device
     - pfet_g5v0d10v5
   * - W per device
     - 80 um, as 16 fingers of 5 um
   * - L
     - 1 um
   * - area per device
     - 80 um2
   * - drain current
     - 40 uA a side
   * - gm1 (tt, 27 C)
     - 0.50 mS

In the schematic each device is one instance of W = 5 um with m = 16, the kit's own multiplier, which LVS compares with
the 16 separate fingers of the layout.

Layout
------

layout/input_pair.tcl draws the pair in Magic with the kit's own generator for each finger (nf = 1, no guard ring of its
own). Every finger is the same cell in the same orientation, with a diffusion of its own, at a pitch of 2.0 um.

.. list-table::
   :header-rows: 1

   * - Row
     - Fingers, left to right
   * - 1 (top)
     - dummy, ABBA four times, dummy
   * - 2 (bottom)
     - dummy, BAAB four times, dummy

The origin of the cell is the common centroid of both devices. Drains and sources run on metal2 tracks over each row,
and the gates run in the channel between the rows (gate_a on two tracks, gate_b on one). Metal1 joins at both ends tie
the rows together. Each dummy has its gate, drain and source on a sheet of li tied to the ring, so LVS drops it. A
closed HV n-tap ring with li and metal1 on top surrounds the group, and one n-well covers it 0.4 um beyond the ring.
The cell is 42.68 um by 15.85 um, as make layout prints it. Every port is labelled on metal2 (well on metal1) at x = 0.

The netlist that signoff extracts in its pex check shows one asymmetry: gate_a couples 1.96 fF to drain_b, and gate_b only
0.69 fF to drain_a, because gate_a has two tracks and the end joins. It is on the pending list until the gate routing is
balanced.
