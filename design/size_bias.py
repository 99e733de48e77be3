#!/usr/bin/env python3
"""Unit counts, device sizes and mismatch estimates of the bias mirrors."""
import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import gmid  # noqa: E402

I_MASTER = 10e-6
TARGETS = {"IB1": 10e-6, "IB2": 5e-6, "IB3": 5e-6, "ID2": 0.71e-6, "ID3": 1.71e-6}
UNITS_IB2 = 35          # IB2 and IB3 in units, chosen so that ID2 and ID3 round to whole units

# PMOS MIRROR UNIT AND CASCODE
UNIT_W = 1.0
UNIT_L = 20.0
CASCODE_W = 1.0         # per unit
CASCODE_L = 1.0

# NMOS MASTER, FOUR PAIRS A SIDE
NMOS_PAIRS = 4
NMOS_W = 8.0
NMOS_L = 20.0
UPPER_W = 16.0          # nfet_01v8_lvt
UPPER_L = 4.0
CASCODE_BIAS_W = 8.0    # PMOS diode of the cascode gate, fed by one more NMOS pair
CASCODE_BIAS_L = 20.0

# the kit's Vt matching constants in V um
AVT_PFET = 5.856e-3
AVT_NFET = 3.356e-3
TABLE_L = 4.0


def gm_id(kind, width, length, current):
    # The tables stop at L = 4, so look up the device of the same W/L at that length.
    table = gmid.table(kind, TABLE_L)
    keep = table["id"].argsort()
    per_um = current / (width * TABLE_L / length)
    return float(np.interp(per_um, table["id"][keep], (table["gm"] / table["id"])[keep]))


def main():
    unit = TARGETS["IB2"] / UNITS_IB2
    diode = round(I_MASTER / unit)
    unit_gm_id = gm_id("pfet", UNIT_W, UNIT_L, unit)
    unit_sigma = unit_gm_id * AVT_PFET / math.sqrt(UNIT_W * UNIT_L)
    print(f"PMOS unit {unit * 1e9:.1f} nA, w={UNIT_W:g} l={UNIT_L:g}, gm/ID about {unit_gm_id:.1f}, "
          f"{unit_sigma * 100:.2f}% current sigma a unit")
    print(f"PMOS cascode w={CASCODE_W:g} l={CASCODE_L:g} a unit; every branch has m = mult = its units")

    nmos_current = I_MASTER / NMOS_PAIRS
    nmos_gm_id = gm_id("nfet", NMOS_W, NMOS_L, nmos_current)
    nmos_sigma = nmos_gm_id * AVT_NFET / math.sqrt(NMOS_PAIRS * NMOS_W * NMOS_L) * math.sqrt(2)
    print(f"NMOS master and sink: {NMOS_PAIRS} pairs a side of w={NMOS_W:g} l={NMOS_L:g} under "
          f"nfet_01v8_lvt w={UPPER_W:g} l={UPPER_L:g}, gm/ID about {nmos_gm_id:.1f}, "
          f"{nmos_sigma * 100:.2f}% sink sigma")
    print(f"cascode bias: one pair ({nmos_current * 1e6:.1f} uA) into w={CASCODE_BIAS_W:g} l={CASCODE_BIAS_L:g}")

    outputs = {"diode": I_MASTER} | TARGETS
    for name, target in outputs.items():
        count = round(target / unit)
        sigma = math.hypot(unit_sigma * math.sqrt(1 / count + 1 / diode), nmos_sigma)
        line = f"{name}: {count} units, m={count} mult={count}  {count * unit * 1e6:.3f} uA"
        if name != "diode":
            line += f"  ({(count * unit / target - 1) * 100:+.2f}%), about {sigma * 100:.2f}% sigma"
        print(line)


if __name__ == "__main__":
    main()
