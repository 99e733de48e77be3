#!/usr/bin/env python3
"""Writes the density test waveforms in tests/cases/ (generated files, committed with this generator)."""
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
PERIOD = 50e-9
VDD = 1.8
POINTS = 10


def clock_and_bits(bits, dout_of_phase):
    """CLK high in the first half; dout_of_phase(bit, phase in 0..1) gives DOUT in units of VDD."""
    rows = []
    for n, bit in enumerate(bits):
        for k in range(POINTS):
            phase = k / POINTS
            time = (n + phase) * PERIOD
            clk = VDD if phase < 0.5 else 0.0
            rows.append((time, clk, VDD * dout_of_phase(bit, phase)))
    return np.array(rows)


def main():
    # one bit in four, 300 cycles: 0.25 after any settle that is a multiple of four
    quarter = [1 if n % 4 == 0 else 0 for n in range(300)]
    held = [0]

    def delayed(bit, phase):
        value = bit if phase >= 0.1 else held[0]
        if phase == (POINTS - 1) / POINTS:
            held[0] = bit
        return value

    np.savetxt(HERE / "density_quarter.txt", clock_and_bits(quarter, delayed), fmt="%.6e")

    # DOUT high only around the falling edge: a rising-edge sampler reads zero
    np.savetxt(HERE / "density_falling_only.txt",
               clock_and_bits(quarter, lambda bit, phase: bit if 0.4 <= phase < 0.6 else 0), fmt="%.6e")

    # garbled: a column lost
    (HERE / "density_garbled.txt").write_text("0 0\n1e-9 1.8\n2e-9 0\nnot a number here\n")


if __name__ == "__main__":
    main()
