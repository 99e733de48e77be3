Design failures
===============

Each entry is a failure met while designing, with its cause and the fix that was made. Unless an entry names another run, its figures come from scratch ngspice runs of the block alone at the named corner, made while sizing and not kept.

Loop unstable within the component spread
-----------------------------------------

With the planned out-of-band gain of 1.5, design/loop.py (run by hand on the plan's values) found no stable DC input at all once the integrator R*C products were 30% low and the DAC2 and DAC3 I/C products 30% low or 40% high. The loop filter's higher gain at high frequency then outruns the inner feedback paths. We lowered the out-of-band gain to 1.25, which keeps a stable amplitude of 0.68 of full scale (-3.35 dBFS) over the whole spread and costs 7 dB of peak SQNR (86 dB at -6 dBFS), far above the noise floor. These figures are printed by design/loop.py, which `make test` runs.

SCR-DAC gates too weak at mid-rail
----------------------------------

The first phi2 gates were standard-threshold transmission gates. At ss_cold with 1.7 V a 2/4 um gate measured 45.6 kOhm at 0.9 V, because the PMOS threshold is near 1 V and both devices carry body effect. Tying the PMOS wells to the source side brought it to 13 kOhm, still about 40% of R_R, and the plates ended phi2 6.4 mV short of settled (time constant 5.7 ns against the planned 2 ns). We moved every phi2 gate, and the phi1 gate to VREF, to the kit's low-threshold devices with wells on the rails. This gives 3.9 to 7 kOhm at 0.9 V at ss_cold, as design/size_scr.py prints from its own sweeps. Wider standard gates were tried first and were worse, because their junctions load the plates and the R_R node.

SCR-DAC offset from gate channel charge
---------------------------------------

With low-threshold 2/4 um gates the core's charge-per-clock deck (the one that benches/charge.py writes, run by hand with each gate variant) gave an offset of +26 nA at tt. The PMOS channel charge of the gate on the R_R side is released into R_R at the end of phi2 whatever the bit, so it adds the same charge every cycle. Its PMOS is four times the NMOS gate area, so the two halves do not cancel. An NMOS-only gate gave -42 nA, and half-size dummies only halved it. We sized the PMOS for balance, and 2/2 um gives +6 nA at tt (n2/p1 gave -4 nA at tt and -13 nA at ss_cold).

Charge per clock 12% above C_R*V_FS
-----------------------------------

The first core gave 42 fC per clock at V_FS = 0.6 V, not 37.5 fC, in a scratch transient of the core with phases from bench sources. The plate on R_R starts at VTAP or VREF and ends at the virtual ground, so its parasitic (about 15 fF of gate junctions and wire) adds Cp*(V_FS - 0.3 V) to every transfer. I_FS is then affine, not proportional, in V_FS. We moved the ladder's centre V_FS from 0.600 to 0.542 V, which puts the typical part near 750 nA at code 15 (754 nA in the dc bench at tt in the CI run of ea7f71f), and the tester procedure now refines its first code on the line through two measured codes.

DAC settling in the first core
------------------------------

Wide 6/16 um phi2 gates gave 49 fC per clock at tt instead of 37.5, a settling time constant of 5.2 ns and an offset of 23 nA, with a large kick on the R_R node at turn-off. They were replaced by small gates, as in the two entries above.

No operating point in the first-integrator loop bench
-----------------------------------------------------

With only C_I in the feedback, V1 had no defined DC level and sat at 0.44 V in the first loop run. The loop1 and noise benches now set the DC point with a bench inductor from V1 to IIN, which is open at every frequency of interest.

No headroom for a simple OTA in integrators 2 and 3
---------------------------------------------------

The kit's pfet_01v8 needs about 1.12 V of gate drive at tt, more at ss. A PMOS-input pair cannot work at a 0.9 V common mode, and an NMOS pair with a PMOS diode load has almost no headroom at 1.7 V. The integrator OTA is a folded cascode instead, with its cascode bias from a replica below 200 kOhm of res_high_po.

Starved tail in the folded cascode
----------------------------------

The fold sources gave 11 uA instead of 20 because a 1.81 um replica mirrored badly into a 29 um device (narrow-width effect). The tail starved and the fold nodes fell to 0.1 V. The fold sources and cascodes are now built from fingers equal to their replicas.

Reset switch left on in the integrator loop bench
-------------------------------------------------

``alter vrstb dc={vdd}`` inside ``.control`` does not evaluate the parameter, so RSTB went low and the reset PMOS put about 60 kOhm across C. The gain read 22.7 dB. The bench now passes the level through ``.csparam``.

Integrator gain measured wrongly
--------------------------------

The ratio of voltages at the injection point during voltage injection is not the OTA gain, and a whole integrator 3 as load, whose DC loop was closed only by an inductor, had no virtual ground at 1 kHz and read 68 to 77 dB. The loop2 bench now drives from VIN and takes -v(out)/v(vg), with integrator 3 held in reset and its VG at 0.9 V.

Ladder centre moved the wrong way
---------------------------------

The IR-drop correction in design/size_ladder.py had the wrong sign, so the centre came out at 0.5975 V. The DAC pushes current into VTAP and raises it, so the string must sit lower. The script was corrected.

Uneven trim steps
-----------------

With 10 um tree switches at ss_cold the steps ran from 0.9775 to 0.984% because the switch resistance depends on the code and carries the 750 nA from the DAC. The switches are now 20 um wide. When the centre V_FS moved to 0.542 V the taps rose to 0.74 V, where a standard NMOS with 1.7 V on its gate is nearly off at ss_cold, so the tree uses low-threshold NMOS switches.

Comparator hysteresis and kickback
----------------------------------

With the NAND SR latch driven straight from the StrongARM outputs, its input capacitance depended on the stored state, which gave more than 1 mV of hysteresis and a wrong first decision at ss_cold. An inverter pair now buffers each side. With 4 um input devices each input took 3 to 4 fC per clock edge, and because the VCMB and V3 impedances differ, this became more than 1 mV of differential error. The input pair is now 1 um wide with a compensating NMOS on each input, which leaves under 0.1 fC.

DAC2 and DAC3 current mismatch
------------------------------

Plain L = 4 um mirrors gave -1.07% between injected and pulled current at tt, because the mirror devices sit at different drain voltages (0.6, 0.74 and 0.9 V). Self-cascode NMOS and a wider PMOS brought it to -0.78%. A longer PMOS (L = 8 um) made it worse.

Charge-per-clock run spoiled by OTA1 drift
------------------------------------------

The first charge-per-clock deck held only the virtual ground with a source. OTA1's output then drifted by 0.14 V in 250 ns through its offset, and C_I carried 1.4 uA into the source, so Q(D=1) and Q(D=0) came out with the same sign. The deck now holds both plates of C_I at 0.9 V, so the current in the source is the DAC's alone.

Bias worst error summed over the outputs
----------------------------------------

The first version of the bias bench gathered the extremes of the five outputs in a list and turned it into a vector with ``compose ... values``. ngspice parses that list as one expression, so neighbouring negative values were subtracted. At ss_cold the bench printed -4.85% as the worst error, five times the -0.97% that every output gives. The bench now keeps a running extreme in set variables and prints the worst only when all five outputs were measured. Its tests include a case with every output negative. A sweep that failed also left the previous pin's vectors to be read again, so each plot is now destroyed after use.

OTA1 gain short at ss_cold
--------------------------

The first low-offset OTA1 sized xm6 for the mirror's Vsg at L = 0.5 um, which left it at gm/ID 7 with a gds of 11 uS. The ota1 bench then gave 67.7 dB at ss_cold and 65.2 dB at the ends of the swing. The pair has only about 0.2 V of Vds there, so the first stage cannot make up the loss. xm6 is now L = 0.75 um and the NMOS bias units are L = 4 um, which gives 73.1 dB at ss_cold and at least 70.1 dB at the ends of the swing over the 10 samples.

OTA1 phase margin lost to the larger mirror
-------------------------------------------

Mirror devices of L = 2 um put a pole near 40 MHz on the diode node, and with the old 2.4 kOhm nulling resistor the loop1 bench fell to 45 deg at every corner. The larger pair and mirror needed for the offset cost more, and at the old 50 uA tail the best Cc and Rz in loop1 gave 51 deg at a crossing of 20 MHz. We raised the nulling resistor so that its zero sits near the mirror pole, and raised the tail to 80 uA, because at a fixed mirror area the pole rises with the current. Cc and Rz were then chosen by sweeping both in loop1 at every corner.

OTA1 offset over the limit at the fixed mismatch seeds
------------------------------------------------------

With a pair of 240 um2 a side and a mirror of 96 um2 a side at gm/ID 10, the kit's coefficients gave an estimate of 0.53 mV of offset sigma, and 100 samples of the ota1 bench at tt gave 0.58 mV. The ten fixed seeds still reached 1.84 mV at tt and 1.90 mV at ff_hot, against 1.5 mV. Sample 8 draws a pair difference of 3.2 sigma and a mirror difference of 2.0 sigma with the same sign, and sample 10 a mirror difference of 3.1 sigma. We grew the pair to 360 um2 and the mirror to 189 um2 a side at gm/ID 9, which brings the estimate to 0.36 mV and the worst of the ten samples to 1.38 mV at ff_hot. Note that the draws follow the order of the instances in the netlist, so reordering the fingers changes which samples are worst.

Charge per clock not converged
------------------------------

The charge-per-clock deck integrated the virtual-ground current with the trapezoidal method at a 0.05 ns step, and at ff with code 15 it moved I_FS by up to 1.4% between supply and temperature points, against 0.3% with gear at 0.01 ns. On the old core at tt, code 15, gear at the default reltol still moved I_FS by 0.07% from 0.01 to 0.005 ns, while gear with reltol 1e-4 gave the same I_FS within 0.002% at 0.05, 0.02 and 0.01 ns (scratch runs of the deck that benches/charge.py wrote). On the drawn core the offset, a difference of two charges, still moved by up to 1.2 nA between reltol 1e-4 and 1e-5, so the deck now runs gear with reltol 1e-5 at 0.05 ns. ``make convergence`` runs it at code 15 with steps of 0.1, 0.05 and 0.025 ns. Its run at commit b482272, on the extracted core, gave these figures.

.. list-table::
   :header-rows: 1

   * - Corner
     - I_FS at 0.05 ns
     - Halving the step
     - Doubling the step
     - Offset change on halving
   * - ss, 1.7 V, 0 C (ss_cold)
     - 858.94 nA
     - +0.001%
     - -0.017%
     - +0.003 nA
   * - ff, 1.7 V, 0 C, res and cap low
     - 672.80 nA
     - +0.012%
     - -0.034%
     - +0.009 nA

Since commit 6992b32 the deck measures the last two of three clocks in place of four, and ``make convergence`` also runs it with one clock more and runs the tester's lighter deck (gear, reltol 1e-4, 0.1 ns), which picks the code and gives the untrimmed I_FS. Its run at commit 6992b32, on the extracted core, gave these figures against the three-clock deck at 0.05 ns.

.. list-table::
   :header-rows: 1

   * - Corner
     - I_FS at 0.05 ns
     - Halving the step
     - Doubling the step
     - Offset change on halving
     - One clock more: I_FS, offset
     - Tester's deck: I_FS
   * - ss, 1.7 V, 0 C (ss_cold)
     - 858.83 nA
     - +0.002%
     - -0.015%
     - -0.007 nA
     - +0.013%, -0.107 nA
     - +0.014%
   * - ff, 1.7 V, 0 C, res and cap low
     - 672.83 nA
     - +0.014%
     - -0.032%
     - +0.001 nA
     - -0.004%, +0.029 nA
     - +0.047%

The whole-modulator deck keeps gear at the default reltol and a 0.1 ns step, because its figure is a count of bits. At tt a 0.2 ns step gave a density of 0.6992 against 0.7031 at 0.1 ns, one bit of the 256, in scratch runs of the dc bench's deck.

SCR-DAC offset with the R_R-side gates opened first
---------------------------------------------------

The first symmetric SCR-DAC opened the R_R-side gates before the VCMX-side gates, as proposed at review. In scratch runs of the DAC with phases from ideal sources, this left -8 to -14 nA at tt and ss_cold, and opening the VCMX side first gave +1 and -2 nA. The channel charge of the R_R-side gate was drawn from the virtual ground while the gate was on, so what stays on the plate at turn-off is lost to the virtual ground, not what returns through R_R. With the other plate still held, the plate side is the stiffer one and keeps most of that charge. We open the VCMX-side gates first, so that the R_R-side gate turns off next to a floating plate, and its charge returns through R_R. The R_R-side gates now open about 2 ns later, where the offset no longer moves with the delay.

SCR-DAC offset from complementary phase skew
--------------------------------------------

With transmission gates on both sides and the late R_R-side phases, the DAC itself gave -1 to +1 nA in the scratch runs with ideal phases, but +3 to +7 nA with the real clock generator, and +6 nA at ff_hot against 0 nA at ss_cold. A skew of 60 ps between a phase and its complement moved the offset from -12 to +23 nA at ff_hot, and the clock generator's complements are one inverter apart. NMOS-only gates removed the skew but left a 16 nA spread over the corners, because the VCMX-side gate sees a capacitive plate and a stiff node, and the R_R-side gate a plate and a resistor. We put a twin of R_R between the VCMX-side gates and VCMX, so both gate pairs see the same impedances. In the scratch runs their net charge then stayed within 1 nA over the four corners, and 40 ps of skew moved the offset by at most 2.5 nA (ff_hot).

Full scale moving with the supply
---------------------------------

With a PMOS phi1 gate on plate A and an NMOS gate on plate B, trimmed parts lost 0.65% at ss_cold and up to 1.15% over 10 samples (trim bench, 10 samples at every corner, before this fix). Half the difference of the charges that the two phi1 gates leave on the plates adds to the full scale, and with opposite gate types that difference holds the NMOS channel charge, which follows VDD. Larger gates made it worse, so it was not settling. We gave both plates the same transmission gate (NMOS 0.6 um, PMOS 1.5 um), which leaves a supply drift of -0.27% at ss from 27 C and 1.8 V to 0 C and 1.7 V in charge-per-clock runs of the core.

Narrow phi1 gate unsettled
--------------------------

A 0.42 um low-threshold NMOS on plate B, tried to balance the offset, cut I_FS at ss_cold by 0.8% more than at tt, because the kit's threshold rises at the narrowest widths. At 0.6 um and above the ratio of ss_cold to tt no longer changed with width.

NMOS-only SCR-DAC gates too slow at ss_cold
-------------------------------------------

2 um low-threshold NMOS gates alone settled the plates with a time constant of about 4.6 ns at ss_cold and 1.7 V, where both terminals sit near 0.9 V and the gate has only 0.8 V of drive with body effect. Shortening phi2 by 3 ns then took 1.3% from I_FS. The phi2 gates are transmission gates of 2 um NMOS and 2 um PMOS.

Guard-ring corners of the generated devices
-------------------------------------------

The first drawn core took every device from the kit's Magic generator with metal1 on all four sides of its guard ring. KLayout's deck then found mcon spacing faults (ct.2) and metal1 width faults (m1.1) at every ring corner, and a generated device fails the same way on its own. With metal1 on the left and right sides only, the corners are clean, so every ring is now connected from those sides.

Abutted guard rings
-------------------

The first draft let neighbouring devices share their guard rings. Where the cells differ in width, as in the current-sink rows, the contact rows of a shared side did not line up, and the first ``signoff run signoff/zanscr_core.toml --only drc,lvs,pex`` found several hundred licon and mcon spacing faults (licon.2, ct.2). Where four rings met, the chamfered metal1 corners left slivers and holes (m1.1, m1.2, m1.7). The rings now stand 0.85 um apart, which keeps the implants of neighbouring rings 0.43 um apart, and each PMOS group gets one n-well over all of its devices so that the gap does not split the well.

Unused gate contacts under the metal1 area
------------------------------------------

The generator puts a gate contact at both ends of every finger. On the devices of L = 0.15 and 0.35 um each contact is a metal1 island of 0.067 to 0.071 um2, under the 0.083 um2 minimum (m1.6). Contacts that carry a via gain a landing and pass, but the unused ones failed in both decks. The script now adds a 0.33 by 0.26 um pad to every gate contact of a generated cell.

Via cuts 5 nm off size
----------------------

Vias whose centres fell halfway between two points of the 5 nm grid came out 0.145 or 0.155 um wide, because each edge was snapped to the grid on its own (via.1a and via2.1a in KLayout's deck). Centres are now snapped first and the exact sizes added to them.

Crowded trunks
--------------

Via2 landings of 0.5 um stood out from the 0.4 um metal3 trunks. Two landings 0.17 um apart on one trunk left a notch, and one landing came within 0.2 um of the next trunk, which both decks read as metal3 spacing faults (m3.2). Straps from two blocks that met one trunk 0.17 to 0.39 um apart also broke the via2 and metal2 spacing (via2.2, m2.2). Trunks are now as wide as a via2 landing (0.5 um), and the straps that share a trunk sit at least 0.67 um apart.

Plate routes coupled to the virtual ground
------------------------------------------

In the first extraction (``signoff extract signoff/zanscr_core.toml``) the route of plate A, which runs on metal4 in the 0.78 um gap between the C_R row and the row above, coupled 2.6 fF to IIN through the C_I top plates beside it, and plate B 2.5 fF. That charge enters the virtual ground directly. Because the plates swing in opposite directions about VCMX, equal couplings mostly cancel, but their difference does not. We widened the row pitch from 7.1 to 8.0 um and put VSS shields on metal4 on both sides of each route. The same extraction of the final layout gives 0.58 fF for plate A and 0.44 fF for plate B.

Largest trim step at the limit after re-centring
------------------------------------------------

Once the ladder was re-centred for the drawn plates, the vfs bench gave a largest step of 0.990% at ss_cold with 10 samples, against 1.0%. The centre V_FS had fallen to 0.263 V, so the unit fell to 4.3 Ohm, and the trees' drop under the DAC's 750 nA, which shrinks as the code rises, became a larger share of a step. Wider tree switches (40 um NMOS, 80 um PMOS) took the largest step to 0.983% but left the spans at 15.00%. With the nominal step raised from 0.975% to 0.978%, the same bench gave steps of 0.979 to 0.987% and spans of at least 15.05% over the four corners and 10 samples.

Charge per clock drifting with runs of equal bits
-------------------------------------------------

The charge deck forced D = 1 for three clocks and then D = 0 for three, and held the virtual ground at a fixed voltage. On the extracted core the charge still moved by 0.13% from the second to the third clock of a run (tt, code 14). A run of equal bits sends the DAC's charge through VCMX in one direction and steps it by about 1 mV, and with the virtual ground fixed that step is a 3 nA error. In the modulator OTA1 holds the virtual ground on VCMA, which follows VCMX. The deck now alternates D from the first clock and holds the virtual ground at VCMA plus OTA1's measured offset, as OTA1 would. The charge then settles within 0.01% from the third clock, so the deck measures the third and fourth clocks, and it runs 30% shorter.

CI over 30 minutes
------------------

CI of commit bdfc97d took 1888 s, over the 30 minutes that CI may take. The whole-modulator overload
run (about 13 minutes) waits in signoff's queue behind the 40 trim runs, each of which ran up to five
charge decks of about 24 s. The tester's code search needs I_FS alone, to a small share of a 1% step,
so its decks now run gear at reltol 1e-4 and a 0.1 ns step; in a scratch run at tt (sample 1, code 13)
that deck gave I_FS 0.023% above the reltol 1e-5, 0.05 ns deck. Every figure judged by a row still
comes from the reltol 1e-5, 0.05 ns deck. The deck also sets its held state with alter in place of
alterparam and reset, which gave the same charges to six digits in the same scratch run and saves one
parse of the netlist.

The CI run of commit 644c8b9 still took 1811 s: the overload run started about 15 minutes in. The lighter tester deck did not shorten the queue enough, and the item stands open as ci_time.

The queue ahead of the overload run is the four dc runs (about 11 minutes each) and the 40 trim
runs; with eight cores the overload run starts once that work is spread over them. Three cuts came in
commit 6992b32. The charge deck measures the last two of three clocks, not of four: in a scratch run
at tt (sample 1, code 13) the first clock after the operating point was 0.26% off the third, and the
second was within 0.013% of the fourth; ``make convergence`` now covers this (table above). The
untrimmed I_FS, a printed figure with no limit, comes from the tester's deck at the corner, whose
I_FS was within 0.05% of the judged deck in the same convergence run; the trimmed I_FS and the offset
still come from the judged deck. The overload bench, at the tester's own supply and temperature,
takes I_FS from the tester's last reading in place of a second deck. Ten trim runs at tt took 9.5 CPU
minutes in place of 19 (``signoff sim`` before and after, 8 cores). ``make test`` also runs the tests
beside the sign-off in place of before it.

The CI run of commit 879eac3 (the benches of 6992b32) took 4721 s, on a machine slower than that of
the earlier runs: lscpu named an AMD EPYC of family 23, 8 cores at 2.0 GHz, and each
whole-modulator run took 36 to 48 minutes there, against about 11 minutes in the runs of earlier
commits. From the run folders of that CI run, its runs took 524 minutes in all: the eight dc runs
321, the 40 trim runs 148, the overload run 40, and every other bench 16. The nine whole-modulator
runs, whose length the specification's 32-cycle settle and 256-cycle window set, hold 361 of these
minutes. On that machine no order of the runs on 8 cores gives under 65 minutes, and since an
ngspice run takes one core, nine whole-modulator runs on eight cores put two of them end to end,
over 72 minutes.

The third cut, in commit f4c9a49, solves the charge and whole-modulator decks with KLU in place of
ngspice's default Sparse 1.3 (the noise deck keeps Sparse, which KLU breaks in .noise). In scratch
runs on that machine, four at a time, the charge deck of trim sample 1 at tt (code 13) took 25 s in
place of 30 with the same charges to six digits and the same 5283 time points, and the first 3 us of
the dc deck at tt took 145 s in place of 163 with the same number of time points and a mean supply
current within 0.0013%. Its bits differed from the first cycle on: DOUT was the same at the
operating point, and the two runs parted 3.05 ns in, during reset and before the first clock edge
(most likely a latch left balanced by the operating point; this was not traced further). From
there the two bit sequences part as those of any two start states do. ``signoff sim`` of trim at tt
with KLU printed the same figures as the CI run of 879eac3 in nine of ten samples; in sample 3 the
tester's deck gave I_FS 746.56 nA against 746.60 nA, and the judged figures were the same.

The CI run of commit f4c9a49, on the same slow machine, took 2941 s in place of 4721. Its runs took
323 minutes in all in place of 524: the eight dc runs 201 (22 to 28 minutes each), the 40 trim runs
84 and the overload run 27. The trim rows printed the same worst figures and ranges but for
dac_offset, whose worst sample (ss_hot, sample 7) gave -3.475 nA in place of -3.452 nA. Five of
the eight dc runs gave the same count; three moved by one bit of the 256 (ss_cold at
+300 nA, density 0.69922 in place of 0.70312; ss_cold at -375 nA, 0.24609 in place of 0.25000;
ss_hot at -375 nA, 0.25000 in place of 0.25391), and overload recovery took 67 cycles in place of
68. The worst figure of each density row is unchanged. CI is still over 30 minutes on that machine:
the second group of whole-modulator runs starts once the trim runs have freed four cores, 22 minutes
in, and ends 27 minutes later. The step cap of the whole-modulator deck (0.1 ns, which sets the size of
most of its steps) is the remaining lever, and needs its own convergence run of the
count before it moves.

Whole-modulator step
--------------------

The whole-modulator deck of the dc, dc_range, overload and v3_headroom rows ran gear with its step capped at 0.1 ns, and that cap had only been compared with 0.2 ns at tt. ``make convergence`` now also runs the dc bench's deck at +300 nA with its step halved and quartered (benches/converge_dc.py). Its first run, on 2026-12-23, used the cells of commit 457e8d2 (the comparator's earlier 1 by 0.15 um pair) and steps of 0.2, 0.1 and 0.05 ns, at each corner's tester code of that commit. It gave these figures.

.. list-table::
   :header-rows: 1

   * - Corner
     - Step
     - Density
     - V1 range (V)
     - V2 range (V)
     - V3 range (V)
     - CPU minutes
   * - tt, code 13
     - 0.2 ns
     - 0.69922
     - 0.8161 to 0.8667
     - 0.9558 to 1.1202
     - 0.6054 to 1.0201
     - 6.61
   * - tt
     - 0.1 ns
     - 0.70312
     - 0.8185 to 0.8667
     - 0.9563 to 1.1194
     - 0.6070 to 1.0244
     - 9.69
   * - tt
     - 0.05 ns
     - 0.69922
     - 0.8188 to 0.8660
     - 0.9561 to 1.1172
     - 0.6094 to 1.0227
     - 15.45
   * - ss_cold, code 2
     - 0.2 ns
     - 0.69922
     - 0.8214 to 0.8606
     - 0.9828 to 1.1091
     - 0.6546 to 0.9948
     - 6.63
   * - ss_cold
     - 0.1 ns
     - 0.69922
     - 0.8215 to 0.8607
     - 0.9817 to 1.1095
     - 0.6576 to 1.0017
     - 9.44
   * - ss_cold
     - 0.05 ns
     - 0.70312
     - 0.8214 to 0.8615
     - 0.9790 to 1.1121
     - 0.6522 to 1.0036
     - 15.14

Against the 0.1 ns run, 153 of the 256 bits differed at 0.05 ns at both corners, and 151 (tt) and 24 (ss_cold) at 0.2 ns. The bit sequence of a sigma-delta loop parts from any small change of its state, so the count is the figure to judge, and it moved by at most one bit of the 256 (0.0039) between any two steps, at both corners. One bit is the resolution of a 256-cycle density, so no step can show a move smaller than that, and the density rows keep a margin of at least four bits. V1 to V3 moved by at most 7 mV, against a V3 headroom of about 180 mV at tt (v3_headroom). We set the cap to 0.2 ns, which took 6.6 CPU minutes a run in place of 9.6 on this machine. ``make convergence`` now runs 0.2, 0.1 and 0.05 ns, the deck's own step halved twice.

Whole-modulator run cost
------------------------

In the CI run of commit c9e837e the nine whole-modulator runs and the 40 trim runs held most of CI's 178 CPU minutes. ngspice's ``rusage all`` after the tt dc deck showed where a run's time went: 100,156 accepted and 14,586 rejected time points, 388,603 iterations, and of the analysis time 65 to 72% in device load, 16 to 19% in matrix factoring and 5% in solving. Gear with the 0.2 ns print step as its largest step took many more points than the circuit needs between clock edges. The command benches' own ngspice runs also ran on ngspice's default of two threads, which shortens device load but costs more CPU, while signoff's deck benches run on one.

Four copies of the tt dc deck of commit c9e837e's cells (code 13, +300 nA), run side by side on 8 cores of an AMD EPYC of family 25 on 2026-12-23 with nothing else running, gave these figures (``/usr/bin/time`` around each ngspice run, and its ``rusage``).

.. list-table::
   :header-rows: 1

   * - Deck
     - CPU s
     - Wall s
     - Accepted and rejected points
     - Iterations
     - Density
   * - gear, largest step 0.2 ns, two threads (the deck of c9e837e)
     - 638
     - 322
     - 100,156 and 14,586
     - 388,603
     - 0.69922
   * - the same on one thread
     - 376
     - 378
     - 100,156 and 14,586
     - 388,603
     - 0.69922
   * - trapezoidal, xmu = 0.4, largest step 0.5 ns, two threads
     - 352
     - 178
     - 42,471 and 6,907
     - 206,573
     - 0.70312
   * - the same on one thread (the deck now)
     - 202
     - 203
     - 42,471 and 6,907
     - 206,573
     - 0.70312

The deck now takes 32% of the CPU time of the deck of c9e837e, and 63% of its wall time, with the same bits on one thread as on two. Its density is one bit of 256 above gear's (the target is 0.70062), and V1 to V3 moved by at most 8 mV. An earlier scratch run of the same four ways under heavy load (sixteen runnable processes on 8 cores) gave 933, 624, 589 (largest step 1 ns) and 509 s (with reltol = 2e-3), which is why only side-by-side runs are compared. Every command bench's ngspice run now has a .spiceinit of one thread in its run folder (benches/spice.py). A trim run at tt (one sample) then took 77 s of CPU: 12.5 s of block parameters for the tester's model at 27 C, 22.3 s of tester charge decks at codes 31 and 13, 5.2 s of model readings, 27.2 s of the judged charge deck at the held code, which dac_offset needs at reltol 1e-5, and 10.1 s of the untrimmed deck that ifs_untrimmed prints; every part feeds a row, so none was cut. Each bench's run folder keeps a cpu_seconds.txt with the CPU time of each simulation.

``make convergence`` then ran the new deck with its largest step halved and quartered (``signoff sim studies/crossings.toml converge_dc`` at tt and ss_cold on 2026-12-23, cells of commit c9e837e, extracted core).

.. list-table::
   :header-rows: 1

   * - Corner
     - Largest step
     - Density
     - V1 range (V)
     - V2 range (V)
     - V3 range (V)
     - CPU minutes
   * - tt, code 13
     - 0.5 ns
     - 0.70312
     - 0.8187 to 0.8659
     - 0.9554 to 1.1148
     - 0.6227 to 1.0308
     - 3.29
   * - tt
     - 0.25 ns
     - 0.70312
     - 0.8180 to 0.8651
     - 0.9578 to 1.1148
     - 0.6181 to 1.0191
     - 4.31
   * - tt
     - 0.125 ns
     - 0.70312
     - 0.8170 to 0.8658
     - 0.9550 to 1.1196
     - 0.6104 to 1.0247
     - 5.66
   * - ss_cold, code 2
     - 0.5 ns
     - 0.70312
     - 0.8187 to 0.8611
     - 0.9764 to 1.1257
     - 0.6370 to 1.0163
     - 3.70
   * - ss_cold
     - 0.25 ns
     - 0.70312
     - 0.8200 to 0.8599
     - 0.9806 to 1.1187
     - 0.6457 to 1.0045
     - 4.25
   * - ss_cold
     - 0.125 ns
     - 0.69922
     - 0.8218 to 0.8617
     - 0.9773 to 1.1135
     - 0.6537 to 1.0039
     - 5.77

The density moved by at most one bit of 256 between any two steps, as in the gear runs above, and V1 to V3 by at most 17 mV (V3's low end at ss_cold), against a V3 headroom of over 100 mV at every corner (v3_headroom). The three tt runs gave the same density; 152 bits of 256 changed on halving, as any small change of a sigma-delta loop's state does. We kept 0.5 ns. Every row was then rerun in CI (README, "Results").

Model record longer than the counter's window
---------------------------------------------

Once zanscr_counter was built into the model's binary, its testbench stopped on any record longer than the counter's 65,536-clock window. The counter bench runs the model for 110,000 clocks to get its stream, so the CI run of commit 3838b43 lost counter_bench, counter_reset and the fault that they catch. The counter now counts the first 65,536 bits of a longer record, a test checks exactly that, and the CI run of commit 4912b32 met all three.

Comparator noise deck step
--------------------------

The comparator noise deck takes the latch's integration time from a 2 ps transient of the cell. ``make convergence`` now runs it at 1 ps as well (benches/converge_blocks.py). On 2026-12-23 at tt and ss_cold (``signoff sim studies/crossings.toml converge_blocks``, cells of commit 48b6d9e) halving moved the integration time by at most 0.017 ps of 176 ps and the noise by at most 0.056 uV of 650 uV. Scratch copies of the CI run's decks at ss_hot and ff_hot moved them by as little.

Comparator offset missed by the clock-generator bench
-----------------------------------------------------

The clock-generator bench stepped V3 by only 50 mV about VCMB, while the comparator's 1 by 0.15 um pair gave up to 66 mV of offset (the offset deck, 10 samples at tt and ff_hot, sigma 34 mV). In one crossing sample at ff, 1.9 V, res and cap high, the latch then resolved the same way every clock and P2X never rose. The pair is now 4 by 0.3 um, for 7.7 mV sigma over the same 10 samples (-11.8 to +15.8 mV over the four corners), and the bench steps V3 by 300 mV. All 12 crossing samples of the clock-generator bench then measured a phase gap of at least 0.594 ns (``signoff sim studies/crossings.toml clockgen`` at the six crossings with 2 samples).

Kickback compensation with the larger pair
------------------------------------------

Scaling the compensating NMOS with the new pair (2.8 by 0.3 um) left 1.8 mV of systematic offset, and the comparator bench, which alternates 1 mV of overdrive, stopped toggling, so every delay measure failed. The pair draws 4.8 fC at evaluation but returns 4.1 fC at reset, so no width cancels both edges. design/size_comparator.py now picks the width that nulls the decision offset at the inputs' own impedances (1.9 um, within 0.12 mV at every corner). About 2 fC a clock edge remains on VCMB and V3, against under 0.1 fC with the old pair.

Model code 0 without charges
----------------------------

The first model kept the loaded trim code in a 5-bit signal that started at X. Verilator has only two states, so X became 0, and at code 0 the model never looked up its charges. DAC1 then gave no charge and the loop railed even at 100 nA. A model test of every code caught it, and the remembered code is now an integer that starts at -1.

Amplifier sweep too narrow at ff_hot
------------------------------------

The model's parameter deck swept each OTA's output by 1.0 V either way to find its limits. At 1.9 V the unloaded integrator-3 OTA still had a gain of about 1.7 at 1.85 V, so no limit was found and the model bench stopped. The sweep now runs 1.3 V either way, past both rails, and a sweep that finds no limit still fails.

Counter flow on a tight die
---------------------------

At 40% utilisation the counter's die was 71 um wide, and the pins on its edge broke the metal3 spacing to the VSS straps. Detailed routing took 339 s and 25 iterations to clear them, and the flow 6 minutes 45 s. The die is now 110 um with the core about 10 um inside each edge, and routing converges in 4 iterations (20 s, about 80 s for the whole flow on 2 cores).

Block transient decks without a halving run
-------------------------------------------

The clock-generator, comparator, comparator-offset and dac_rz decks run at a 10 ps step, and the model's DAC deck at 50 ps, with no recorded halving run. ``make convergence`` now runs each at half its step (benches/converge_blocks.py). Its run on 2026-12-23, at tt, ss_cold and ff_hot on the cells of commit 27695b2 (bias cell as then in the tree), moved each judged figure by far less than a tenth of its margin.

.. list-table::
   :header-rows: 1

   * - Figure
     - Largest move on halving
     - Limit and worst figure
   * - phase gap
     - -1.2 ps (ff_hot)
     - at least 0.5 ns, 0.649 ns at ff_hot
   * - comparator delay
     - +0.8 ps (ff_hot)
     - at most 2 ns, 0.636 ns at ss_cold
   * - comparator offset
     - 0 (the deck resolves 0.24 mV)
     - within 30 mV
   * - dac_rz mismatch
     - +0.0045% (ff_hot)
     - within 2%, -1.28% at ss_cold
   * - model's DAC2 and DAC3 charges
     - 0.62% of DAC2's charge with D = 0 (tt), at most 0.3% of the others
     - no row of their own, and the model's SNDR keeps about 11 dB of margin

Common bias error from the sink's drain
---------------------------------------

With the mirrors first drawn as separate units, every bias output still read the same error before any mismatch (-0.97% at ss_cold, +1.11% at ff_hot), and the 10-sample rows missed 2% at ss_cold (-2.1 to -2.3% with PMOS units of 2 by 16, 2 by 20 and 3 by 20 um). The NMOS sink's drain sits at pref (0.57 V at ss_cold, 0.91 V at ff_hot) while the master's sits at IBIAS (0.71 and 0.64 V), and with the channel-length modulation of the L = 8 um NMOS that gave -0.48% at ss_cold. The L = 4 um PMOS added about 1.1% a volt over the 0.4 to 1.0 V pins. We cascoded every PMOS output from a separate 2.5 uA branch and self-cascoded the NMOS master and sink (bench runs with 10 samples at the four corners).

Self-cascode in triode
----------------------

Standard-threshold upper devices in the NMOS self-cascodes left the lower devices at 0.12 V of Vds, in triode, and a 1.1 mV drain difference between master and sink still gave -0.56%. Low-threshold upper devices of w = 16, l = 4 um keep the lower ones saturated (0.22 V against a Vdsat of 0.19 V at ss_cold), and the common error fell to -0.09%.

Mirror mismatch that did not fall with width
--------------------------------------------

In strong inversion at a fixed current, a mirror's current mismatch falls with its length, not with its area, so wider PMOS units did not help. The unit is now w = 1, l = 20 um (0.87% a unit). The unit cannot grow longer or narrower without the sink being checked again, because pref sits at 0.39 V at ss_cold.

Bias units that doubled the modulator's CPU time
------------------------------------------------

The first bias cell with its own mismatch drew every one of its 227 PMOS units as a separate instance, in groups of five under a subcircuit of our own. Its 10-sample rows were met (-0.92% at ss_cold), but the whole-modulator runs of the CI run of commit 3d87d79 took about 11.4 CPU minutes in place of 6.6, and CI took 2105 s. The first 3 us of the dc deck at tt took 227 s with those units, 106 s with one device a branch and 116 s with the earlier m-only cell, three runs at a time on this machine (scratch copies of that run's deck). The kit's mismatch term divides by sqrt(l w mult), so each branch is now one device with m and mult both set to its unit count, which draws the mismatch of the branch's whole area in one device. Over the same 10 samples the worst output was then -1.03% (ss_cold, sample 2), with an ID2 sigma of 0.37%, as the unit sigma over sqrt(5) predicts.

Bias start-up deck ringing with the trapezoidal rule
----------------------------------------------------

The first run of benches/bias_startup.sp at tt, on the schematic, used ngspice's default trapezoidal rule, and IB1 rang from one 10 ns step to the next by 0.7 to 1% of its value up to the end of the 10 us run. Its mean over the last 2 us was right (9.9957 uA, as with Gear), but the ringing held the error near 1%, so the 1% time read 3.44 us. With the Gear method the ringing is gone (IB1 moves by less than 1e-7 of its value from 8 to 10 us) and the time reads 2.817 us. At tt the deck's 10 ns step moved it by 0.7 ns against a 1 ns step, and ``make convergence`` now runs the deck at half its step.
