#!/usr/bin/env python3
"""Convergence of the whole-modulator deck at one corner: the dc bench's run with its step halved and quartered."""
import sys

from dc import INPUT, MAX_STEP, SETTLE, WINDOW, modulator_deck, state_ranges
from density import DensityError, ones_density, read_waveform
from spice import PERIOD, BenchError, corner, run
from tester_part import tester_code


def main():
    where = corner()
    code, _ = tester_code(where)
    print(f"code = {code}")
    densities = {}
    for factor in (1, 0.5, 0.25):
        step = MAX_STEP * factor
        label = f"step{step * 1e12:.0f}ps"
        release, deck = modulator_deck(where, INPUT, SETTLE + WINDOW, code, max_step=step)
        _, _, seconds = run(where, f"modulator_{label}", deck)
        time, clk, dout = read_waveform(where.folder / "modulator.txt")
        density, bits = ones_density(time, clk, dout, where.vdd, release, SETTLE, WINDOW)
        start = release + SETTLE * PERIOD
        ranges = state_ranges(where, start, start + WINDOW * PERIOD)
        densities[factor] = bits
        print(f"density_{label} = {density:.5f}")
        for name, (low, high) in ranges.items():
            print(f"{name}_min_{label} = {low:.4f}")
            print(f"{name}_max_{label} = {high:.4f}")
        print(f"cpu_minutes_{label} = {seconds / 60:.2f}")

    # against the deck's own step: bits that differ, out of the window, and the density's move
    for factor, name in ((0.5, "halving"), (0.25, "quartering")):
        print(f"bits_changed_{name} = {int((densities[factor] != densities[1]).sum())}")
        print(f"density_{name} = {(densities[factor].mean() - densities[1].mean()):.5f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, DensityError) as error:
        sys.exit(f"converge_dc: {error}")
