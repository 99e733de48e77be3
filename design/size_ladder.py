#!/usr/bin/env python3
"""Resistor and capacitor values of the reference ladder (ref_ladder) for a chosen centre V_FS."""
import argparse
import math

V_BENCH = 1.200          # bench reference
R_SOURCE = 10.0          # bench source resistance
V_CMX = 0.900
I_LADDER = 300e-6        # holds the VCMX source resistance under 1 kOhm at res high and 85 C
STEP = 0.00975           # of the centre V_FS
CODES = 32
I_DAC = 750e-9           # pushed into VTAP by the SCR-DAC
R_TREE = 380.0           # five series NMOS switches at tt, from the vfs bench
UNIT_AREA = 400.0        # um2, twice the mismatch floor for 1% steps
SHEET = 48.2             # res_generic_po, ohm per square
DELTA_W = 0.056          # electrical width loss, um
WIDE = 20.0              # rtop and rmid, which set the span
NARROW = 10.0            # rbottom
FILTER_R = 2000.0
FILTER_W = 2.0
MOS_CAP = 7.5e-15        # pfet in accumulation, F per um2
ELECTRODE_C = 5e-12
BOLTZMANN = 1.380649e-23


def length(ohms, width):
    return ohms / SHEET * (width - DELTA_W)


def unit_geometry(ohms):
    squares = ohms / SHEET
    # w * squares * (w - DELTA_W) = UNIT_AREA
    width = (squares * DELTA_W + math.sqrt((squares * DELTA_W) ** 2 + 4 * squares * UNIT_AREA)) / (2 * squares)
    return width, length(ohms, width)


def vcma_noise(resistance, capacitance, temp_c=85.0, f_low=100.0, f_high=100e3, points=2000):
    """Noise current in A rms that the filtered VCMA drives through the electrode capacitance."""
    four_kt_r = 4 * BOLTZMANN * (temp_c + 273.15) * resistance
    total = 0.0
    ratio = (f_high / f_low) ** (1 / points)
    frequency = f_low
    for _ in range(points):
        upper = frequency * ratio
        middle = math.sqrt(frequency * upper)
        corner = 1 / (2 * math.pi * resistance * capacitance)
        density = four_kt_r * (2 * math.pi * middle * ELECTRODE_C) ** 2 / (1 + (middle / corner) ** 2)
        total += density * (upper - frequency)
        frequency = upper
    return math.sqrt(total)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--vfs", type=float, default=0.542, help="centre V_FS in V (0.50 to 0.65)")
    args = parser.parse_args()
    if not 0.50 <= args.vfs <= 0.65:
        parser.error("centre V_FS outside 0.50 to 0.65 V")

    # NODE VOLTAGES WITH NO LOAD
    r_total = V_BENCH / I_LADDER - R_SOURCE
    v_pin = V_BENCH - R_SOURCE * I_LADDER
    unit_volts = STEP * args.vfs
    v_centre = v_pin - args.vfs
    r_above = (v_pin - v_centre) / I_LADDER + R_SOURCE
    r_thevenin = r_above * (r_total + R_SOURCE - r_above) / (r_total + R_SOURCE)
    # the DAC current lifts VTAP, so the string sits lower by that IR drop
    v_centre -= I_DAC * (r_thevenin + R_TREE)
    v_code0 = v_centre + (CODES - 1) / 2 * unit_volts
    v_code31 = v_centre - (CODES - 1) / 2 * unit_volts

    # SEGMENTS
    r_top = (v_pin - V_CMX) / I_LADDER
    r_mid = (V_CMX - v_code0) / I_LADDER
    r_unit = unit_volts / I_LADDER
    r_bottom = v_code31 / I_LADDER
    unit_w, unit_l = unit_geometry(r_unit)
    print(f"centre V_FS {args.vfs:.4f} V, ladder {I_LADDER * 1e6:.0f} uA, {r_total:.1f} Ohm, VREF pin {v_pin:.4f} V")
    print(f"VTAP code 0 {v_code0:.4f} V, code 31 {v_code31:.4f} V (no load)")
    print(f"rtop    {r_top:8.2f} Ohm  w={WIDE} l={length(r_top, WIDE):.2f}")
    print(f"rmid    {r_mid:8.2f} Ohm  w={WIDE} l={length(r_mid, WIDE):.2f}")
    print(f"unit    {r_unit:8.3f} Ohm  w={unit_w:.2f} l={unit_l:.2f}  ({unit_w * unit_l:.0f} um2, "
          f"mismatch {12 / math.sqrt(unit_w * unit_l):.2f}%)")
    print(f"rbottom {r_bottom:8.2f} Ohm  w={NARROW} l={length(r_bottom, NARROW):.2f}")
    print(f"VCMX source resistance {r_top * (r_total - r_top) / r_total:.0f} Ohm at nominal")
    print(f"VTAP source resistance {r_thevenin:.0f} Ohm from the ladder at the centre, plus the tree")

    # FILTERS AND DECOUPLING
    print(f"rfa, rfb {FILTER_R:.0f} Ohm  w={FILTER_W} l={length(FILTER_R, FILTER_W):.2f}")
    vcma_c = 20e-12
    vcmx_r = r_top * (r_total - r_top) / r_total * 1.22
    noise = vcma_noise(FILTER_R * 1.22 + vcmx_r, vcma_c)
    print(f"VCMA 20 pF: corner {1 / (2 * math.pi * FILTER_R * vcma_c) / 1e6:.1f} MHz, "
          f"noise through 5 pF {noise * 1e12:.1f} pA rms at 85 C with res high")
    print(f"one pfet cap w=20 l=4 is about {80 * MOS_CAP * 1e12:.2f} pF")


if __name__ == "__main__":
    main()
