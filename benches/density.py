#!/usr/bin/env python3
"""Ones density of DOUT, sampled on the falling edge of CLK."""
import argparse
import sys

import numpy as np


class DensityError(ValueError):
    pass


def read_waveform(path):
    """Columns time, CLK, DOUT from an ngspice wrdata file (x y pairs) or a plain three-column file."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise DensityError(f"{path}: cannot read the waveform ({error})") from None
    if data.shape[0] < 3:
        raise DensityError(f"{path}: only {data.shape[0]} rows")
    if data.shape[1] == 4:  # wrdata writes each vector with its own time column
        if not np.array_equal(data[:, 0], data[:, 2]):
            raise DensityError(f"{path}: the two time columns differ")
        data = data[:, [0, 1, 3]]
    if data.shape[1] != 3:
        raise DensityError(f"{path}: {data.shape[1]} columns, expected time, CLK and DOUT")
    if not np.all(np.isfinite(data)):
        raise DensityError(f"{path}: holds a value that is not a number")
    if np.any(np.diff(data[:, 0]) <= 0):
        raise DensityError(f"{path}: time does not increase")
    return data[:, 0], data[:, 1], data[:, 2]


def falling_edges(time, clk, threshold):
    """Times where CLK falls through the threshold, interpolated."""
    above = clk > threshold
    index = np.nonzero(above[:-1] & ~above[1:])[0]
    fraction = (clk[index] - threshold) / (clk[index] - clk[index + 1])
    return time[index] + fraction * (time[index + 1] - time[index])


def ones_density(time, clk, dout, vdd, start, settle, window):
    """Share of ones in `window` bits after skipping `settle` falling edges that follow `start`."""
    if vdd <= 0:
        raise DensityError("the supply must be positive")
    threshold = vdd / 2
    swing = (np.min(dout), np.max(dout))
    if swing[0] < -0.2 * vdd or swing[1] > 1.2 * vdd:
        raise DensityError(f"DOUT spans {swing[0]:.3g} to {swing[1]:.3g} V, outside the supply")
    edges = falling_edges(time, clk, threshold)
    edges = edges[edges > start]
    if len(edges) < settle + window:
        raise DensityError(f"only {len(edges)} falling CLK edges after {start:g} s, {settle + window} needed")
    samples = np.interp(edges[settle:settle + window], time, dout)
    margin = np.min(np.abs(samples - threshold))
    if margin < 0.1 * vdd:
        raise DensityError(f"DOUT is within {margin:.3g} V of the threshold at a falling edge")
    bits = samples > threshold
    return float(np.mean(bits)), bits


def recovery_cycles(bits, end, target, window=128, tolerance=0.02, hold=32):
    """Cycles after bit `end` until the density of every `window` bits starting there, for `hold` starts
    in a row, lies within the tolerance of the target."""
    bits = np.asarray(bits, float)
    last = len(bits) - window - hold
    if end < 0 or last < end:
        raise DensityError(f"{len(bits)} bits leave no room for a {window}-bit window and {hold} starts after bit {end}")
    sums = np.convolve(bits, np.ones(window), "valid") / window
    good = np.abs(sums - target) <= tolerance
    for start in range(end, last + 1):
        if good[start:start + hold].all():
            return start - end
    raise DensityError(f"the density never settles within {tolerance} of {target:.4f}")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("waveform", help="time, CLK, DOUT")
    parser.add_argument("--vdd", type=float, required=True)
    parser.add_argument("--start", type=float, default=0.0, help="time the count may start, s")
    parser.add_argument("--settle", type=int, default=32)
    parser.add_argument("--window", type=int, default=256)
    args = parser.parse_args(argv)
    try:
        density, bits = ones_density(*read_waveform(args.waveform), args.vdd, args.start, args.settle, args.window)
    except DensityError as error:
        sys.exit(f"density: {error}")
    print(f"density = {density:.6f}")
    print(f"ones = {int(bits.sum())}")


if __name__ == "__main__":
    main()
