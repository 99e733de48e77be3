zanscr datasheet
================

zanscr is a current-input continuous-time sigma-delta modulator for one electrode of an electrochemical sensor, drawn as a hard macro in SKY130 with 1.8 V devices. The electrode current drives the virtual ground of the first integrator directly, and a third-order single-bit CIFB loop at 20 MHz balances it with feedback charge over a 100 kHz band (OSR 100). The first feedback DAC is a switched-capacitor-resistor (SCR) DAC, so full scale is a charge per clock, about (C_R + Cp/2)·V_FS, and not a current source. V_FS carries a 5-bit trim of full scale, which the tester sets once at 27 C and 1.8 V with the procedure below. A ones counter, read by the tester, turns the bit stream into a number.

Block diagram
-------------

::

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

Operation
---------

A positive input current ramps V1 down, V2 up and V3 down, and the quantizer gives D = 1 when V3 is below VCMB. For D = 1 the SCR-DAC removes its charge from the first virtual ground, DAC2 injects into VG2 and DAC3 pulls from VG3, so the ones density is 0.5 + I/(2·I_FS) with I_FS = 750 nA once trimmed. The quantizer decides on the rising edge of CLK, every DAC acts in the second half of the clock, and DOUT is read on the falling edge of CLK. RST resets the three integrators. After power-up RST must be held high for at least 3 us after VDD and IBIAS are present, because IB1 comes within 1% of its final value only 2.80 to 2.96 us after the start of a 100 ns supply ramp (bias_startup, schematic, ``signoff sim`` of commit a527a6d at the four corners, slowest at ss_hot), and a counter window read before then is not valid. The electrode is modelled as a current source with 5 pF and 10 MOhm in parallel to a 0.9 V cell potential.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - VDD, VSS
     - supply
     - 1.7 to 1.9 V
   * - IIN
     - analog input
     - electrode current, positive into the pin, held at about 0.9 V
   * - VREF
     - analog input
     - 1.200 V reference, about 0.3 mA
   * - IBIAS
     - analog input
     - 10 uA master bias into a diode-connected NMOS
   * - CLK
     - input
     - 20 MHz, 50% duty
   * - RST
     - input
     - active high, resets the three integrators, and must be held high for at least 3 us after VDD and IBIAS are present, as a window read before then is not valid
   * - TRIM0 to TRIM4
     - input
     - V_FS code, static, TRIM4 the MSB; code 31 gives the largest full scale
   * - DOUT
     - output
     - bit, changes after CLK rises, read on the falling edge of CLK

The ones counter zanscr_counter is a separate synthesised block that the tester reads.

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - CLK
     - input
     - the modulator's 20 MHz clock
   * - RST
     - input
     - active high, asynchronous, clears COUNT and DONE
   * - START
     - input
     - one-clock pulse, sampled on the rising edge of CLK, clears COUNT and DONE and loads WINDOW
   * - WINDOW[15:0]
     - input
     - window length less one (0 is 1 clock, 65535 is 65,536 clocks), read only with START
   * - DOUT
     - input
     - the modulator's bit, captured on the falling edge of CLK
   * - COUNT[16:0]
     - output
     - ones in the window, valid while DONE is high
   * - DONE
     - output
     - high from the rising edge that ends the window until the next START

If START is sampled at rising edge j, the window holds the bits of clocks j to j+N-1 and DONE rises at edge j+N. A START during a window restarts the count, and the next window can start at edge j+N+1 at the earliest.

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Condition
     - Range
   * - Supply VDD
     - 1.7 to 1.9 V
   * - Temperature
     - 0 to 85 C
   * - Reference VREF
     - 1.200 V, about 10 Ohm source
   * - Master bias IBIAS
     - 10 uA
   * - Clock
     - 20 MHz, 50% duty, 1 ns edges
   * - Electrode
     - up to 10 pF in parallel with 10 MOhm or more (the first-integrator loop is specified with 5 pF)

Corners: tt (1.8 V, 27 C), ss_cold (ss, 1.7 V, 0 C, res and cap high), ss_hot (ss, 1.7 V, 85 C, res and cap high) and ff_hot (ff, 1.9 V, 85 C, res and cap low).

Trim procedure
--------------

The tester trims full scale once, at 27 C and 1.8 V (tester/trim.py). It sets code 31, where +-375 nA is at most 0.52 of full scale on every part, and at +375 nA and again at -375 nA gives the counter a START with WINDOW = 65,535 after a 256-clock settle and reads COUNT once DONE is high. I_FS = 375 nA/(d+ - d-), in which the offset cancels. The code then follows from the ladder's step law (V_FS moves by 0.978% of its centre value a code), the tester reads I_FS again at that code, and it moves one code where the step law from that reading puts a neighbour nearer to 750 nA. A reading with DONE low or COUNT unknown, or one that is missing, garbled, saturated or of the wrong sign, stops the procedure with an error, as does a part that needs a code outside 0 to 31. Each reading takes 3.29 ms, so a part takes four or six readings, 13.2 or 19.7 ms. The code is held over temperature and supply.

Performance
-----------

Every figure below comes from the CI run of commit 4912b32 on 2026-12-23 (``signoff run`` of both configurations, SIGNOFF OPEN for zanscr with the idle tone row open, SIGNOFF PASS for zanscr_core). Typical is the tt corner (or, for sampled rows, the range of its 10 samples), and worst is the worst over the four corners and their samples. Source says where a figure comes from: "extracted" is zanscr_core from its extracted layout (C only), "schematic" is a block simulated from its schematic with estimated wire loads, and "model" is the real-number model with parameters measured at the same corner.

.. list-table::
   :header-rows: 1
   :widths: 34 14 14 20 18

   * - Figure
     - Limit
     - Typical
     - Worst (where)
     - Source
   * - Ones density error at +300 nA, 256 cycles after 32
     - within +-0.02
     - +0.0025
     - +0.0074 (ss_hot)
     - extracted core, other blocks schematic
   * - Ones density error at +-375 nA
     - within +-0.02
     - not run at tt in CI
     - +0.0043 (ss_hot, +375 nA)
     - extracted core, other blocks schematic
   * - Supply power
     - at most 4 mW
     - 1.01 mW
     - 1.09 mW (ff_hot, printed)
     - extracted core, other blocks schematic
   * - Trimmed I_FS error from 750 nA, code held over temperature and supply
     - within +-1.5%
     - -0.40 to +0.44%
     - -0.69% (ss_cold, sample 9)
     - code from the model, I_FS from the extracted core
   * - Untrimmed I_FS error at code 15, printed
     - none
     - +1.4 to +2.1%
     - -10.8% (ff_hot) to +15.3% (ss_hot)
     - extracted core
   * - Offset of the SCR-DAC at the trimmed code, untrimmed
     - within +-8 nA
     - -1.2 to +3.1 nA
     - -4.52 nA (ss_hot, sample 10)
     - extracted core
   * - Largest trim step
     - at most 1.0%
     - 0.981 to 0.988%
     - 0.989% (ss_hot, sample 2)
     - schematic
   * - Trim span down and up
     - -15% and +15%
     - -15.08 to -15.17%, +15.09 to +15.16%
     - -15.08% and +15.09% (tt, sample 6)
     - schematic
   * - Input-referred noise, 100 Hz to 100 kHz, 5 pF at the input
     - at most 250 pA rms
     -
     - 79 pA (ss_hot, an estimate from .noise and the sampled kT/C of 75 pA)
     - extracted
   * - First-integrator loop unity gain, 5 pF electrode
     - at least 15 MHz
     - 26.5 MHz
     - 20.9 MHz (ff_hot)
     - extracted
   * - First-integrator loop phase margin, 5 pF electrode
     - at least 55 deg
     - 67.3 deg
     - 62.0 deg (ss_cold)
     - extracted
   * - First-integrator loop with a 10 pF electrode, printed
     - none
     - 16.4 MHz, 75.4 deg
     - 13.5 MHz, 72.1 deg (ff_hot)
     - extracted
   * - Integrator 2 and 3 loop phase margin
     - at least 55 deg
     - 70.2, 70.4 deg
     - 70.2, 70.4 deg (tt)
     - schematic
   * - SNDR at -6 dBFS (375 nA peak), 100 kHz band
     - at least 58 dB
     - 71.3 dB
     - 69.5 dB (ss_hot)
     - model
   * - Model density less transistor density, +300 nA
     - within +-0.016
     - -0.0039
     - -0.0078 (ss_hot and ff_hot)
     - model and extracted core
   * - Dynamic range
     - at least 66 dB (stretch)
     - 76.8 dB
     - 73.9 dB (ss_hot)
     - model
   * - Recovery after a 50-cycle 1.5 I_FS overload
     - at most 100 cycles (stretch)
     - 68 cycles
     - 68 cycles (tt)
     - extracted core, other blocks schematic
   * - Largest in-band idle tone, DC net input of -3 to +3 nA in 0.25 nA steps, noise on (project row, not met)
     - at most -90 dBFS
     - -77.7 dBFS (+3 nA, 80.3 kHz)
     - -72.5 dBFS (ss_hot, +3 nA, 80.0 kHz)
     - model
     - extracted core, other blocks schematic
   * - OTA1 input offset
     - within +-1.5 mV
     - -0.3 to +1.3 mV
     - +1.38 mV (ff_hot, sample 8)
     - schematic
   * - Quantizer offset
     - within +-30 mV
     - -11.4 to +15.3 mV
     - +15.7 mV (ss_hot, sample 4)
     - schematic
   * - V3 headroom with the 30 mV offset bound, +300 nA and +-375 nA
     - at least 0
     - 193 mV
     - 106 mV (ss_hot, -375 nA)
     - extracted core, other blocks schematic
   * - Quantizer decision time for 1 mV
     - at most 2 ns
     - 0.47 ns
     - 0.64 ns (ss_cold)
     - schematic
   * - Phase gap between phi1 and the phi2 phases
     - at least 0.5 ns
     - 0.77 ns
     - 0.65 ns (ff_hot)
     - schematic
   * - Return-to-zero DAC injected against pulled current
     - within +-2%
     - -0.82%
     - -1.28% (ss_cold)
     - schematic
   * - Bias outputs against their ratios, pins from 0.4 to 1.0 V
     - within +-2%
     - -0.94 to +0.34%
     - -1.03% (ss_cold, sample 2)
     - schematic
   * - Ones counter against the model, failures and unknown outputs after reset
     - 0 and 0
     - 0 and 0
     - 0 and 0
     - counter RTL in Icarus
   * - Counter setup and hold slack, slow and fast corners with a 5% derate, and routing violations
     - at least 0, at least 0, 0
     - 
     - +13.71 ns, +0.102 ns, 0
     - routed counter, sky130hd

The typical ranges of the sampled rows are those of the 10 samples at tt. The +-375 nA rows run in CI at ss_cold and ss_hot, the low-supply corners with the least swing. The offset is given untrimmed, because the trim acts on full scale alone: the SCR-DAC's offset at each corner's trimmed code was +1.5 nA at tt, +0.8 nA at ss_cold, -1.7 nA at ss_hot and +2.1 nA at ff_hot, and the density errors above include every other offset of the loop. The untrimmed full scale spreads from -10.8% to +15.3% over the corners and samples, inside the trim's +-15.08% span with a step of at most 0.989%.

Curves
------

The plots are made by doc/plots.py (``make plots``) from the run folders of the same CI run.

.. image:: density_vs_input.png

Ones density against DC input: the model at tt, and the whole modulator on transistors at every corner and input that CI runs.

.. image:: model_spectrum.png

The model's spectrum at -6 dBFS and tt, with its noise on. The band ends at the dashed line.

.. image:: sndr_vs_level.png

The model's SNDR in the 100 kHz band against input level, at every corner. The dashed line is the 58 dB limit.

.. image:: ifs_vs_code.png

I_FS against trim code at tt, from the extracted core's charge per clock on the tester's charge deck.

.. image:: loop1_gain.png

The first-integrator loop gain on the extracted core at tt, with 5 pF and 10 pF electrodes.

.. image:: zanscr_core_layout.png

The drawn core, zanscr_core (``make layout-png``): C_R and C_I in one 7 by 7 array of 62.5 fF units, OTA1 and the SCR-DAC gates beside it. Its cell area is 17,590 um2.

Not met
-------

Every row of the specification is met in the CI run above. One project row is not. Near zero net input the loop shows an idle tone that moves with the input at about 26.7 kHz a nA, and between -3 and +3 nA of net input (the part's own DAC offset taken out) the model's largest in-band tone is -77.7 dBFS at tt and -72.5 dBFS at ss_hot (about 180 pA), at +-3 nA near 80 kHz, against the -90 dBFS that the project aims at. The model carries the comparator's noise and that of integrators 2 and 3, which do not break the tone up. A dither at the quantizer, or a change of the NTF, is planned with the next circuit work (signoff/pending, idle_spur).
