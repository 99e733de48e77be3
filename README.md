# zanscr

zanscr is a current-input continuous-time sigma-delta modulator, a hard macro in SKY130 with 1.8 V devices, for the readout channel of an electrochemical multi-electrode sensor. An electrode current of up to 750 nA drives the first integrator's virtual ground directly, and a third-order single-bit CIFB loop at 20 MHz balances it with feedback charge over a 100 kHz band (OSR 100). The first feedback DAC is a switched-capacitor-resistor (SCR) DAC, so full scale is a charge of about (C_R + Cp/2)·V_FS per clock, where Cp is each plate's parasitic, and V_FS carries a 5-bit production trim of full scale. The macro runs from 1.7 to 1.9 V and 0 to 85 C.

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
 IBIAS (10 uA) --> bias --> OTA and DAC currents                                       +--> DOUT
```

A positive input current ramps V1 down, V2 up and V3 down, and D = 1 when V3 is below VCMB. For D = 1 the SCR-DAC removes C_R·V_FS from the first virtual ground, DAC2 injects into VG2 and DAC3 pulls from VG3, so the ones density is 0.5 + I/(2·I_FS). The quantizer decides on the rising edge of CLK, every DAC acts in the second half of the clock, and DOUT is read on the falling edge of CLK.

## SCR-DAC

C_R is two 62.5 fF units connected one each way round, so that its plates A and B carry the same parasitics. In phi1 plate A is charged to VH and plate B to VL, a pair of ladder taps at VCMX + V_FS/2 and VCMX - V_FS/2 that move apart by one unit each per trim code. In phi2 one plate goes to VCMX and the other through R_R to the virtual ground, and the bit chooses which. Both plates then swing symmetrically about 0.9 V, so their parasitics add gain but no offset at any code. The VCMX-side gates reach VCMX through a twin of R_R and turn off about 2 ns before the R_R-side gates, so the channel charge of the R_R-side gate returns through R_R to the virtual ground that gave it, and the two gate pairs see the same impedances, which keeps their charges in balance over process and temperature. The phi1 gates are equal transmission gates on both plates, which keeps their charge out of the full scale. The design failures note gives the runs behind each of these choices.

## Results

Every figure below comes from one run of `.ci/run` in a clean clone of commit f4c9a49 on 2026-12-22 (`signoff run` on both configurations, 8 cores). zanscr_core is simulated from its extracted layout in every row, with C-only parasitics, and the other blocks from their schematics with estimated wire loads. signoff labels a row "met on the schematic" whenever any block of its bench is a schematic, so the Source column below says which blocks are extracted. The model rows are not measured because the model is not built yet. The worst value over the row's corners and samples is given, with where it occurred.

| Row | Limit | Worst | Where | Source |
|---|---|---|---|---|
| dc_density_tt, ones density error at +300 nA | within +-0.02 | +0.0025 | tt, code 13 | extracted core, other blocks schematic |
| dc_density, the same at every corner | within +-0.02 | +0.0035 | ss_hot, code 2 | extracted core, other blocks schematic |
| dc_range, the same at +375 nA and -375 nA | within +-0.02 | +0.0043 | ss_hot, +375 nA | extracted core, other blocks schematic |
| power | at most 4 mW | 1.00 mW | tt | extracted core, other blocks schematic |
| ifs_trimmed, 10 mismatch samples | within +-1.5% | -0.64% | ss_cold, sample 6 | extracted core, ladder, clock and bias schematic |
| ifs_untrimmed, printed | none | -11.1% to +15.4% | all corners | extracted core, ladder, clock and bias schematic |
| dac_offset, 10 samples at the tester's code | within +-8 nA | -3.48 nA | ss_hot, sample 7 | extracted core, ladder, clock and bias schematic |
| trim_step | at most 1.0% | 0.989% | ss_hot, sample 2 | schematic |
| trim_span_down | at most -15% | -15.08% | tt, sample 6 | schematic |
| trim_span_up | at least 15% | 15.09% | tt, sample 6 | schematic |
| noise, estimate from .noise plus the SCR-DAC's sampled kT/C | at most 250 pA | 79 pA | ss_hot | extracted |
| loop1_ugf, normal mode | at least 15 MHz | 20.9 MHz | ff_hot | extracted |
| loop1_pm, normal mode | at least 55 deg | 62.0 deg | ss_cold | extracted |
| core_loop_pm, the core alone | at least 55 deg | 62.0 deg | ss_cold | extracted |
| loop2_pm | at least 55 deg | 70.2 deg | tt | schematic |
| loop3_pm | at least 55 deg | 70.4 deg | tt | schematic |
| overload_recovery (stretch) | at most 100 cycles | 67 cycles | tt | extracted core, other blocks schematic |
| ota1_offset, 10 samples | within +-1.5 mV | +1.38 mV | ff_hot, sample 8 | schematic |
| comparator_delay | at most 2 ns | 1.10 ns | ss_cold | schematic |
| phase_gap | at least 0.5 ns | 0.65 ns | ff_hot | schematic |
| dac_rz_match | within +-2% | -1.28% | ss_cold | schematic |
| bias_low, bias_high | within +-2% | -0.97%, +1.11% | ss_cold, ff_hot | schematic |
| sndr, model_agreement, dynamic_range | see the lock | not measured | | model not built |
| counter_bench, counter_reset, flow_setup, flow_hold, flow_routing | see the lock | not measured | | counter not built |

The loop1 bench also prints the reset-mode margin, which was at least 61.3 deg at every corner in the same run. In the dc bench's charge-per-clock runs the DAC offset at the trimmed code was between -1.65 nA (ss_hot) and +2.05 nA (ff_hot), and the tester picked code 13 at tt, 2 at both ss corners and 27 at ff_hot. The tightest binding margins are trim_step (0.011% under its limit) and the trim spans (0.08%), which trade against each other through the nominal step of 0.978%.

The open items, which CI prints, are in signoff/pending. The design review is in doc/design_review.rst, the design failures met so far are in doc/failures.rst, and the runs at the crossings of the specification's ranges are in doc/crossings.rst.

## Drawn core

The first integrator and the SCR-DAC (zanscr_core) are drawn by layout/zanscr_core.py, which places and wires device cells drawn by the PDK's own Magic generators. C_R and C_I share one 7 by 7 array of 62.5 fF units. The two C_R units sit in the middle row on either side of the centre, the second turned by 180 degrees, and the gates of plate B are those of plate A turned by 180 degrees about the array centre, so that both plates see the same wiring. The seven dummy units have both plates on VSS. The OTA1 input pair and mirror are common-centroid (ABBA over BAAB). doc/zanscr_core_layout.png shows the layout.

signoff/zanscr_core.toml checks the core alone with KLayout's deck and Magic's full rules, netgen LVS and Magic's extraction, and runs the loop1 bench on the extracted netlist at every corner. A planted fault that leaves eight C_I top plates unconnected is caught by LVS. signoff/zanscr.toml simulates the same extracted netlist in place of the core's schematic, which carries no estimated wire loads. The figures below come from the CI run of commit 2a2a613 (SIGNOFF PASS for the core), all from the extracted layout, and the capacitances from `signoff extract` of the same commit.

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
| RST | input | active high, resets the three integrators |
| TRIM0 to TRIM4 | input | V_FS code, static, TRIM4 the MSB; code 31 gives the largest full scale |
| DOUT | output | bit, changes after CLK rises, read on the falling edge of CLK |

## Sign-off

The project needs the sign-off command `signoff`, which is installed on the design machines and is not part of this repository. `signoff run signoff/zanscr.toml` runs every bench of the configuration at the corners of the specification, with fixed-seed mismatch where a row asks for it, and holds each figure to its limit. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the list of open items in signoff/pending, which CI prints. The locked rows are in signoff/zanscr.limits.toml, an exact copy of the specification's lock. The drawn core has its own configuration, signoff/zanscr_core.toml, with its locked rows in signoff/zanscr_core.limits.toml.

## Running

| Command | What it does |
|---|---|
| `make` | the dc bench at the typical corner, printing the ones density |
| `make test` | the test command: gm/ID tables, loop design, pytest, the core layout, then `signoff run` whole on each configuration, then the open items |
| `make tables`, `make loop` | the gm/ID tables in build/gmid and the loop design values |
| `make layout` | the device cells from Magic's generators, then build/gds/zanscr_core.gds |
| `make layout-png` | the picture of the core layout in doc/, with KLayout |
| `make convergence` | outside CI: the charge-per-clock deck at three steps, with one clock more, and the tester's lighter deck, at ss and ff, 1.7 V, 0 C |
| `make crossings` | outside CI: every block bench and the whole modulator at the crossings of the specification's ranges (studies/crossings.toml) |

CI is `.ci/run`, which installs the Python packages in requirements.txt and calls `make test`. The design machines carry ngspice, Magic, netgen, KLayout, the SKY130 PDK under PDK_ROOT and `signoff`, which no package registry serves, so CI checks for them and stops if one is missing.

The CI run of commit f4c9a49, from a clean clone with an empty HOME, took 2941 s (49 minutes) on 8 cores, over the 30 minutes that CI aims at. It ran on a machine much slower than that of the earlier runs (an AMD EPYC of family 23 at 2.0 GHz, as lscpu named it), on which each whole-modulator run took 22 to 28 minutes; the CI run of commit 2a2a613, on a faster machine, took 28.5 minutes. The nine whole-modulator runs (dc at four corners, dc_range at four points and overload) hold most of the time, and with eight cores two of them run end to end. This stands open in signoff/pending as ci_time, with the cuts made so far in doc/failures.rst.

## Repository

| Folder | Contents |
|---|---|
| cells/ | one hand-written SPICE subcircuit a block, and the top level zanscr.spice |
| design/ | gm/ID and delay tables made in ngspice, sizing scripts that print the netlists' sizes, and the loop design |
| benches/ | ngspice decks and the command benches in Python (whole modulator, charge per clock, trim, step convergence) |
| layout/ | the gdstk script that draws zanscr_core, and the script that renders its picture |
| signoff/ | the sign-off configurations, the locked limits and the open items |
| tests/ | pytest tests of the measurement code, test inputs in tests/cases/ and planted faults in tests/faults/ |
| doc/ | design review, design failures, the crossings and the picture of the core layout |
| studies/ | the configuration of the runs outside CI, at the crossings and for the step convergence |
