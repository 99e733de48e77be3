#!/usr/bin/env python3
"""Convergence of the charge-per-clock deck at one corner: step halving, one clock more, and the
tester's lighter deck against the judged one."""
import sys

from charge import CYCLES, NOMINAL_CODE, STEP, TESTER_DECK, charge_per_clock, full_scale, offset
from spice import BenchError, corner


def figures(where, label, **deck):
    q_one, q_zero, _ = charge_per_clock(where, NOMINAL_CODE, label=label, **deck)
    return full_scale(q_one, q_zero), offset(q_one, q_zero)


def main():
    where = corner()
    results = {}
    for factor in (2, 1, 0.5):
        step = STEP * factor
        results[factor] = figures(where, f"_step{step * 1e12:.0f}ps", step=step)
        print(f"ifs_na_step{step * 1e12:.0f}ps = {results[factor][0] * 1e9:.3f}")
        print(f"offset_na_step{step * 1e12:.0f}ps = {results[factor][1] * 1e9:.3f}")
    judged = results[1]
    longer = figures(where, f"_cycles{CYCLES + 1}", cycles=CYCLES + 1)
    tester = figures(where, "_tester", **TESTER_DECK)

    # the deck's own step against half of it, and the coarser step against the deck's
    print(f"ifs_halving_pct = {(results[0.5][0] / judged[0] - 1) * 100:.4f}")
    print(f"ifs_doubling_pct = {(results[2][0] / judged[0] - 1) * 100:.4f}")
    print(f"offset_halving_na = {(results[0.5][1] - judged[1]) * 1e9:.3f}")
    # one clock more before the two that are measured
    print(f"ifs_one_more_clock_pct = {(longer[0] / judged[0] - 1) * 100:.4f}")
    print(f"offset_one_more_clock_na = {(longer[1] - judged[1]) * 1e9:.3f}")
    # the tester's deck, which picks the code and gives the untrimmed I_FS
    print(f"ifs_tester_deck_pct = {(tester[0] / judged[0] - 1) * 100:.4f}")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        sys.exit(f"converge: {error}")
