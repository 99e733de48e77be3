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

Not met or not explained
------------------------

- Clock generator at ff, 1.9 V, res and cap high, 0 C and 85 C: in one of two mismatch samples the
  bench's P2X phase never rose after 180 ns, so its phase measures failed and the run failed. The other
  sample and every other crossing met the phase gap. The cause is not yet found; it stands open in
  signoff/pending as crossings_clockgen.
- Bias block with mismatch: the bias rows are nominal, and the nominal crossings gave -0.97% and
  +1.11%. The two mismatch samples gave output errors up to -6.7% (IB2). The kit draws one mismatch for
  a device of m units, so a sample with m > 1 overstates it; the figure is not yet judged on devices
  drawn as separate units. It stands open in signoff/pending as crossings_bias.

The logs are in build/crossings/ and build/crossings_blocks.log of that run; they are not committed.
