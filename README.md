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

RESULTS_PLACEHOLDER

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

The project needs the sign-off command `signoff`, which is installed on the design machines and is not part of this repository. `signoff run signoff/zanscr.toml` runs every bench of the configuration at the corners of the specification, with fixed-seed mismatch where a row asks for it, and holds each figure to its limit. Its last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the list of open items in signoff/pending, which CI prints. The locked rows are in signoff/zanscr.limits.toml, an exact copy of the specification's lock.

## Running

| Command | What it does |
|---|---|
| `make` | the dc bench at the typical corner, printing the ones density |
| `make test` | the test command: gm/ID tables, loop design, pytest, then `signoff run signoff/zanscr.toml` whole, then the open items |
| `make tables`, `make loop` | the gm/ID tables in build/gmid and the loop design values |

CI is `.ci/run`, which installs the Python packages in requirements.txt and calls `make test`. The design machines carry ngspice, the SKY130 PDK under PDK_ROOT and `signoff`, which no package registry serves, so CI checks for them and stops if one is missing.

CI_TIME_PLACEHOLDER

## Repository

| Folder | Contents |
|---|---|
| cells/ | one hand-written SPICE subcircuit a block, and the top level zanscr.spice |
| design/ | gm/ID and delay tables made in ngspice, sizing scripts that print the netlists' sizes, and the loop design |
| benches/ | ngspice decks and the command benches in Python (whole modulator, charge per clock, trim) |
| signoff/ | the sign-off configuration, the locked limits and the open items |
| tests/ | pytest tests of the measurement code, test inputs in tests/cases/ and planted faults in tests/faults/ |
| doc/ | design review and design failures |
