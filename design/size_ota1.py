#!/usr/bin/env python3
"""Sizes of OTA1, the two-stage Miller amplifier of the first integrator, from the gm/ID tables."""
import math

import gmid

# LOAD AND TARGETS
C_I = 40 * 62.5e-15
C_ELECTRODE = 5e-12
C_WIRE_IIN = 0.15e-12
C_WIRE_V1 = 0.10e-12
R_NEXT = 200e3                    # integrator 2 input resistor to its virtual ground
GBW_TARGET = 100e6                # at tt, to keep 70 MHz at ss_hot

# UNIT CURRENTS
I_UNIT_N = 5e-6                   # NMOS mirror unit, IB diode is two units
I_UNIT_P = 12.5e-6                # PMOS mirror unit
M_DIODE, M_TAIL, M_LOAD2 = 2, 10, 25
M_MIRROR, M_STAGE2 = 2, 10

# RESISTOR AND MIM FITS
# res_high_po w=0.35 fitted in ngspice at tt and 27 C: head 963 ohm, body 995 ohm/um
R_HEAD, R_PER_UM = 963.0, 995.0
MIM_PER_UM2 = 2.0e-15


def res_high_po_length(resistance):
    return (resistance - R_HEAD) / R_PER_UM


def mim_side(capacitance):
    return math.sqrt(capacitance / MIM_PER_UM2) - 0.15


def main():
    tail_current = M_TAIL * I_UNIT_N
    stage2_current = M_STAGE2 * I_UNIT_P

    unit_n = gmid.size("nfet", 1.0, 16, I_UNIT_N)
    pair = gmid.size("nfet", 1.0, 17, tail_current / 2)
    unit_p = gmid.size("pfet", 0.5, 13, I_UNIT_P)
    stage2 = gmid.size("pfet", 0.5, 13, stage2_current)
    load2 = gmid.size("nfet", 1.0, 16, stage2_current)
    mirror = gmid.size("pfet", 0.5, 13, tail_current / 2)

    # compensation from the GBW target, then the output pole with the real load
    c_c = pair["gm"] / (2 * math.pi * GBW_TARGET)
    c_in = C_ELECTRODE + C_WIRE_IIN + pair["cgg"]
    beta = C_I / (C_I + c_in)
    c_out = C_I * c_in / (C_I + c_in) + C_WIRE_V1 + 0.2 * (stage2["cgg"] + load2["cgg"])
    c_x = stage2["cgg"] + 0.3 * mirror["cgg"]
    gm2 = stage2["gm"]
    p2 = gm2 * c_c / (c_x * c_out + c_c * (c_x + c_out)) / (2 * math.pi)
    r_z = (1 + c_out / c_c) / gm2
    loop_ugf = beta * GBW_TARGET
    pm = 90 - math.degrees(math.atan(loop_ugf / p2))
    a1 = pair["gm"] / (pair["gds"] + mirror["gds"])
    a2 = gm2 / (stage2["gds"] + load2["gds"] + 1 / R_NEXT)
    vov_headroom = 0.9 - pair["vgs"]

    print("OTA1 sizes (w, l in um, per finger, m fingers)")
    print(f"  bias diode  nfet w={unit_n['w']:.2f} l=1 m={M_DIODE}  vgs={unit_n['vgs']:.3f}")
    print(f"  tail        nfet w={unit_n['w']:.2f} l=1 m={M_TAIL}  {tail_current*1e6:.0f} uA")
    print(f"  input pair  nfet w={pair['w']/2:.2f} l=1 m=2  vgs={pair['vgs']:.3f}, "
          f"tail at {vov_headroom:.3f} V")
    print(f"  mirror      pfet w={unit_p['w']:.2f} l=0.5 m={M_MIRROR}  vsg={unit_p['vgs']:.3f}")
    print(f"  stage 2     pfet w={unit_p['w']:.2f} l=0.5 m={M_STAGE2}  {stage2_current*1e6:.0f} uA")
    print(f"  stage 2 load nfet w={unit_n['w']:.2f} l=1 m={M_LOAD2}")
    print(f"  Cc {c_c*1e15:.0f} fF, MIM w=l={mim_side(c_c):.2f}")
    print(f"  Rz {r_z:.0f} ohm, res_high_po l={res_high_po_length(r_z):.2f}")
    print("Estimates at tt")
    print(f"  gm1 {pair['gm']*1e3:.3f} mS, gm2 {gm2*1e3:.3f} mS")
    print(f"  beta {beta:.3f}, loop ugf {loop_ugf/1e6:.1f} MHz, p2 {p2/1e6:.0f} MHz, pm {pm:.0f} deg")
    print(f"  dc gain {20*math.log10(a1*a2):.1f} dB (stage 1 {20*math.log10(a1):.1f}, "
          f"stage 2 {20*math.log10(a2):.1f})")
    print(f"  current from VDD {(tail_current + stage2_current)*1e6:.0f} uA, plus IB")
    print(f"  C_I reset resistor 30 kohm, res_high_po l={res_high_po_length(30e3):.2f}")


if __name__ == "__main__":
    main()
