Design review
=============

The plan was reviewed before design work by reviewers who had only the specification and the plan. Each fault below was shown with a failing case, and the plan was changed before any circuit was drawn. A second reading of the plan later added the cases under the names R2-1 and on, a review of the first transistor design added R3-1 to R3-9 (R3-7 to R3-9 are findings on the fix first proposed for R3-2), a review of the drawn core and of the model and logic plan added R4-1 to R4-8, a review of the model, counter, tester and datasheet added R5-1, R5-7 and R5-8, a review of the high-range plan added R5-2 to R5-6, and a reading of the power-up sequence added R6-1. The last column names the test or run that now covers each row, and says where that part is not built yet. The figures in the failing cases are the reviewers' hand calculations, not simulations, except those of R4-1 to R4-3, R5-1, R5-8 and the measured parts of R5-2 and R5-3, which came from runs of the project's own decks.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 30 22

   * - Name
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - C_R was charged between 0.6 V and VSS, so the plate on R_R always took its parasitic charge from the virtual ground with one sign. At 3 to 5 fF a plate the density at +300 nA came out 0.023 to 0.048 low.
     - high
     - Plate A is charged to VREF and plate B to the trim tap, so both plates swing about 0.3 V about 0.9 V and the parasitics only add gain.
     - dc_density_tt and dc_density, and the offset that the dc bench prints from Q(D=1) and Q(D=0)
   * - DR2
     - A 31.25 fF unit spreads +16.9% and -15.2%, so at ff_hot with the capacitor low the top code gave 1.9 to 4.3% less than 750 nA.
     - high
     - C_R is one 62.5 fF unit and C_I is 40 such units. The centre V_FS is placed from the measured charge per clock so that the spread sits inside the trim range.
     - ifs_trimmed at every corner with 10 samples, and the code that the trim bench prints
   * - DR3
     - res_generic_po mismatch is 12% over the square root of the area in um2. A 6 um2 trim unit gave a largest step of 1.08 to 1.11%.
     - high
     - Every trim unit has at least 200 um2, and the nominal step is 0.975%.
     - trim_step, trim_span_down and trim_span_up at every corner with 10 samples
   * - DR4
     - VCM_X carries the input current. From a 34 kOhm divider it moved 10 mV at +300 nA and made the loop full scale 4.2% larger than the core's charge per clock.
     - high
     - One ladder of about 250 uA holds VCM_X within 1 kOhm. VCM_A and VCM_B come from the same tap through RC filters.
     - dc_density, and the vfs bench, which prints the VCM_X source resistance
   * - DR5
     - The electrode had no return potential. Returned to ground, the 10 MOhm leaks 90 nA from the 0.9 V input.
     - high
     - The electrode returns to a 0.9 V bench node, and the benches print the current in the 10 MOhm.
     - dc bench (electrode_leak_na)
   * - DR6
     - The plan fixed neither the comparator's orientation nor the DAC senses. A stable loop with the wrong sense gives 0.3 at +300 nA.
     - medium
     - D = 1 when V3 is below VCM_B. For D = 1, DAC1 removes C_R*V_FS, DAC2 injects into VG2 and DAC3 pulls from VG3.
     - dc_density_tt, whose target is above 0.5 at +300 nA
   * - DR7
     - The CPU budget assumed 2.9 us of simulated time a minute. At 1 us a minute separate dc and agreement runs and 120 trim runs took 220 to 250 CPU minutes.
     - high
     - One dc bench runs the whole modulator once a corner. Trim runs are 10 cycles long. The README records the measured speed and the CI time.
     - CI wall time in the README
   * - DR8
     - An untrimmed cap-low part has I_FS near 630 nA, so the tester's +-375 nA sits at or beyond the maximum stable amplitude.
     - medium
     - The tester measures at code 31, computes the code from the linear ladder and verifies it at that code.
     - ifs_trimmed, whose trim bench picks each sample's code with the tester's procedure on the model, and tests/test_tester_trim.py with parts at both ends of the spread
   * - DR9
     - Shorting C_I in reset raised OTA1's feedback factor to 1 and left about 22 degrees of phase margin.
     - medium
     - C_I is reset through about 30 kOhm of res_high_po.
     - loop1_pm, whose bench prints the margin in normal and in reset mode
   * - DR10
     - A single-stage OTA on 40 uA driving a 63 kOhm integrator resistor has at most 30 dB of gain.
     - medium
     - Integrator resistors of 400 kOhm with DAC2 and DAC3 currents under 2 uA and capacitors near 250 fF.
     - loop2 and loop3 benches, which print the gain
   * - DR11
     - res_high_po's temperature coefficient and the MIM edge term put R*C at +33 to +38% at ss_hot, outside the +-30% the loop design checked.
     - medium
     - design/loop.py checks the stable amplitude with every R*C and I/C product from -30% to +40%. Its out-of-band gain was lowered from 1.5 to 1.25, which holds -3.35 dBFS there as the script prints.
     - design/loop.py, which fails below -3.5 dBFS, run by make test
   * - R2-1
     - The plan's model has no output limits, so a modulator whose first integrator clips at -6 dBFS would still show a clean SNDR and a valid +-375 nA trim on the model. Negative currents were never run on transistors.
     - high
     - Whole-modulator density rows at +375 nA and -375 nA on transistors at both low-supply corners (dc_range). The model must take each integrator's output limits and gain against swing from block runs at the same corner.
     - dc_range at ss_cold and ss_hot; the model part stands in signoff/pending until the model is built
   * - R3-1
     - The charge-per-clock deck integrated the virtual-ground current with the trapezoidal method at a 0.05 ns step. At ff, code 15, I_FS moved by up to 1.4% between supply and temperature points where a converged deck moves it by 0.3%, more than ifs_trimmed's margin.
     - high
     - Every charge and transient deck runs gear. The charge deck adds reltol 1e-5 at a 0.05 ns step; in the run of ``make convergence`` at commit 6992b32, on the extracted core, halving that step moved I_FS by +0.002% at ss and +0.014% at ff, 1.7 V, 0 C (doc/failures.rst). The whole-modulator and block transient decks have no halving run yet (signoff/pending, step_convergence).
     - ifs_trimmed and the dc rows; the step-halving run of ``make convergence``
   * - R3-2
     - DAC1's offset followed the trim code and the process (-26 to +26 nA at the trimmed codes), because the plates' common mode moved with the code and the R_R-side gates released process-dependent channel charge.
     - high
     - The plates are charged to VCMX +- V_FS/2 from paired taps, C_R is two units turned opposite ways, the R_R-side gates open about 2 ns after the VCMX-side ones, and the VCMX-side gates reach VCMX through a twin of R_R so that both gate pairs' charges cancel. The offset is measured with the virtual ground where OTA1 holds it.
     - dac_offset, +-8 nA at every corner with 10 samples at the tester's code
   * - R3-3
     - The density rows ran at code 15, an untrimmed part.
     - medium
     - dc and overload run the tester step (27 C, 1.8 V, same process) and then the modulator at that code. The target uses the corner's measured I_FS at that code.
     - dc_density_tt, dc_density, dc_range, overload_recovery
   * - R3-4
     - DAC2 and DAC3 dump into VCMB, the reference of the comparator and of integrators 2 and 3.
     - low
     - Measured in the dc bench (vcmb_pp_mv, vcmb_shift_mv) and recorded with the hand estimate of its in-band cost below. No separate dump node, because no row shows a cost.
     - dc and dc_range runs at +-375 nA
   * - R3-5
     - The bias block had no bench.
     - low
     - benches/bias.sp sweeps every output pin from 0.4 to 1.0 V.
     - project rows bias_low and bias_high at every corner
   * - R3-6
     - The power figure counted the 10 uA bias current twice.
     - low
     - Power is taken from the bench's VDD and VREF sources only, because the bias source hangs from VDD.
     - power
   * - R3-7
     - With the symmetric plates and one C_R unit, the upper tap would pass the 1.2 V reference at code 31, and the taps' switches would barely conduct at ss, 0 C, 1.7 V.
     - high
     - C_R is two units and the centre V_FS is 0.263 V, so VH stays between 1.01 and 1.05 V and VL between 0.75 and 0.79 V. The upper tree uses low-threshold PMOS with their wells on VREF, the lower tree low-threshold NMOS, and the phi1 gates are low-threshold transmission gates. The vfs bench loads VH and VL with the DAC's 750 nA.
     - ifs_trimmed at ss_cold, trim_step and the spans, the vfs bench
   * - R3-8
     - With symmetric plates the parasitic term is proportional, so the centre V_FS could not be half of the old one.
     - high
     - The centre was set from charge-per-clock runs of the extracted core at the four corners, so that the untrimmed spread sits inside the span. In the CI run of commit 2a2a613 the tester picked codes 1 to 2 at ss and 26 to 28 at ff_hot, which leaves at least one code at each end.
     - ifs_trimmed, ifs_untrimmed and the code that the trim bench prints
   * - R3-9
     - The DAC offset also equals (C_R + Cp)(VG - VCMX)f_s, about 3 nA per mV of OTA1 offset with two units, and OTA1's offset was about 2 mV sigma.
     - medium
     - OTA1's pair and mirror were enlarged (one instance per finger, so each finger draws its own mismatch), which brings the estimate to 0.36 mV sigma. Loop1 was rechecked at every corner.
     - ota1_offset and dac_offset with 10 samples, loop1_ugf and loop1_pm
   * - R4-1
     - The comparator's 1 by 0.15 um pair gave -64 to +53 mV of offset over 10 samples. The clock-generator bench stepped V3 by only 50 mV, so one crossing sample never raised P2X, and 3 sigma of offset takes V3 near 0.5 V at ss_cold.
     - medium
     - The pair is 4 by 0.3 um (an estimate of 5.6 mV sigma from the kit's coefficients), with the kickback NMOS resized to null the decision offset. A bisection deck measures the offset, and the project row comparator_offset holds it within 30 mV over 10 samples at every corner. The clock-generator bench steps V3 by 300 mV. The dc bench measures integrator 3's linear output range (gain within 6 dB of its mid-swing value) and prints how far V3's extremes, each moved outward by the 30 mV bound, stay inside it. The model carries the measured offset.
     - comparator_offset, comparator_delay, v3_headroom (+300 nA, every corner), v3_headroom_range (+-375 nA, ss_cold and ss_hot), and the clock-generator crossings
   * - R4-2
     - The bias mirrors are kit devices of m = 5 to 70 units, which draw one mismatch for the whole device, so the crossings' -6.7% on IB2 is not the real mismatch.
     - low
     - See the entry "Bias mismatch (R4-2)" below.
     - bias_low and bias_high
   * - R4-3
     - The whole-modulator deck's step had only been compared with 0.2 ns at tt, and its nine runs held most of CI's CPU time.
     - medium
     - ``make convergence`` runs the deck at tt and ss_cold with its step halved and quartered (benches/converge_dc.py). The runs supported 0.2 ns, which cuts each run by about 30%. CI records its CPU time beside its wall time.
     - ``make convergence`` (doc/failures.rst, "Whole-modulator step"), and the CI times in the README
   * - R4-4
     - The plan's integrator-1 equation had the wrong sign, so the model's density at +300 nA would be 0 against 0.70.
     - high
     - The model integrates C_I dV1/dt = -(I_in - I_el - I_dac1).
     - model_agreement, and tests/test_model.py (density above 0.5 at +300 nA)
   * - R4-5
     - The model took DAC1's charge at one code, so the tester's reading at code 31 would use another code's charge.
     - high
     - The trim code is an input of the model, and the parameter set holds Q(D=1) and Q(D=0) at each code that is run. The tester's part measures each code's charges at 27 C and 1.8 V the first time the procedure sets it, and the model stops on a code whose charges are missing.
     - ifs_trimmed, and tests/test_model.py
   * - R4-6
     - With 305 Hz bins and a Hann window, a 2 nA offset leaks into the band's first bin and reads as 47 dB of SNDR.
     - high
     - The model bench takes out the record's mean before the window and starts the band at bin 3 (916 Hz), the first clear of the window's DC lobe.
     - sndr, dynamic_range, and tests/test_spectrum.py (an offset that must not count)
   * - R4-7
     - The tester's window was not fixed, and 256 clocks leave I_FS about two codes uncertain.
     - medium
     - Every tester reading is 65,536 clocks after a 256-clock settle.
     - tests/test_tester_trim.py, and ifs_trimmed
   * - R4-8
     - The model's parameters left out the corner's R and C, so every corner would show the typical loop.
     - medium
     - A short deck measures C_I, C2, C3, R2, R3 and C_R with the kit's devices at the corner, and the model bench and the dc bench use them.
     - sndr at every corner, model_agreement at every corner
   * - R5-1
     - On the slower machine kind CI took 55 minutes and 350 CPU minutes (178 on the faster kind), most of it in the nine whole-modulator runs (0.70 to 0.74 us simulated a CPU minute) and the 40 trim runs. The whole-modulator deck's largest step was its 0.2 ns print step.
     - medium
     - The whole-modulator deck runs the trapezoidal method damped by xmu = 0.4 with a largest step of 0.5 ns, and every ngspice run of the command benches runs on one thread, as signoff's own decks do. Side by side on this machine the tt dc deck took 202 s of CPU against 638 s as it was (design failures, "Whole-modulator run cost"), where a trim run's 77 s are also broken down. CI's wall and CPU minutes are in the README with the CPU kind.
     - ``make convergence`` (the step halved and quartered at tt and ss_cold), every row rerun in CI, and ci_time in signoff/pending
   * - R5-7
     - The tester's reading was the model's bit sum, not zanscr_counter's COUNT, so the trim never passed through the counter.
     - low
     - zanscr_counter is built into the model's Verilator binary. Each model run starts it with START at the first bit of the record and WINDOW the record's length less one, at most 65,535, and prints DONE and COUNT once the record is over. The tester's part reads those (a START with WINDOW = 65,535 after the settle), and the procedure stops with an error on DONE low or an unknown COUNT. The model's own count of ones is the counter bench's reference alone.
     - tests/test_tester_trim.py (DONE low, unknown COUNT), tests/test_model.py (COUNT equals the bits written for windows of 1, 2, 7 and 65,536, and the first 65,536 of a longer record), ifs_trimmed
   * - R5-8
     - The model showed idle tones in the band near zero net input (-79 to -80 dBFS at 80 kHz for -1.5 nA at tt), which no row ran, and it carried neither the comparator's noise nor that of integrators 2 and 3.
     - medium
     - The model carries the comparator's input-referred noise, drawn at each decision, and white currents into VG2 and VG3, each measured at the corner by a .noise bench of its block (README, "Model"). The idle bench prints the largest in-band bin over its local floor for DC net inputs of -3 to +3 nA in 0.25 nA steps, the part's offset taken out, 2^16 clocks each with noise on, at every corner. The row idle_spur is not met: the tone moves with the input at about 26.7 kHz a nA and is largest at +-3 nA near 80 kHz. It stands in signoff/pending with its figures, and the circuit fix (a dither at the quantizer, or a change of the NTF) comes with the next circuit work.
     - idle_spur (pending), tests/test_idle.py, and the noise tests in tests/test_model.py
   * - R5-2 to R5-6
     - Faults of the high-range plan: the ladder's droop and drift under 15 uA (R5-2), OTA1's phase margin with C_I,HR (R5-3), R_R,HR's settling and a charge deck that hid it (R5-4), the area of C_I,HR (R5-5) and C_I,HR's charge across a change of range (R5-6).
     - high to medium
     - Open, to be handled with the high range, which is not built yet.
     - not built
   * - R6-1
     - No document gave a power-up sequence, and RST released before the bias settled made the first counter window wrong.
     - medium
     - The datasheet and README give the shortest RST hold after VDD and IBIAS are present.
     - bias_startup, printed

VCMB under the return-to-zero DACs (R3-4)
-----------------------------------------

The dc bench prints VCMB's peak-to-peak ripple and its mean less VCMX's over the 256-cycle window. In the CI run of commit 2a2a613 (extracted core, other blocks schematic) the figures at +-375 nA were these.

.. list-table::
   :header-rows: 1

   * - Corner and input
     - VCMB peak to peak
     - VCMB mean less VCMX
     - VCMX shift from 0.9 V
   * - ss_cold, +375 nA
     - 3.49 mV
     - +0.51 mV
     - +1.14 mV
   * - ss_cold, -375 nA
     - 3.51 mV
     - -0.57 mV
     - +0.11 mV
   * - ss_hot, +375 nA
     - 3.65 mV
     - +0.58 mV
     - +1.35 mV
   * - ss_hot, -375 nA
     - 3.65 mV
     - -0.59 mV
     - +0.24 mV

The shift of VCMB follows the input, because the bit density sets how long each DAC dumps into it. Through R2 it acts as an error current of at most 0.59 mV / 400 kOhm = 1.5 nA at integrator 2's input. Referred to the input it is multiplied by 2 pi f C_I R2, which is zero at DC and 0.63 at 100 kHz, so it stays under 1 nA in band, and the density rows at +-375 nA hold within 0.0044. VCMX moves with the input current through the ladder's source resistance, but VCMA follows it and OTA1 holds the virtual ground on VCMA, so the SCR-DAC sees no difference at low frequency. No separate dump node was added.

Bias mismatch (R4-2)
--------------------

Each PMOS mirror branch of the bias block is now as many w = 1, l = 20 um units of 142.9 nA as its ratio (70 for the diode and IB1, 35 for IB2 and IB3, 5 for ID2 and 12 for ID3), written as one kit device with m and mult both set to the unit count. The kit's mismatch term divides by sqrt(l w mult), so mult gives each branch the mismatch of its whole area, which m alone leaves at one unit's sigma. Each output has a low-voltage PMOS cascode, and the NMOS master and sink are four self-cascoded pairs with low-threshold upper devices (doc/failures.rst, the bias entries). The bias rows run with 10 samples at every corner. In ``signoff sim`` of the bias bench on the cell of this entry's commit, the worst outputs over the four corners and 10 samples were -1.03% (ss_cold, sample 2) and +0.34%, and at the six crossings with two samples -1.03% (ss_cold, sample 2), against 2%. The ota1, dac_rz, loop2 and comparator benches feed their blocks from bench sources, so their figures do not depend on this cell.
