#!/usr/bin/env python3
"""Recovery of the whole modulator after 50 cycles at 1.5 I_FS."""
import sys

from charge import charge_per_clock, full_scale
from dc import INPUT, RELEASE, SETTLE, modulator_deck
from density import DensityError, ones_density, read_waveform, recovery_cycles
from spice import PERIOD, BenchError, corner, run
from tester_part import tester_code

OVERLOAD_CYCLES = 50
WINDOW = 128
HOLD = 32
AFTER = 100


def main():
    where = corner()
    code, _ = tester_code(where)
    # I_FS sets the overload's 1.5 I_FS and the density that the loop must come back to
    ifs = full_scale(*charge_per_clock(where, code)[:2])
    if ifs <= 0:
        raise BenchError("the DAC charge has the wrong sense")
    cycles = SETTLE + OVERLOAD_CYCLES + AFTER + WINDOW + HOLD
    begin = RELEASE + SETTLE * PERIOD
    end = begin + OVERLOAD_CYCLES * PERIOD
    release, deck = modulator_deck(where, INPUT, cycles, code, step=(begin, end, 1.5 * ifs))
    run(where, "modulator", deck)
    time, clk, dout = read_waveform(where.folder / "modulator.txt")
    _, bits = ones_density(time, clk, dout, where.vdd, release, 0, cycles)
    target = 0.5 + INPUT / (2 * ifs)
    print(f"code = {code}")
    print(f"ifs_na = {ifs * 1e9:.2f}")
    try:
        recovery = recovery_cycles(bits, SETTLE + OVERLOAD_CYCLES, target, WINDOW, 0.02, HOLD)
    except DensityError as error:
        if "never settles" not in str(error):
            raise
        # a loop that never recovers in the record gets the record's length, which misses the row
        print("recovered = 0")
        print(f"recovery_cycles = {len(bits) - SETTLE - OVERLOAD_CYCLES}")
        return
    print("recovered = 1")
    print(f"recovery_cycles = {recovery}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, DensityError) as error:
        sys.exit(f"overload: {error}")
