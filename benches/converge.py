#!/usr/bin/env python3
"""Step-halving check of the charge-per-clock deck at one corner."""
import sys

from charge import NOMINAL_CODE, RELTOL, RELTOL_OFFSET, STEP, charge_per_clock, full_scale, offset
from spice import BenchError, corner


def measure(where, factor, reltol):
    step = STEP * factor
    label = f"_step{step * 1e12:.0f}ps_reltol{reltol:g}"
    q_one, q_zero, _ = charge_per_clock(where, NOMINAL_CODE, label=label, step=step, reltol=reltol)
    print(f"ifs_na{label} = {full_scale(q_one, q_zero) * 1e9:.3f}")
    print(f"offset_na{label} = {offset(q_one, q_zero) * 1e9:.3f}")
    return full_scale(q_one, q_zero), offset(q_one, q_zero)


def main():
    where = corner()

    # full scale at the trim runs' tolerance, offset at its own
    full = {factor: measure(where, factor, RELTOL)[0] for factor in (2, 1, 0.5)}
    offsets = {factor: measure(where, factor, RELTOL_OFFSET)[1] for factor in (1, 0.5)}

    print(f"ifs_halving_pct = {(full[0.5] / full[1] - 1) * 100:.4f}")
    print(f"ifs_doubling_pct = {(full[2] / full[1] - 1) * 100:.4f}")
    print(f"offset_halving_na = {(offsets[0.5] - offsets[1]) * 1e9:.3f}")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        sys.exit(f"converge: {error}")
