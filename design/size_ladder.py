#!/usr/bin/env python3
"""Resistor values of the reference ladder (ref_ladder) for a chosen centre V_FS, and its netlist."""
import argparse
import math
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
V_BENCH = 1.200          # bench reference
R_SOURCE = 10.0          # bench source resistance
V_CMX = 0.900
I_LADDER = 300e-6        # holds the VCMX source resistance under 1 kOhm at res high and 85 C
STEP = 0.00978           # of the centre V_FS
CODES = 32
I_DAC = 750e-9           # drawn from VH and returned into VL by the SCR-DAC
R_TREE_HIGH = 540.0      # five PMOS switches at tt
R_TREE_LOW = 220.0       # five NMOS switches at tt
UNIT_AREA = 400.0        # um2, twice the mismatch floor for 1% steps
SHEET = 48.2             # res_generic_po, ohm per square
DELTA_W = 0.056          # electrical width loss, um
WIDE = 20.0              # rtop and the middle resistors
NARROW = 10.0            # rbottom
FILTER_R = 2000.0
FILTER_W = 2.0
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


def ladder(vfs):
    """Segment values for a loaded centre V_FS, each tap pair symmetric about VCMX."""
    r_total = V_BENCH / I_LADDER - R_SOURCE
    v_pin = V_BENCH - R_SOURCE * I_LADDER
    unit_volts = STEP * vfs / 2

    # the DAC pulls VH down and pushes VL up, so the string sits wider by those IR drops
    r_above_vh = v_pin - V_CMX - vfs / 2
    r_thevenin_high = (r_above_vh / I_LADDER + R_SOURCE) * (V_CMX + vfs / 2) / V_BENCH
    r_thevenin_low = (V_CMX - vfs / 2) / I_LADDER * (v_pin - V_CMX + vfs / 2) / V_BENCH
    half = vfs / 2 + I_DAC * (r_thevenin_high + R_TREE_HIGH + r_thevenin_low + R_TREE_LOW) / 2
    spread = (CODES - 1) / 2 * unit_volts
    values = {
        "v_pin": v_pin,
        "r_total": r_total,
        "r_top": (v_pin - V_CMX - half - spread) / I_LADDER,
        "r_mid": (half - spread) / I_LADDER,
        "r_unit": unit_volts / I_LADDER,
        "r_bottom": (V_CMX - half - spread) / I_LADDER,
        "vh_range": (V_CMX + half - spread, V_CMX + half + spread),
        "vl_range": (V_CMX - half - spread, V_CMX - half + spread),
        "r_thevenin": (r_thevenin_high, r_thevenin_low),
    }
    return values


def resistor(name, node_a, node_b, ohms, width):
    return f"{name} {node_a} {node_b} sky130_fd_pr__res_generic_po w={width:.2f} l={length(ohms, width):.2f}"


def tree(prefix, string, out, nfet, gate_zero, gate_one):
    """Five levels of 2:1 selection; gate_zero and gate_one give the line that closes each branch."""
    lines = []
    nodes = [f"{string}{k}" for k in range(CODES)]
    for level in range(5):
        merged = [out] if level == 4 else [f"{prefix}{level}_{k}" for k in range(len(nodes) // 2)]
        for k, node in enumerate(nodes):
            gate = (gate_one if k % 2 else gate_zero).format(bit=level)
            if nfet:
                device = "sky130_fd_pr__nfet_01v8_lvt w=40 l=0.15 ad=11.6 as=11.6 pd=80.58 ps=80.58"
                body = "VSS"
            else:
                device = "sky130_fd_pr__pfet_01v8_lvt w=80 l=0.35 ad=23.2 as=23.2 pd=160.58 ps=160.58"
                body = "VREF"
            lines.append(f"x{prefix}{level}_{k} {node} {gate} {merged[k // 2]} {body} {device}")
        nodes = merged
    return lines


def netlist(vfs):
    values = ladder(vfs)
    unit_w, unit_l = unit_geometry(values["r_unit"])
    unit = f"sky130_fd_pr__res_generic_po w={unit_w:.2f} l={unit_l:.2f}"
    out = [
        f"* Written by design/size_ladder.py --netlist for a centre V_FS of {vfs:.4f} V; edit the script, not this file.",
        ".subckt ref_ladder VDD VSS VREF TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 VH VL VCMX VCMA VCMB",
        "",
        f"* LADDER, {I_LADDER * 1e6:.0f} UA",
        resistor("xrtop", "VREF", "h31", values["r_top"], WIDE) + f" $ {values['r_top']:.1f} Ohm",
        resistor("xrmidh", "h0", "VCMX", values["r_mid"], WIDE) + f" $ {values['r_mid']:.1f} Ohm",
        resistor("xrmidl", "VCMX", "l0", values["r_mid"], WIDE),
        resistor("xrbot", "l31", "VSS", values["r_bottom"], NARROW) + f" $ {values['r_bottom']:.1f} Ohm",
        "",
        f"* TRIM STRINGS, 2 X 31 UNITS OF {values['r_unit']:.3f} OHM AND {UNIT_AREA:.0f} UM2",
        "* Code k takes h_k above VCMX and l_k below it, so the two taps move apart by one unit each per code.",
    ]
    out += [f"xuh{k} h{k + 1} h{k} {unit}" for k in range(CODES - 1)]
    out += [f"xul{k} l{k} l{k + 1} {unit}" for k in range(CODES - 1)]
    out += [
        "",
        "* LOWER SELECTION TREE",
        "* Low-threshold NMOS pass switches, on VL between 0.75 and 0.79 V. They carry the DAC's 750 nA, so",
        "* their width keeps the code-dependent part of that drop under a tenth of a step.",
    ]
    out += tree("sl", "l", "VL", True, "trim{bit}_b", "trim{bit}_t")
    out += [
        "",
        "* UPPER SELECTION TREE",
        "* Low-threshold PMOS with their wells on VREF, because VH sits between 1.01 and 1.05 V, where an NMOS",
        "* with 1.7 V on its gate is nearly off at ss_cold. An 80 um switch holds the tree near 0.7 kOhm there.",
    ]
    out += tree("sh", "h", "VH", False, "trim{bit}_t", "trim{bit}_b")
    out += ["", "* TRIM BUFFERS"]
    for bit in range(5):
        out += [
            f"xbn{bit}a trim{bit}_b TRIM{bit} VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58",
            f"xbp{bit}a trim{bit}_b TRIM{bit} VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58",
            f"xbn{bit}b trim{bit}_t trim{bit}_b VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58",
            f"xbp{bit}b trim{bit}_t trim{bit}_b VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58",
        ]
    out += [
        "",
        "* COMMON-MODE FILTERS",
        resistor("xrfa", "VCMX", "VCMA", FILTER_R, FILTER_W) + " $ 2 kOhm, 4 MHz with 20 pF",
        resistor("xrfb", "VCMX", "VCMB", FILTER_R, FILTER_W) + " $ 2 kOhm, 8 MHz with 10 pF",
        "",
        "* DECOUPLING",
        "* PMOS capacitors with the well at VSS work in accumulation, so they keep their capacitance at 0.7 to 1.1 V.",
        "xdx VSS VCMX VSS VSS sky130_fd_pr__pfet_01v8 w=20 l=4 m=33 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 20 pF",
        "xda VSS VCMA VSS VSS sky130_fd_pr__pfet_01v8 w=20 l=4 m=33 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 20 pF",
        "xdb VSS VCMB VSS VSS sky130_fd_pr__pfet_01v8 w=20 l=4 m=17 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 10 pF",
        "xdh VSS VH VSS VSS sky130_fd_pr__pfet_01v8 w=20 l=4 m=33 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 20 pF",
        "xdl VSS VL VSS VSS sky130_fd_pr__pfet_01v8 w=20 l=4 m=33 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ 20 pF",
        "",
        "* WIRE LOADS",
        "cw_vh VH VSS 20f $ route to the SCR-DAC",
        "cw_vl VL VSS 20f $ route to the SCR-DAC",
        "cw_vcmx VCMX VSS 20f $ route to the SCR-DAC",
        "cw_vcma VCMA VSS 20f $ route to OTA1",
        "cw_vcmb VCMB VSS 40f $ route to integrators 2 and 3 and the comparator",
        ".ends",
    ]
    return "\n".join(out) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--vfs", type=float, default=0.2627, help="loaded centre V_FS in V (0.25 to 0.32)")
    parser.add_argument("--netlist", action="store_true", help="write cells/ref_ladder.spice")
    args = parser.parse_args()
    if not 0.25 <= args.vfs <= 0.32:
        parser.error("centre V_FS outside 0.25 to 0.32 V")

    values = ladder(args.vfs)
    unit_w, unit_l = unit_geometry(values["r_unit"])
    print(f"centre V_FS {args.vfs:.4f} V, ladder {I_LADDER * 1e6:.0f} uA, {values['r_total']:.1f} Ohm, "
          f"VREF pin {values['v_pin']:.4f} V")
    print(f"VH {values['vh_range'][0]:.4f} to {values['vh_range'][1]:.4f} V, "
          f"VL {values['vl_range'][0]:.4f} to {values['vl_range'][1]:.4f} V (no load)")
    print(f"rtop    {values['r_top']:8.2f} Ohm  w={WIDE} l={length(values['r_top'], WIDE):.2f}")
    print(f"rmid    {values['r_mid']:8.2f} Ohm  w={WIDE} l={length(values['r_mid'], WIDE):.2f}, twice")
    print(f"unit    {values['r_unit']:8.3f} Ohm  w={unit_w:.2f} l={unit_l:.2f}  ({unit_w * unit_l:.0f} um2, "
          f"mismatch {12 / math.sqrt(unit_w * unit_l):.2f}%)")
    print(f"rbottom {values['r_bottom']:8.2f} Ohm  w={NARROW} l={length(values['r_bottom'], NARROW):.2f}")
    print(f"Thevenin resistance at VH {values['r_thevenin'][0]:.0f} Ohm and at VL {values['r_thevenin'][1]:.0f} Ohm, "
          "plus the trees")

    vcma_c = 20e-12
    r_top_all = V_BENCH / I_LADDER - V_CMX / I_LADDER
    vcmx_r = r_top_all * (values["r_total"] - r_top_all) / values["r_total"] * 1.22
    noise = vcma_noise(FILTER_R * 1.22 + vcmx_r, vcma_c)
    print(f"VCMA 20 pF: corner {1 / (2 * math.pi * FILTER_R * vcma_c) / 1e6:.1f} MHz, "
          f"noise through 5 pF {noise * 1e12:.1f} pA rms at 85 C with res high")

    if args.netlist:
        path = ROOT / "cells" / "ref_ladder.spice"
        path.write_text(netlist(args.vfs))
        print(f"wrote {path.relative_to(ROOT)}")


if __name__ == "__main__":
    main()
