#!/usr/bin/env python3
"""Driver sizes and non-overlap delay of the clock generator, from the delay and gm/ID tables."""
import math

import numpy as np

import delay
import gmid

UNIT = (0.5, 1.0)                 # inverter NMOS and PMOS widths, um
DELAY_CELL = (0.42, 0.84, 0.5)    # delay-chain inverter, um
SCALES = [1, 2, 3, 4, 6, 8]
GAP_MIN_NS = 0.5

# LOADS
SCR_GATE_FF = 10.0                # one SCR-DAC transmission-gate side, with its share of wire
WIRE_FF = 20.0
DAC_RZ_SWITCH_UM = 1.0


def gate_ff(kind, width, length=0.15):
    """Gate capacitance at mid-swing, fF."""
    data = gmid.table(kind, length)
    index = int(np.argmin(abs(data["vgs"] - 0.9)))
    return float(data["cgg"][index]) * width * 1e15


def inverter_ff(scale=1.0, length=0.15, widths=UNIT):
    return scale * (gate_ff("nfet", widths[0], length) + gate_ff("pfet", widths[1], length))


def comparator_clock_ff():
    tail = gate_ff("nfet", 2.0)
    compensation = 2 * gate_ff("nfet", 0.7)
    resets = 4 * gate_ff("pfet", 1.0)
    return tail + compensation + resets


def smallest_scale(load_ff, limit_ps, corner="ss_cold"):
    for scale in SCALES:
        if delay.delay("inv", load_ff, scale, corner) <= limit_ps:
            return scale
    raise SystemExit(f"size_clockgen: no driver meets {limit_ps} ps into {load_ff:.0f} fF")


def main():
    dac_rz_gate = gate_ff("pfet", DAC_RZ_SWITCH_UM)
    loads = {
        "P1, P1B": 2 * SCR_GATE_FF + WIRE_FF,
        "P2D, P2DB, P2X, P2XB": 2 * SCR_GATE_FF + 2 * dac_rz_gate + WIRE_FF,
        "PC": comparator_clock_ff() + 10.0,
        "RSTI, RSTIB": 3 * 5.0 + WIRE_FF,
        "DOUT": 10.0 + WIRE_FF,
    }
    # phases must switch within 110 ps at ss_cold; reset and DOUT are slow paths
    limits = {"P1, P1B": 110, "P2D, P2DB, P2X, P2XB": 110, "PC": 110, "RSTI, RSTIB": 200, "DOUT": 200}

    print("OUTPUT DRIVERS (inverter, unit 0.5/1 um)")
    drivers = {}
    for name, load in loads.items():
        scale = smallest_scale(load, limits[name])
        drivers[name] = scale
        print(f"  {name:22s} load {load:5.1f} fF  scale {scale}  wn={UNIT[0] * scale:g} wp={UNIT[1] * scale:g}"
              f"  {delay.delay('inv', load, scale, 'ss_cold'):.0f} ps at ss_cold")

    # Each pre-driver feeds the complement driver and a second stage of half its size, and the
    # phase 1 pre-driver also feeds the PC chain. Fanout is held to about 3.
    print("\nPRE-DRIVERS")
    predrivers = {}
    for name, extra in (("P1, P1B", inverter_ff(1)), ("P2D, P2DB, P2X, P2XB", 0.0)):
        scale = drivers[name]
        fanout = inverter_ff(scale) + inverter_ff(scale / 2) + extra
        predrivers[name] = math.ceil(2 * fanout / (3 * inverter_ff(1))) / 2
        print(f"  {name:22s} load {fanout:5.1f} fF  scale {predrivers[name]:g}"
              f"  wn={UNIT[0] * predrivers[name]:g} wp={UNIT[1] * predrivers[name]:g}  second stage scale {scale / 2:g}")
    print("  NAND2 1/1 um, NOR2 0.42/1.68 um, clock input and PC first stage at scale 2 and 1")

    # Release path that sets the gap from P2D falling to P1B falling: NOR2, delay chain, NAND2,
    # pre-driver and P1B driver. The chain is chosen at ff_hot, where the gates are fastest.
    phase = drivers["P1, P1B"]
    predriver = predrivers["P1, P1B"]
    fanout = inverter_ff(phase) + inverter_ff(phase / 2) + inverter_ff(1)
    cell_in = inverter_ff(1, DELAY_CELL[2], DELAY_CELL[:2])
    nand_in = gate_ff("nfet", 1.0) + gate_ff("pfet", 1.0)
    print("\nNON-OVERLAP DELAY CHAIN (inverters 0.42/0.84 um, L = 0.5 um)")
    for stages in range(2, 12, 2):
        gap = {}
        for corner in ("ff_hot", "tt", "ss_cold"):
            fixed = (delay.delay("nor2", cell_in, 1, corner)
                     + delay.delay("nand2", inverter_ff(predriver), 1, corner)
                     + delay.delay("inv", fanout, predriver, corner)
                     + delay.delay("inv", loads["P1, P1B"], phase, corner))
            chain = (stages - 1) * delay.delay("inv_l0.5", cell_in, 1, corner, "mean")
            chain += delay.delay("inv_l0.5", nand_in, 1, corner, "mean")
            gap[corner] = (fixed + chain) / 1000
        if gap["ff_hot"] >= GAP_MIN_NS:
            break
    print(f"  stages {stages}  estimated gap " + ", ".join(f"{c} {g:.2f} ns" for c, g in gap.items()))


if __name__ == "__main__":
    main()
