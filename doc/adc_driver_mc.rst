Offset under mismatch
=====================

The input offset of the amplifier is measured by the offset bench: the gain-of-2 circuit of the op bench with its
sources at the source common mode (0.9 V), the load on each side and the kit's mismatch models on. A second operating
point of the same sample, with the sources 10 mV above and below the common mode, gives the circuit's gain, and the
differential output over the noise gain (one plus that gain, about 3) is the input-referred offset with its sign
(vos_mv). The bench also prints the signed output common-mode error (cm_err_mv) and the quiescent output current
(iq_ua) of each sample, and a sample whose current is under 10 % of the engine's value is a failed run. Every kit
device of the simulated netlist carries mult beside m, so the kit scales its mismatch by the whole device.

The stretch row offset_sigma (2 mV or less) is held by the sigma of 30 fixed-seed samples at tt, 27 C, 3.3 V in the
whole sign-off run. make mc500 runs 500 samples of the same bench on the schematic with signoff sim, sample N with
seed N, and benches/montecarlo.tcl prints the mean, sigma and worst of the offset and of the signed output
common-mode error.

.. list-table::
   :header-rows: 1

   * - Run
     - Samples (seeds)
     - Mean (mV)
     - Sigma (mV)
     - Worst (mV)
   * - make mc500 on the schematic after the repair of the common-mode error under mismatch (finding M1), 24
       December 2026
     - 500 (1 to 500)
     - -0.0423
     - 1.0537
     - -3.0290 (sample 165)
   * - make mc500 on the schematic, gain-of-2 offset bench, before that repair, 24 December 2026
     - 500 (1 to 500)
     - -0.0185
     - 1.1020
     - -4.2292 (sample 231)
   * - make mc500 with the unity-gain offset bench that it replaced, on the schematic of commit 3a0c4c1 (before the
       Cc array), 24 December 2026
     - 500 (1 to 500)
     - -0.018
     - 1.102
     - -4.219 (sample 231)

The two benches agree at tt, where every sample of the unity-gain bench was live. On today's schematic the 30 samples of
CI (seeds 1 to 30) give a sigma of 1.0254 mV in the gain-of-2 bench (the whole sign-off run) and 1.0229 mV in the
unity-gain bench (signoff sim of that bench with 30 samples before it was replaced). The same 500 samples of the gain-of-2
bench give a signed output common-mode error of mean -1.26 mV and sigma 22.6 mV (worst -69.2 mV), with 184 samples
beyond 20 mV, and a quiescent output current of mean 351.7 uA and sigma 18.0 uA. These common-mode figures are of
the design before the repair of the common-mode error under mismatch (finding M1). After it, make mc500 (24 December
2026) gives a signed output common-mode error of mean -2.02 mV, sigma 7.58 mV and worst -25.92 mV (sample 434), with
9 of the 500 samples beyond 20 mV and 104 beyond 10 mV, and a quiescent output current of mean 363.2 uA and sigma
17.6 uA; the engine predicts 7.96 mV. The whole sign-off run of the same day gives, over seeds 1 to 30, an offset sigma of 0.919 mV and a common-mode
error sigma of 6.74 mV, against 7.96 mV predicted by the engine. make cm-groups, run once on those samples, gives each
group's simulated sigma with the rest of the mismatch silenced (bias 2.97, quiescent-current loop 4.62, mirror 3.91,
output 3.23, fold 1.29, CMFB pair 1.72, sinks 0.84 mV) beside the engine's parts (3.08, 4.99, 3.68, 2.96, 1.70, 1.67
and 1.06 mV): the groups' variances add up to 135 % of the 30 samples' variance with all on, so the groups explain
all of it within the spread of a 30-sample sigma. The groups' runs of one seed are not parts of that seed's run
with all on (what the groups leave of each sample has a sigma of 10.5 mV), so the kit's draws of a seed change with
the other devices' mult, and the comparison is of variances, not of samples.

The engine predicts an offset sigma of 1.07 mV at tt, 27 C, 3.3 V from the Pelgrom fit of the input pair and the
first-stage sinks referred to the input, within 3 % of the 500-sample sigma. make compare holds the prediction against
the 30-sample sigma of the whole run within a ratio of 1.4. A sigma taken from 30 samples has a spread of about 13 %,
so the 500 samples are the better estimate of the design's own sigma, and the row's 30 samples are the gate.
