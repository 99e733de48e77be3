#!/usr/bin/env python3
"""Full-scale trim of one part: code chosen at 27 C and 1.8 V, then held at the corner's own conditions."""
import sys

from charge import NOMINAL_CODE, charge_per_clock, code_between, code_for, full_scale
from spice import BenchError, corner

TARGET = 750e-9
TRIM_TEMP = 27
TRIM_VDD = 1.8


def main():
    where = corner()
    at_tester = dict(vdd=TRIM_VDD, temp=TRIM_TEMP)

    # tester: measure at code 31, guess from the linear ladder, refine on the line through both
    top = full_scale(*charge_per_clock(where, 31, label="_tester", **at_tester))
    guess = code_for(top, TARGET)
    first = top if guess == 31 else full_scale(*charge_per_clock(where, guess, label="_tester", **at_tester))
    code = code_between((31, top), (guess, first), TARGET)
    tester = first if code == guess else full_scale(*charge_per_clock(where, code, label="_tester", **at_tester))

    # held code, and the untrimmed part, at the corner
    trimmed = full_scale(*charge_per_clock(where, code))
    untrimmed = trimmed if code == NOMINAL_CODE else full_scale(*charge_per_clock(where, NOMINAL_CODE, label="_untrimmed"))

    print(f"code_guess = {guess}")
    print(f"code = {code}")
    print(f"ifs_top_na = {top * 1e9:.2f}")
    print(f"ifs_tester_na = {tester * 1e9:.2f}")
    print(f"ifs_trimmed_na = {trimmed * 1e9:.2f}")
    print(f"ifs_err_pct = {(trimmed / TARGET - 1) * 100:.3f}")
    print(f"ifs_untrimmed_pct = {(untrimmed / TARGET - 1) * 100:.3f}")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        sys.exit(f"trim: {error}")
