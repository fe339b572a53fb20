Offset under mismatch
=====================

The input offset of the amplifier is measured by the offset bench: unity-gain feedback with each output wired to the
opposite input, the inputs at vocm (0.9 V, the source common mode), the load on each side and the kit's mismatch
models on. The differential output is then the input-referred offset with its sign (vos_mv). Every kit device of the
simulated netlist carries mult beside m, so the kit scales its mismatch by the whole device.

The stretch row offset_sigma (2 mV or less) is held by the sigma of 30 fixed-seed samples at tt, 27 C, 3.3 V in the
whole sign-off run. make mc500 runs 500 samples of the same bench on the schematic with signoff sim, sample N with
seed N, and benches/montecarlo.tcl prints their mean, sigma and worst.

.. list-table::
   :header-rows: 1

   * - Run
     - Samples (seeds)
     - Mean (mV)
     - Sigma (mV)
     - Worst (mV)
   * - make mc500 on the schematic of this release, 24 December 2026
     - 500 (1 to 500)
     - -0.018
     - 1.102
     - -4.219 (sample 231)

The engine predicts an offset sigma of 1.07 mV at tt, 27 C, 3.3 V from the Pelgrom fit of the input pair and the
first-stage sinks referred to the input, within 3 % of the 500-sample sigma. make compare holds the prediction against
the 30-sample sigma of the whole run within a ratio of 1.4. A sigma taken from 30 samples has a spread of about 13 %,
so the 500 samples are the better estimate of the design's own sigma, and the row's 30 samples are the gate.
