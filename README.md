# zanscr

zanscr is a current-input continuous-time sigma-delta modulator, a hard macro in SKY130 with 1.8 V devices, for the readout channel of an electrochemical multi-electrode sensor. An electrode current of up to 750 nA drives the first integrator's virtual ground directly, and a third-order single-bit CIFB loop at 20 MHz balances it with feedback charge over a 100 kHz band (OSR 100). The first feedback DAC is a switched-capacitor-resistor (SCR) DAC, so full scale is a charge of about (C_R + Cp/2)·V_FS per clock, where Cp is each plate's parasitic, and V_FS carries a 5-bit production trim of full scale. The macro runs from 1.7 to 1.9 V and 0 to 85 C. A ones counter, zanscr_counter, turns the bit stream into the number that the tester reads, and a real-number SystemVerilog model of the loop, whose parameters are measured from block runs at each corner, gives the figures that transistor runs are too long for. The datasheet is doc/datasheet.rst.

## Block diagram

```
 electrode                  VREF (1.2 V)   TRIM[4:0]
 5 pF || 10 MOhm              |              |
     |                  +-----v--------------v-----+
     |                  |        ref_ladder        |---- VCMX, VCMA, VCMB
     |                  +------------+-------------+
     |                               | VH, VL
     |   +---------------------------v--------+
 IIN +-->| zanscr_core: OTA1, C_I, SCR-DAC    |--V1--> int_rc --V2--> int_rc --V3--> comparator --Q--+
         +---------------^--------------------+        ^ VG2           ^ VG3          ^ PC            |
                         | P1, P2D, P2X, P2DL, P2XL    |               |              |               |
                         |                          dac_rz          dac_rz            |               v
                         +-----------------------------+---------------+---------- clockgen <--- CLK, RST
                                                                                       |
 IBIAS (10 uA) --> bias --> OTA and DAC currents                                       +--> DOUT --> zanscr_counter
```

A positive input current ramps V1 down, V2 up and V3 down, and D = 1 when V3 is below VCMB. For D = 1 the SCR-DAC removes C_R·V_FS from the first virtual ground, DAC2 injects into VG2 and DAC3 pulls from VG3, so the ones density is 0.5 + I/(2·I_FS). The quantizer decides on the rising edge of CLK, every DAC acts in the second half of the clock, and DOUT is read on the falling edge of CLK.

## Results

Every figure below comes from one run of `.ci/run` in a clean clone of commit 4912b32 on 2026-12-23, with an empty HOME and a copy of the specification's folder beside it (`signoff run` on both configurations, 8 cores). zanscr ended SIGNOFF OPEN, with idle_spur as the one open row (signoff/pending), and zanscr_core SIGNOFF PASS. zanscr_core is simulated from its extracted layout in every row that uses it, with C-only parasitics, and the other blocks from their schematics with estimated wire loads. signoff labels a row "met on the schematic" whenever any block of its bench is a schematic, so the Source column says which blocks are extracted and which figures come from the model. The worst value over the row's corners and samples is given, with where it occurred.

| Row | Limit | Worst | Where | Source |
|---|---|---|---|---|
| dc_density_tt, ones density error at +300 nA | within +-0.02 | +0.0025 | tt, code 13 | extracted core, other blocks schematic |
| dc_density, the same at every corner | within +-0.02 | +0.0074 | ss_hot, code 2 | extracted core, other blocks schematic |
| dc_range, the same at +375 nA and -375 nA | within +-0.02 | +0.0043 | ss_hot, +375 nA | extracted core, other blocks schematic |
| power | at most 4 mW | 1.01 mW | tt | extracted core, other blocks schematic |
| ifs_trimmed, 10 mismatch samples | within +-1.5% | -0.69% | ss_cold, sample 9 | tester's procedure on the model through zanscr_counter, code checked on the extracted core with ladder, clock and bias schematic |
| ifs_untrimmed, printed | none | -10.8% to +15.3% | all corners | extracted core, ladder, clock and bias schematic |
| dac_offset, 10 samples at the tester's code | within +-8 nA | -4.52 nA | ss_hot, sample 10 | extracted core, ladder, clock and bias schematic |
| trim_step | at most 1.0% | 0.989% | ss_hot, sample 2 | schematic |
| trim_span_down | at most -15% | -15.08% | tt, sample 6 | schematic |
| trim_span_up | at least 15% | 15.09% | tt, sample 6 | schematic |
| noise, estimate from .noise plus the SCR-DAC's sampled kT/C | at most 250 pA | 79 pA | ss_hot | extracted |
| loop1_ugf, normal mode | at least 15 MHz | 20.9 MHz | ff_hot | extracted |
| loop1_pm, normal mode | at least 55 deg | 62.0 deg | ss_cold | extracted |
| core_loop_pm, the core alone | at least 55 deg | 62.0 deg | ss_cold | extracted |
| loop2_pm | at least 55 deg | 70.2 deg | tt | schematic |
| loop3_pm | at least 55 deg | 70.4 deg | tt | schematic |
| sndr, -6 dBFS, 100 kHz band | at least 58 dB | 69.5 dB | ss_hot | model, parameters from the extracted core and schematic blocks |
| model_agreement, model less transistor density at +300 nA | within +-0.016 | -0.0078 (two bits of 256) | ss_hot and ff_hot | model against extracted core, other blocks schematic |
| dynamic_range (stretch) | at least 66 dB | 73.9 dB | ss_hot | model |
| overload_recovery (stretch) | at most 100 cycles | 68 cycles | tt | extracted core, other blocks schematic |
| idle_spur, largest in-band idle tone from -3 to +3 nA of net input (project row, not met) | at most -90 dBFS | -72.5 dBFS | ss_hot, +3 nA, 80.0 kHz | model |
| counter_bench, failures against the model | 0 | 0 | | counter RTL in Icarus, model bit stream |
| counter_reset, unknown outputs after reset | 0 | 0 | | counter RTL in Icarus |
| flow_setup, slow and fast corners, 5% derate | at least 0 | +13.71 ns | slow | routed counter |
| flow_hold | at least 0 | +0.102 ns | fast | routed counter |
| flow_routing | 0 violations | 0 | | routed counter |
| ota1_offset, 10 samples | within +-1.5 mV | +1.38 mV | ff_hot, sample 8 | schematic |
| comparator_offset, 10 samples | within +-30 mV | +15.7 mV | ss_hot, sample 4 | schematic |
| v3_headroom, V3 inside integrator 3's linear range with the 30 mV offset bound | at least 0 | 118 mV | ff_hot | extracted core, other blocks schematic |
| v3_headroom_range, the same at +-375 nA | at least 0 | 106 mV | ss_hot, -375 nA | extracted core, other blocks schematic |
| comparator_delay | at most 2 ns | 0.64 ns | ss_cold | schematic |
| phase_gap | at least 0.5 ns | 0.65 ns | ff_hot | schematic |
| dac_rz_match | within +-2% | -1.28% | ss_cold | schematic |
| bias_low, bias_high, 10 samples | within +-2% | -1.03%, -0.53% | ss_cold, sample 2 | schematic |

The tester's procedure picked code 13 at tt, 2 at both ss corners and 27 at ff_hot, and 1, 2, 13, 14, 26 or 27 for the 40 mismatch samples. Four readings (13.2 ms of test time) settled 38 of the 40 parts and two took six (19.7 ms). The model's SNDR at -6 dBFS was 71.3, 70.5, 69.5 and 71.1 dB at tt, ss_cold, ss_hot and ff_hot, and 78.5 to 85.4 dB with its noise off. Its largest idle tone near zero net input was -77.7, -74.3, -72.5 and -84.5 dBFS at the same corners, always at +-3 nA near 80 kHz, against the project's -90 dBFS. The first-integrator loop with a 10 pF electrode, printed on the extracted core, had a unity gain of 13.5 to 18.5 MHz and a phase margin of at least 72.1 deg. I_FS at ten codes strayed at most 0.19% from the tester's step law through code 31 (tt, code 0). The loop1 bench also prints the reset-mode margin, at least 61.3 deg at every corner. All three planted faults were caught. The figures of the design failures and the crossings name their own runs.

`signoff run --release` was not run on this commit, because idle_spur stands open. The open items, which CI prints, are in signoff/pending. The datasheet is doc/datasheet.rst, the design review is in doc/design_review.rst, the design failures met so far are in doc/failures.rst, and the runs at the crossings of the specification's ranges are in doc/crossings.rst.

## SCR-DAC

C_R is two 62.5 fF units connected one each way round, so that its plates A and B carry the same parasitics. In phi1 plate A is charged to VH and plate B to VL, a pair of ladder taps at VCMX + V_FS/2 and VCMX - V_FS/2 that move apart by one unit each per trim code. In phi2 one plate goes to VCMX and the other through R_R to the virtual ground, and the bit chooses which. Both plates then swing symmetrically about 0.9 V, so their parasitics add gain but no offset at any code. The VCMX-side gates reach VCMX through a twin of R_R and turn off about 2 ns before the R_R-side gates, so the channel charge of the R_R-side gate returns through R_R to the virtual ground that gave it, and the two gate pairs see the same impedances, which keeps their charges in balance over process and temperature. The phi1 gates are equal transmission gates on both plates, which keeps their charge out of the full scale. The design failures note gives the runs behind each of these choices.

## Model

model/zanscr_model.sv is a real-number model of the loop that Verilator builds once (`make model`), advancing one clock at a time with the continuous-time states integrated in fixed sub-steps. Integrator 1 follows C_I·dV1/dt = -(I_in - I_el - I_dac1), with OTA1's gain, bandwidth and output limits and the electrode's 5 pF and 10 MOhm. Integrators 2 and 3 are active-RC stages with their own R, C, gain, output limits and gain against swing. DAC1 delivers the charge per clock Q(D=1) or Q(D=0) of the trim code that is set, as a pulse that decays with R_R·C_R, and DAC2 and DAC3 are half-clock return-to-zero currents. The quantizer carries its offset. Noise, when it is on, is drawn from one seed: a white input current sized from the noise bench's .noise figure, a charge of variance 2kT·C_R on DAC1 each clock, a white current into each of VG2 and VG3, and a fresh offset at each decision of the quantizer. The last three stand in for the dither that integrators 2 and 3 and the comparator give the loop in silicon. ngspice's transient noise cannot be seeded, so each is an estimate from .noise at a held operating point: benches/comparator_noise.sp takes the input pair and tail as they sit during the latch's integration time T (from a transient of the cell) and integrates the input-referred density to 1/(2T); benches/int_noise.sp takes each integrator's input-referred current at its virtual ground in phi1 and in phi2 with either bit, weighted by the time in each phase, and gives the white density that puts the same share into the band once shaped by the loop (f^2 for integrator 2, f^4 for integrator 3).

Every parameter is measured by benches/model_params.py from block decks at the corner (and, for the tester, at 27 C and 1.8 V of the same mismatch sample): C_I, C2, C3, R2, R3 and C_R from the kit's devices, the three OTAs' gain, bandwidth and output ranges, the two return-to-zero DACs in both directions, the comparator's offset, the three noise figures and the core's charge per clock at each code that is run. The model bench prints SNDR for a -6 dBFS sine at 20.4 kHz over 2^16 clocks and the dynamic range from an amplitude sweep, in the 100 kHz band. The record's mean is taken out before its Hann window and the band starts at 916 Hz, the first bin clear of the window's DC lobe. The dc bench runs the model at its own input, code, settle and window, with noise off, and prints the model's density less the transistors'. The idle bench (benches/idle.py) runs the model at DC net inputs from -3 to +3 nA in 0.25 nA steps, the part's own DAC offset taken out, 2^16 clocks each with noise on, and prints the largest in-band bin over its local floor in dBFS (idle_spur).

The model's Verilator binary holds zanscr_counter as well. Each run starts it with START at the first bit of the record and WINDOW set to the record's length less one (65,535 for a longer record, whose first 65,536 bits it counts), and prints DONE and COUNT once the record is over, which is the tester's reading; the bit stream is written beside it for the spectrum benches.

## Ones counter

rtl/zanscr_counter.sv captures DOUT on the falling edge of CLK and counts its ones over a window of 1 to 65,536 clocks after a START pulse, then holds a 17-bit COUNT and raises DONE. Its ports are in the datasheet. The tester's readings come from COUNT (see the trim procedure). A self-checking testbench (tests/counter/) runs it on the model's bit stream and compares every count with the model's own ones, its reference, for windows of 1, 2, 3, 7, 256 and 65,536 clocks, back to back, restarted and of random lengths. An Icarus test with every other input unknown fails on any unknown output after reset. benches/flow.py runs the PDK's stock OpenROAD flow on it (sky130hd, 20 MHz, slow and fast Liberty corners, 5% derate).

## Trim procedure

tester/trim.py trims a part at 27 C and 1.8 V. It sets code 31, and at +375 nA and at -375 nA gives a START with WINDOW = 65,535 after a 256-clock settle and reads COUNT once DONE is high, and takes I_FS = 375 nA/(d+ - d-), in which the offset cancels. The code follows from the ladder's step law, the part is read again at that code, and the procedure moves one code where the step law from that reading puts a neighbour nearer 750 nA. A reading with DONE low, an unknown or garbled COUNT, or one that is missing, saturated or wrongly signed stops it with an error. In the trim bench the part is the model with that mismatch sample's parameters at 27 C and 1.8 V, read through the zanscr_counter inside the model's binary (benches/tester_part.py), and the chosen code is then checked on the extracted core's charge per clock at the corner's own temperature and supply. The dc, overload and model benches take their code from the same procedure.

## Drawn core

The first integrator and the SCR-DAC (zanscr_core) are drawn by layout/zanscr_core.py, which places and wires device cells drawn by the PDK's own Magic generators. C_R and C_I share one 7 by 7 array of 62.5 fF units. The two C_R units sit in the middle row on either side of the centre, the second turned by 180 degrees, and the gates of plate B are those of plate A turned by 180 degrees about the array centre, so that both plates see the same wiring. The seven dummy units have both plates on VSS. The OTA1 input pair and mirror are common-centroid (ABBA over BAAB). doc/zanscr_core_layout.png shows the layout.

signoff/zanscr_core.toml checks the core alone with KLayout's deck and Magic's full rules, netgen LVS and Magic's extraction, and runs the loop1 bench on the extracted netlist at every corner. A planted fault that leaves eight C_I top plates unconnected is caught by LVS. signoff/zanscr.toml simulates the same extracted netlist in place of the core's schematic, which carries no estimated wire loads. The figures below come from the CI run of commit 2a2a613 (SIGNOFF PASS for the core), all from the extracted layout, and the capacitances from `signoff extract` of the same commit. The layout has not changed since, and the CI run of commit 4912b32 gave the same loop1 figures.

| Figure | tt | ss_cold | ss_hot | ff_hot |
|---|---|---|---|---|
| loop1 unity gain, normal mode (MHz) | 26.5 | 31.0 | 24.2 | 20.9 |
| loop1 phase margin, normal mode (deg), core_loop_pm | 67.3 | 62.0 | 67.8 | 65.7 |
| loop1 phase margin, reset mode (deg) | 65.1 | 61.5 | 66.4 | 61.3 |

| Figure | Value |
|---|---|
| DRC errors (KLayout and Magic) | 0 |
| LVS | 81 devices and 21 ports match |
| Cell area | 17,590 um2 |
| Extracted wiring capacitance | 1186 fF |
| Plate A wiring to every net but plate B | 17.91 fF |
| Plate B wiring to every net but plate A | 17.84 fF |
| Wiring between the plates, in parallel with C_R | 6.51 fF |
| IIN wiring, of which 159 fF to V1 | 259 fF |
| V1 wiring | 379 fF |

## Ports

| Port | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.7 to 1.9 V |
| IIN | analog input | electrode current, positive into the pin, held at about 0.9 V |
| VREF | analog input | 1.200 V bench reference, about 0.3 mA |
| IBIAS | analog input | 10 uA master bias into a diode-connected NMOS |
| CLK | input | 20 MHz, 50% duty |
| RST | input | active high, resets the three integrators, and must be held high for at least 3 us after VDD and IBIAS are present, as a window read before then is not valid |
| TRIM0 to TRIM4 | input | V_FS code, static, TRIM4 the MSB; code 31 gives the largest full scale |
| DOUT | output | bit, changes after CLK rises, read on the falling edge of CLK |

The ports of the ones counter zanscr_counter are in the datasheet.

## Sign-off

The project needs the sign-off command `signoff`, which is installed on the design machines and is not part of this repository. `signoff run signoff/zanscr.toml` runs every bench of the configuration at the corners of the specification, with fixed-seed mismatch where a row asks for it, and holds each figure to its limit. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the list of open items in signoff/pending, which CI prints. The counter and flow benches have no analog corner and run once, and the model bench and the dc bench build nothing: both run the model binary that `make model` built before the sign-off, with parameters that they measure themselves. The locked rows are in signoff/zanscr.limits.toml, an exact copy of the specification's lock. The drawn core has its own configuration, signoff/zanscr_core.toml, with its locked rows in signoff/zanscr_core.limits.toml.

## Running

| Command | What it does |
|---|---|
| `make` | the main job: set-up, then the dc bench and the model's spectrum at the typical corner |
| `make setup` | the Python packages in requirements.txt, Verilator and Icarus from Debian where the machine has none, and a check for the tools that come with the design machines |
| `make test` | the test command: the core layout and the model, then gm/ID tables, loop design and pytest beside `signoff run` whole on each configuration, then the open items |
| `make model` | the model binary in build/model |
| `make tables`, `make loop` | the gm/ID tables in build/gmid and the loop design values |
| `make layout` | the device cells from Magic's generators, then build/gds/zanscr_core.gds |
| `make layout-png` | the picture of the core layout in doc/, with KLayout |
| `make plots` | the datasheet's plots in doc/, from the run folders of the last `make test` |
| `make convergence` | outside CI: the charge-per-clock deck at three steps, with one clock more, and the tester's lighter deck, at ss and ff, 1.7 V, 0 C; the whole-modulator deck at three steps at tt and ss_cold; and the block transient decks at half their steps |
| `make crossings` | outside CI: every block bench and the whole modulator at the crossings of the specification's ranges (studies/crossings.toml) |

CI is `.ci/run`, which runs `make setup` and then `make test` under /usr/bin/time. The design machines carry ngspice, Magic, netgen, KLayout, Yosys, OpenROAD with its flow under FLOW_HOME, the SKY130 PDK under PDK_ROOT and `signoff`, which no package registry serves, so set-up checks for them and stops if one is missing.

The CI run of commit 4912b32, from a clean clone with an empty HOME, took 1289 s (21.5 minutes) on 8 cores of an AMD EPYC of family 25 (as lscpu named it) and 135 CPU minutes (7912 s user and 216 s system, from /usr/bin/time around `make test`), within the 30 minutes that CI aims at. The CI run of commit f54b281 had taken 1724 s and 178 CPU minutes on the same machine kind. The cut came from the whole-modulator deck (the trapezoidal method with a 0.5 ns largest step) and from running every ngspice run of the command benches on one thread, which together took the tt dc deck from 638 to 202 s of CPU side by side (doc/failures.rst, "Whole-modulator run cost"); a whole-modulator run simulated 3.4 to 4.0 us a CPU minute in this CI run. The idle bench at four corners is new in this run. The CI run of commit 58aff45, made the same way on 8 cores of the project's slower machine kind (an AMD EPYC of family 23), took 1800 s (30.0 minutes) and 195 CPU minutes (11,541 s user and 183 s system), at the 30 minutes that CI aims at.

`make`, run as a new user would in a clean clone of commit 5709249 with an empty HOME, set up what it needs, built the layout and the model, and printed the dc bench's rows (density error -0.00141, power 1.0067 mW, model difference +0.00391) and the model's (SNDR 70.91 dB, DR 76.73 dB) at tt, with exit status 0. It took 20 minutes, beside a whole `signoff run` on the same 8 cores.

## Repository

| Folder | Contents |
|---|---|
| cells/ | one hand-written SPICE subcircuit a block, and the top level zanscr.spice |
| design/ | gm/ID and delay tables made in ngspice, sizing scripts that print the netlists' sizes, and the loop design |
| benches/ | ngspice decks and the command benches in Python (whole modulator, charge per clock, trim, model, counter, flow, step convergence) |
| model/ | the real-number SystemVerilog model and its testbench top |
| rtl/ | the ones counter |
| flow/ | the counter's OpenROAD flow configuration, constraints and timing script |
| tester/ | the tester's trim procedure |
| layout/ | the gdstk script that draws zanscr_core, and the script that renders its picture |
| signoff/ | the sign-off configurations, the locked limits and the open items |
| tests/ | pytest tests of the measurement code, the counter's testbenches in tests/counter/, test inputs in tests/cases/ and planted faults in tests/faults/ |
| doc/ | datasheet, design review, design failures, the crossings, the plots and their script, and the picture of the core layout |
| studies/ | the configuration of the runs outside CI, at the crossings and for the step convergence |
