Crossings of the specification's ranges
=======================================

``make crossings`` runs the shortest bench of each block, and the whole modulator's dc bench, at the
crossings that the specification's ranges allow (studies/crossings.toml, which includes the project's
configuration). It runs outside CI. The figures below are from its run on the state of commit bdfc97d,
on the extracted core; the block benches ran with two mismatch samples each, the dc bench nominal.

Corners: ss_cold (ss, 1.7 V, 0 C), ff_hot_low (ff, 1.7 V, 85 C, res and cap low), ss_cold_rc_low and
ss_hot_rc_low (ss, 1.7 V, 0 C and 85 C, res and cap low), ff_cold_rc_high and ff_hot_rc_high
(ff, 1.9 V, 0 C and 85 C, res and cap high).

Met at every crossing
---------------------

.. list-table::
   :header-rows: 1

   * - Figure
     - Worst over the crossings
   * - dc density error at +300 nA
     - -0.00403 (ff_cold_rc_high)
   * - dc density error at +-375 nA
     - +0.00377 (ss_hot_rc_low, +375 nA), -0.00328 (ss_cold_rc_low, -375 nA)
   * - Power
     - 0.915 to 1.017 mW
   * - Trimmed I_FS error
     - -0.587% to +0.403%
   * - Largest trim step
     - 0.9885%
   * - Trim spans
     - -15.097% / +15.097%
   * - DAC offset at the trimmed code
     - -2.81 to +2.38 nA (block bench); -2.23 to +2.78 nA (dc runs)
   * - Loop 1 unity gain and phase margin
     - 19.44 MHz (ss_hot_rc_low), 60.99 degrees (ss_cold_rc_low)
   * - Loops 2 and 3 phase margin
     - 68.3 and 68.6 degrees
   * - OTA1 offset
     - 0.59 mV
   * - Comparator delay
     - 1.10 ns
   * - Phase gap
     - 0.594 ns
   * - RZ DAC mismatch
     - -1.28%

The dc bench picked codes 2 (ss) and 27 (ff) at these crossings.

Reruns after the review of the drawn core
------------------------------------------

Two items of that run were open and have been rerun on 2026-12-23 with ``signoff sim studies/crossings.toml`` at the same six crossings and two mismatch samples.

- Clock generator at ff, 1.9 V, res and cap high: in one of two mismatch samples P2X never rose after 180 ns. The cause was the comparator's offset, up to 66 mV with its earlier 1 by 0.15 um pair, against a V3 step of only 50 mV in the bench, so the latch resolved the same way every clock. With the 4 by 0.3 um pair and a V3 step of 300 mV (commit f396904), all 12 sample runs measured, P2X rose in every one, and the smallest phase gap was 0.594 ns (ff_cold_rc_high).
- Bias block with mismatch: the earlier block used kit devices of m = 5 to 70 units, which draw one mismatch for the whole device, so the two samples' -6.7% (IB2) overstated it. With every mirror unit its own instance (commit 75d0422), the crossings gave -0.78% (ID3, ss_cold and ss_cold_rc_low, sample 1) and +0.18% (ff_cold_rc_high, sample 2). With each branch one device whose mult carries its unit count (the cell since then), they gave -1.03% (ss_cold, sample 2) at worst, and no output above 0. The bias rows themselves now run with 10 samples at every corner.

The figures in the table above for the comparator delay (1.10 ns) and the bias are those of the earlier cells. The logs are under build/ of each run and are not committed.
