#!/usr/bin/env python3
"""Unit counts and device sizes of the bias mirrors."""
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import gmid  # noqa: E402

I_MASTER = 10e-6
TARGETS = {"IB1": 10e-6, "IB2": 5e-6, "IB3": 5e-6, "ID2": 0.71e-6, "ID3": 1.71e-6}
UNITS_IB2 = 35          # IB2 and IB3 in units, chosen so that ID2 and ID3 round to whole units
UNIT_W = 0.5            # PMOS unit finger, L = 4
UNIT_L = 4.0
NMOS_L = 8.0


def main():
    unit = TARGETS["IB2"] / UNITS_IB2
    print(f"PMOS unit {unit * 1e9:.1f} nA, w={UNIT_W} l={UNIT_L}")
    per_um = unit / UNIT_W
    table = gmid.table("pfet", UNIT_L)
    keep = table["id"].argsort()
    gm_id = np.interp(per_um, table["id"][keep], (table["gm"] / table["id"])[keep])
    print(f"unit gm/ID about {gm_id:.1f}")
    diode = round(I_MASTER / unit)
    print(f"PMOS diode m={diode} ({diode * unit * 1e6:.2f} uA)")
    for name, target in TARGETS.items():
        count = round(target / unit)
        print(f"{name}: m={count}  {count * unit * 1e6:.3f} uA  ({(count * unit / target - 1) * 100:+.2f}%)")
    # L=8 is outside the tables, so size the NMOS at L=4 and double both W and L
    nmos = gmid.size("nfet", 4.0, 12, I_MASTER)
    print(f"NMOS diode and sink w={2 * nmos['w']:.1f} l={NMOS_L} (gm/ID about 12, VGS {nmos['vgs']:.2f} V)")


if __name__ == "__main__":
    main()
