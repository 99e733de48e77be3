#!/usr/bin/env python3
"""I_FS against trim code, and how far it strays from the step law that the tester's procedure uses."""
import sys

from charge import TESTER_DECK, charge_per_clock, full_scale
from spice import BenchError, corner
from tester.trim import TOP_CODE, ladder

CODES = (0, 4, 8, 12, 15, 16, 20, 24, 28, 31)


def main():
    where = corner()
    measured = {code: full_scale(*charge_per_clock(where, code, label="_sweep", **TESTER_DECK)[:2]) for code in CODES}
    if min(measured.values()) <= 0:
        raise BenchError(f"the DAC charge has the wrong sense: {measured}")
    lines = ["# code ifs_na (tester's charge deck, written by benches/trim_codes.py)"]
    lines += [f"{code} {value * 1e9:.3f}" for code, value in measured.items()]
    (where.folder / "ifs_codes.txt").write_text("\n".join(lines) + "\n")

    # the step law from code 31, as the tester's first reading predicts every other code
    errors = {code: (value / (measured[TOP_CODE] * ladder(code) / ladder(TOP_CODE)) - 1) * 100
              for code, value in measured.items()}
    for code, value in measured.items():
        print(f"ifs_code{code}_na = {value * 1e9:.2f}")
    worst = max(errors, key=lambda code: abs(errors[code]))
    print(f"step_law_err_pct = {errors[worst]:.3f}")
    print(f"step_law_worst_code = {worst}")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        sys.exit(f"trim_codes: {error}")
