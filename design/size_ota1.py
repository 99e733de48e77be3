#!/usr/bin/env python3
"""Sizes of OTA1, the two-stage Miller amplifier of the first integrator, with its offset and loop estimates."""
import math

import numpy as np

import gmid

# LOAD
C_I = 40 * 62.5e-15
C_ELECTRODE = 5e-12
C_WIRE_IIN = 0.15e-12
C_WIRE_V1 = 0.10e-12
R_NEXT = 200e3                    # integrator 2 input resistor to its virtual ground

# CURRENTS
I_UNIT = 5e-6                     # NMOS bias unit, w=9.2 l=4
UNIT_W, UNIT_L = 9.2, 4.0
DIODE_UNITS, TAIL_UNITS, LOAD_UNITS = 2, 16, 25

# MATCHED DEVICES, FINGERS A SIDE
PAIR_FINGERS, PAIR_W, PAIR_L = 4, 45.0, 2.0
MIRROR_FINGERS, MIRROR_W, MIRROR_L = 4, 17.5, 2.7

# OUTPUT STAGE
STAGE2_FINGERS, STAGE2_L = 10, 0.75
# The ota1 bench puts x on d1 at w=4.2. The tables, made at |Vds| = 0.9 V, give about 4.6.
STAGE2_W = 4.2

# COMPENSATION
CC_SIDE = 26.25
RZ_LENGTH = 4.4

# KIT MISMATCH
# sw_mm_vth0 of the kit's 1.8 V devices, in V um, divided by sqrt(w l) for each instance
AVT = {"nfet": 3.356e-3, "pfet": 5.856e-3}

# RESISTOR AND MIM FITS
# res_high_po w=0.35 fitted in ngspice at tt and 27 C: head 963 ohm, body 995 ohm/um
R_HEAD, R_PER_UM = 963.0, 995.0
MIM_PER_UM2 = 2.0e-15
# Drain junction per um of width at ad = 0.29 w, from the kit's cj, cjsws and cjswgs at zero bias
JUNCTION_PER_UM = 0.6e-15


def operating_point(kind, length, width, current):
    """Small-signal figures of a device of the given width at a drain current, from the tt tables."""
    data = gmid.table(kind, length)
    keep = np.argsort(data["id"])
    density = current / width
    column = {name: float(np.interp(density, data["id"][keep], data[name][keep])) for name in data.dtype.names}
    return {
        "gm_id": column["gm"] / column["id"],
        "gm": column["gm"] * width,
        "gds": column["gds"] * width,
        "cgg": column["cgg"] * width,
        "cdrain": (column["cgd"] + JUNCTION_PER_UM) * width,
        "vgs": column["vgs"],
    }


def width_for_vgs(kind, length, vgs, current):
    data = gmid.table(kind, length)
    keep = np.argsort(data["vgs"])
    return current / float(np.interp(vgs, data["vgs"][keep], data["id"][keep]))


def main():
    tail = TAIL_UNITS * I_UNIT
    side = tail / 2
    stage2 = LOAD_UNITS * I_UNIT

    pair = operating_point("nfet", PAIR_L, PAIR_FINGERS * PAIR_W, side)
    mirror = operating_point("pfet", MIRROR_L, MIRROR_FINGERS * MIRROR_W, side)
    unit = operating_point("nfet", UNIT_L, UNIT_W, I_UNIT)
    load = operating_point("nfet", UNIT_L, LOAD_UNITS * UNIT_W, stage2)
    stage2_w = width_for_vgs("pfet", STAGE2_L, mirror["vgs"], stage2)
    output = operating_point("pfet", STAGE2_L, STAGE2_FINGERS * STAGE2_W, stage2)

    # OFFSET SIGMA
    # Each side averages its fingers, and the mirror's share is referred to the input by gm3/gm1.
    pair_area = PAIR_FINGERS * PAIR_W * PAIR_L
    mirror_area = MIRROR_FINGERS * MIRROR_W * MIRROR_L
    ratio = mirror["gm"] / pair["gm"]
    sigma_pair = math.sqrt(2) * AVT["nfet"] / math.sqrt(pair_area)
    sigma_mirror = math.sqrt(2) * AVT["pfet"] / math.sqrt(mirror_area) * ratio
    sigma = math.hypot(sigma_pair, sigma_mirror)

    # POLES AND MARGIN
    c_c = MIM_PER_UM2 * (CC_SIDE + 0.15) ** 2
    r_z = R_HEAD + R_PER_UM * RZ_LENGTH
    c_in = C_ELECTRODE + C_WIRE_IIN + pair["cgg"]
    beta = C_I / (C_I + c_in)
    c_out = C_I * c_in / (C_I + c_in) + C_WIRE_V1
    c_x = output["cgg"] + pair["cdrain"] + mirror["cdrain"]
    c_d1 = 2 * mirror["cgg"] + pair["cdrain"]
    gm6 = output["gm"]
    gbw = pair["gm"] / (2 * math.pi * c_c)
    ugf = beta * gbw
    p_mirror = mirror["gm"] / (2 * math.pi * c_d1)
    p2 = gm6 * c_c / (c_x * c_out + c_c * (c_x + c_out)) / (2 * math.pi)
    p3 = 1 / (2 * math.pi * r_z * c_x)
    zero = 1 / (2 * math.pi * c_c * (r_z - 1 / gm6))
    lag_mirror = math.degrees(math.atan(ugf / p_mirror) - math.atan(ugf / (2 * p_mirror)))
    lag_poles = math.degrees(math.atan(ugf / p2) + math.atan(ugf / p3))
    pm = 90 - lag_poles - lag_mirror + math.degrees(math.atan(ugf / zero))

    # GAIN
    a1 = pair["gm"] / (pair["gds"] + mirror["gds"])
    a2 = gm6 / (output["gds"] + load["gds"] + 1 / R_NEXT)

    print("OTA1 sizes (w, l in um, per finger)")
    print(f"  bias diode   nfet w={UNIT_W} l={UNIT_L:g} m={DIODE_UNITS}  gm/ID {unit['gm_id']:.1f}")
    print(f"  tail         nfet w={UNIT_W} l={UNIT_L:g} m={TAIL_UNITS}  {tail * 1e6:.0f} uA")
    print(f"  input pair   nfet w={PAIR_W:g} l={PAIR_L:g}, {PAIR_FINGERS} fingers a side  "
          f"gm/ID {pair['gm_id']:.1f}, vgs {pair['vgs']:.3f}")
    print(f"  mirror       pfet w={MIRROR_W:g} l={MIRROR_L:g}, {MIRROR_FINGERS} fingers a side  "
          f"gm/ID {mirror['gm_id']:.1f}, vsg {mirror['vgs']:.3f}")
    print(f"  stage 2      pfet w={STAGE2_W:g} l={STAGE2_L:g} m={STAGE2_FINGERS}  {stage2 * 1e6:.0f} uA, "
          f"w={stage2_w / STAGE2_FINGERS:.2f} for the mirror's vsg")
    print(f"  stage 2 load nfet w={UNIT_W} l={UNIT_L:g} m={LOAD_UNITS}")
    print(f"  Cc {c_c * 1e15:.0f} fF, MIM w=l={CC_SIDE:g}")
    print(f"  Rz {r_z:.0f} ohm, res_high_po l={RZ_LENGTH:g}")
    print("Offset sigma from the kit's coefficients, at tt")
    print(f"  pair   {sigma_pair * 1e3:.3f} mV ({pair_area:.0f} um2 a side)")
    print(f"  mirror {sigma_mirror * 1e3:.3f} mV ({mirror_area:.0f} um2 a side, gm3/gm1 {ratio:.2f})")
    print(f"  total  {sigma * 1e3:.3f} mV")
    print("Loop estimates at tt")
    print(f"  gm1 {pair['gm'] * 1e3:.3f} mS, gm3 {mirror['gm'] * 1e3:.3f} mS, gm6 {gm6 * 1e3:.3f} mS")
    print(f"  beta {beta:.3f}, GBW {gbw / 1e6:.0f} MHz, loop ugf {ugf / 1e6:.1f} MHz")
    print(f"  mirror pole {p_mirror / 1e6:.0f} MHz, p2 {p2 / 1e6:.0f} MHz, Rz pole {p3 / 1e6:.0f} MHz, "
          f"Rz zero {zero / 1e6:.0f} MHz")
    print(f"  pm {pm:.0f} deg")
    print(f"  dc gain {20 * math.log10(a1 * a2):.1f} dB (stage 1 {20 * math.log10(a1):.1f}, "
          f"stage 2 {20 * math.log10(a2):.1f})")
    print(f"  current from VDD {(tail + stage2) * 1e6:.0f} uA, plus IB")


if __name__ == "__main__":
    main()
