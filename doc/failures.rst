Design failures
===============

Each entry is a failure met while designing, with its cause and the fix that was made.

Loop unstable within the component spread
-----------------------------------------

With the planned out-of-band gain of 1.5, design/loop.py found no stable DC input at all once the integrator R*C products were 30% low and the DAC2 and DAC3 I/C products 30% low or 40% high. The loop filter's higher gain at high frequency then outruns the inner feedback paths. We lowered the out-of-band gain to 1.25, which keeps a stable amplitude of 0.68 of full scale (-3.35 dBFS) over the whole spread and costs 7 dB of peak SQNR (86 dB at -6 dBFS), far above the noise floor.
