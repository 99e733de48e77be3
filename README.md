# zanscr

zanscr is a current-input continuous-time sigma-delta modulator, a hard macro in SKY130 with 1.8 V devices, for the readout channel of an electrochemical multi-electrode sensor. An electrode current of up to 750 nA drives the first integrator's virtual ground directly, and a third-order single-bit CIFB loop at 20 MHz balances it with feedback charge over a 100 kHz band (OSR 100). The first feedback DAC is a switched-capacitor-resistor (SCR) DAC, so full scale is a charge C_R·V_FS per clock, and V_FS carries a 5-bit production trim of full scale. The macro runs from 1.7 to 1.9 V and 0 to 85 C.

## Block diagram

```
 electrode                  VREF (1.2 V)   TRIM[4:0]
 5 pF || 10 MOhm              |              |
     |                  +-----v--------------v-----+
     |                  |        ref_ladder        |---- VCMX, VCMA, VCMB
     |                  +------------+-------------+
     |                               | VTAP
     |   +---------------------------v--------+
 IIN +-->| zanscr_core: OTA1, C_I, SCR-DAC    |--V1--> int_rc --V2--> int_rc --V3--> comparator --Q--+
         +---------------^--------------------+        ^ VG2           ^ VG3          ^ PC            |
                         | P1, P2D, P2X                |               |              |               |
                         |                          dac_rz          dac_rz            |               v
                         +-----------------------------+---------------+---------- clockgen <--- CLK, RST
                                                                                       |
 IBIAS (10 uA) --> bias --> OTA and DAC currents                                       +--> DOUT
```

A positive input current ramps V1 down, V2 up and V3 down, and D = 1 when V3 is below VCMB. For D = 1 the SCR-DAC removes C_R·V_FS from the first virtual ground, DAC2 injects into VG2 and DAC3 pulls from VG3, so the ones density is 0.5 + I/(2·I_FS). The quantizer decides on the rising edge of CLK, every DAC acts in the second half of the clock, and DOUT is read on the falling edge of CLK.

## Results

Every figure below comes from one run of `.ci/run` in a clean clone of commit ea7f71f on 2026-12-22 (`signoff run signoff/zanscr.toml`, 8 cores), and every one is from the schematic netlists with estimated wire loads. No layout was drawn at that commit, so no figure is from an extracted layout, and the model rows are not measured because the model is not built yet. The worst value over the row's corners is given, with where it occurred.

| Row | Limit | Worst | Where | Source |
|---|---|---|---|---|
| dc_density_tt, ones density error at +300 nA | within +-0.02 | +0.0080 | tt | schematic |
| dc_density, the same at every corner | within +-0.02 | +0.0091 | ss_cold (ff_hot -0.0001) | schematic |
| dc_range, the same at +375 nA and -375 nA | within +-0.02 | +0.0121 | ss_cold, -375 nA | schematic |
| power | at most 4 mW | 0.94 mW | tt | schematic |
| ifs_trimmed, 10 mismatch samples | within +-1.5% | -1.32% | ss_cold, sample 9 | schematic (the row asks for the extracted core) |
| ifs_untrimmed, printed | none | -12.0% to +13.5% | all corners | schematic |
| trim_step | at most 1.0% | 0.993% | ss_hot, sample 7 | schematic |
| trim_span_down | at most -15% | -15.07% | tt, sample 6 | schematic |
| trim_span_up | at least 15% | 15.06% | tt, sample 6 | schematic |
| noise, estimate from .noise plus the SCR-DAC's sampled kT/C | at most 250 pA | 72 pA | ss_hot | schematic (the row asks for the extracted core) |
| loop1_ugf, normal mode | at least 15 MHz | 25.2 MHz | ss_hot | schematic |
| loop1_pm, normal mode | at least 55 deg | 75.0 deg | ff_hot | schematic |
| loop2_pm | at least 55 deg | 70.2 deg | tt | schematic |
| loop3_pm | at least 55 deg | 70.4 deg | tt | schematic |
| overload_recovery (stretch) | at most 100 cycles | 68 cycles | tt | schematic |
| comparator_delay | at most 2 ns | 1.10 ns | ss_cold | schematic |
| phase_gap | at least 0.5 ns | 0.69 ns | ff_hot | schematic |
| dac_rz_match | within +-2% | -1.23% | ss_cold | schematic |
| sndr, model_agreement, dynamic_range | see the lock | not measured | | model not built |
| counter_bench, counter_reset, flow_setup, flow_hold, flow_routing | see the lock | not measured | | counter not built |

The loop1 bench also prints the reset-mode margin, which was at least 71 deg at every corner in the same run. The charge-per-clock runs of the dc bench in that run gave a full scale of 754 nA at tt at the untrimmed code 15, and a DAC offset of -0.9 nA at tt, -16 nA at ss_cold, -12 nA at ss_hot and +17 nA at ff_hot. That offset comes from gate charge released into R_R and is larger than the plan's budget of 8 nA, although every density row holds. The tightest binding margin is ifs_trimmed at ss_cold, where every sample loses about 1% between the tester's 27 C and 1.8 V and the corner's 0 C and 1.7 V.

The open items, which CI prints, are in signoff/pending. The design review is in doc/design_review.rst and the design failures met so far are in doc/failures.rst.

## Drawn core

The first integrator and the SCR-DAC (zanscr_core) are drawn by layout/zanscr_core.py, which places and wires device cells drawn by the PDK's own Magic generators. C_R and C_I share one 7 by 7 array of 62.5 fF units. The two C_R units sit in the middle row on either side of the centre, the second turned by 180 degrees, and the gates of plate B are those of plate A turned by 180 degrees about the array centre, so that both plates see the same wiring. The seven dummy units have both plates on VSS. The OTA1 input pair and mirror are common-centroid (ABBA over BAAB). doc/zanscr_core_layout.png shows the layout.

signoff/zanscr_core.toml checks the core alone with KLayout's deck and Magic's full rules, netgen LVS and Magic's extraction, and runs the loop1 bench on the extracted netlist at every corner. A planted fault that leaves eight C_I top plates unconnected is caught by LVS. The figures below come from `signoff run signoff/zanscr_core.toml -j 2` at commit 6b111e3 (SIGNOFF PASS), all from the extracted layout.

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
| Plate A wiring to every net but plate B | 17.79 fF |
| Plate B wiring to every net but plate A | 17.71 fF |
| IIN wiring, of which 159 fF to V1 | 259 fF |
| V1 wiring | 379 fF |

signoff/zanscr.toml still simulates the schematic of zanscr_core, which no longer carries estimated wire loads, so its rows are not yet judged on the extracted core.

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

CI is `.ci/run`, which installs the Python packages in requirements.txt and calls `make test`. The design machines carry ngspice, Magic, the SKY130 PDK under PDK_ROOT and `signoff`, which no package registry serves, so CI checks for them and stops if one is missing.

The same CI run took 14 minutes of wall time on 8 cores and 83 CPU minutes in all. The whole-modulator deck ran at 2.5 to 2.8 us of simulated time per CPU minute (the dc bench's sim_us_per_cpu_minute at the four corners), so each dc point takes about 6 CPU minutes. On a 2-core machine we estimate about 45 minutes for CI, which is inside the 120-minute limit.

## Repository

| Folder | Contents |
|---|---|
| cells/ | one hand-written SPICE subcircuit a block, and the top level zanscr.spice |
| design/ | gm/ID and delay tables made in ngspice, sizing scripts that print the netlists' sizes, and the loop design |
| benches/ | ngspice decks and the command benches in Python (whole modulator, charge per clock, trim) |
| layout/ | the gdstk script that draws zanscr_core, and the script that renders its picture |
| signoff/ | the sign-off configurations, the locked limits and the open items |
| tests/ | pytest tests of the measurement code, test inputs in tests/cases/ and planted faults in tests/faults/ |
| doc/ | design review, design failures and the picture of the core layout |
