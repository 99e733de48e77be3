#!/usr/bin/env python3
"""Step-halving check of the charge-per-clock deck at one corner."""
import sys

from charge import NOMINAL_CODE, STEP, charge_per_clock, full_scale, offset
from spice import BenchError, corner


def main():
    where = corner()
    results = {}
    for factor in (2, 1, 0.5):
        step = STEP * factor
        q_one, q_zero, _ = charge_per_clock(where, NOMINAL_CODE, label=f"_step{step * 1e12:.0f}ps", step=step)
        results[factor] = (full_scale(q_one, q_zero), offset(q_one, q_zero))
        print(f"ifs_na_step{step * 1e12:.0f}ps = {results[factor][0] * 1e9:.3f}")
        print(f"offset_na_step{step * 1e12:.0f}ps = {results[factor][1] * 1e9:.3f}")

    # the deck's own step against half of it, and the coarser step against the deck's
    print(f"ifs_halving_pct = {(results[0.5][0] / results[1][0] - 1) * 100:.4f}")
    print(f"ifs_doubling_pct = {(results[2][0] / results[1][0] - 1) * 100:.4f}")
    print(f"offset_halving_na = {(results[0.5][1] - results[1][1]) * 1e9:.3f}")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        sys.exit(f"converge: {error}")
