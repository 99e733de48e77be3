#!/usr/bin/env python3
"""Full-scale trim of one part: the tester's procedure on the model at 27 C and 1.8 V, then the code held
on the transistors at the corner's own conditions."""
import sys

from charge import NOMINAL_CODE, TESTER_DECK, charge_per_clock, full_scale, offset
from spice import BenchError, corner
from tester.trim import TARGET
from tester_part import tester_code


def main():
    where = corner()
    code, tester = tester_code(where)

    # held code at the corner, on the judged deck, which the offset needs
    q_one, q_zero, vg_offset = charge_per_clock(where, code)
    trimmed = full_scale(q_one, q_zero)
    # the untrimmed part at the corner: I_FS alone, the spread that the trim must span, on the tester's deck
    untrimmed = full_scale(*charge_per_clock(where, NOMINAL_CODE, label="_untrimmed", **TESTER_DECK)[:2])

    print(f"code_first = {tester.first_code}")
    print(f"code = {code}")
    print(f"model_ifs_top_na = {tester.full_scale[31] * 1e9:.2f}")
    print(f"model_ifs_tester_na = {tester.full_scale[code] * 1e9:.2f}")
    print(f"test_time_ms = {tester.test_time * 1e3:.2f}")
    print(f"ifs_trimmed_na = {trimmed * 1e9:.2f}")
    print(f"ifs_err_pct = {(trimmed / TARGET - 1) * 100:.3f}")
    print(f"ifs_untrimmed_pct = {(untrimmed / TARGET - 1) * 100:.3f}")
    print(f"offset_na = {offset(q_one, q_zero) * 1e9:.3f}")
    print(f"vg_offset_mv = {vg_offset:.3f}")


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        sys.exit(f"trim: {error}")
