#!/usr/bin/env python3
"""Sizes of the integrator 2 and 3 cell (int_rc) from the gm/ID tables and the kit's passive models."""
import math
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import gmid  # noqa: E402

# LOOP VALUES
R_INT = 400e3
C_INT2 = 259e-15
C_INT3 = 234e-15
I_IB = 5e-6

# CURRENTS
UNITS_TAIL = 6           # tail in IB units
I_TAIL = UNITS_TAIL * I_IB
I_BIAS = I_IB / 4        # each of the two bias branches
TOP_RATIO = 16           # fold sources against the VBP replica
I_FOLD = TOP_RATIO * I_BIAS
I_CASC = I_FOLD - I_TAIL / 2
V_TOP = 0.25             # drop across the fold sources, set by R_b
C_LOAD = 400e-15         # MIM on OUT, puts the loop unity gain near 60 MHz

# RES_HIGH_PO, W = 0.35
R_SEGMENTS = 4
RES_W = 0.35
RES_SHEET = 325.0
HEAD_SHEET = 345.8312


def high_po_weff(width):
    return width - 0.001 - 0.0672 * max(0.69 - width, 0)


def high_po_ohms(width, length):
    weff = high_po_weff(width)
    return HEAD_SHEET / (weff + 0.1558) + RES_SHEET * (length + 0.247) / weff


def high_po_length(width, ohms):
    weff = high_po_weff(width)
    return (ohms - HEAD_SHEET / (weff + 0.1558)) * weff / RES_SHEET - 0.247


def mim_side(farads):
    return math.sqrt(farads / 2e-15) - 0.15


def report(name, kind, length, gm_id, current):
    sized = gmid.size(kind, length, gm_id, current)
    print(f"{name:12s} {kind} L={length:<4g} gm/ID={gm_id:<4g} I={current * 1e6:5.2f} uA  "
          f"W={sized['w']:6.2f} um  VGS={sized['vgs']:.3f} V  gm={sized['gm'] * 1e6:6.1f} uS  "
          f"gds={sized['gds'] * 1e6:5.2f} uS  Cgg={sized['cgg'] * 1e15:6.1f} fF")
    return sized


def main():
    print("TRANSISTORS")
    unit = report("IB diode", "nfet", 2.0, 12, I_IB)
    report("bias sink", "nfet", 2.0, 12, I_BIAS)
    print(f"NMOS finger w={unit['w'] / 4:.2f}: IB diode m=4, tail m={4 * UNITS_TAIL}, bias sinks m=1")
    pair = report("input pair", "nfet", 0.5, 21.2, I_TAIL / 2)
    top = report("fold source", "pfet", 1.0, 12, I_FOLD)
    casc = report("cascode", "pfet", 0.5, 15, I_CASC)
    mirror = report("nmos mirror", "nfet", 1.0, 12, I_CASC)
    print(f"tail = {UNITS_TAIL} units, {I_TAIL * 1e6:.1f} uA; fold {I_FOLD * 1e6:.1f} uA; "
          f"cascode {I_CASC * 1e6:.2f} uA; total from VDD {(2 * I_FOLD + 2 * I_BIAS) * 1e6:.1f} uA")
    print(f"PMOS fingers: fold source w={top['w'] / TOP_RATIO:.2f} m={TOP_RATIO} against one for VBP, "
          f"cascode w={casc['w'] * I_BIAS / I_CASC:.2f} m={round(I_CASC / I_BIAS)} against one in each replica")
    r_b = V_TOP / I_BIAS
    print(f"R_b = {r_b / 1e3:.0f} kOhm, two segments of l = {high_po_length(RES_W, r_b / 2):.2f} um")

    print("PASSIVES")
    segment = high_po_length(RES_W, R_INT / R_SEGMENTS)
    print(f"R = {R_SEGMENTS} x res_high_po w={RES_W} l={segment:.2f} "
          f"({R_SEGMENTS * high_po_ohms(RES_W, segment) / 1e3:.1f} kOhm)")
    print(f"C2 = cap_mim_m3_1 side {mim_side(C_INT2):.2f} um, C3 side {mim_side(C_INT3):.2f} um")
    print(f"load capacitor side {mim_side(C_LOAD):.2f} um")

    print("ESTIMATES")
    gain = pair["gm"] / (1 / R_INT + mirror["gds"])
    print(f"DC gain with 400 kOhm load about {20 * math.log10(gain):.1f} dB")
    c_vg = pair["cgg"] / 2 + 20e-15
    beta = C_INT3 / (C_INT3 + c_vg)
    c_out = C_LOAD + 30e-15 + C_INT3 * c_vg / (C_INT3 + c_vg)
    print(f"loop unity gain of integrator 3 about {pair['gm'] * beta / (2 * math.pi * c_out) / 1e6:.0f} MHz "
          f"(feedback factor {beta:.2f})")


if __name__ == "__main__":
    main()
