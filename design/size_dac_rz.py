#!/usr/bin/env python3
"""Mirror and switch sizes of the return-to-zero DAC, from the gm/ID tables."""
import gmid

CURRENT = 2e-6                    # design point; the cell must work from 0.5 to 5 uA
RANGE = (0.5e-6, 5e-6)
NMOS_L = 4.0
NMOS_GM_ID = 10
SELF_CASCODE_RATIO = 16           # top W/L over bottom W/L
NMOS_TOP_L = 1.0
PMOS_L = 4.0
PMOS_GM_ID = 12.5
SWITCH_W = 1.0
SWITCH_L = 0.15
VCM = 0.9


def round_to(value, step):
    return round(value / step) * step


def main():
    bottom = gmid.size("nfet", NMOS_L, NMOS_GM_ID, CURRENT)
    bottom_w = round_to(bottom["w"], 0.25)
    top_w = SELF_CASCODE_RATIO * bottom_w / NMOS_L * NMOS_TOP_L
    source = gmid.size("pfet", PMOS_L, PMOS_GM_ID, CURRENT)
    source_w = round_to(source["w"], 1.0)

    print("NMOS REFERENCE, MIRROR AND SINK (self-cascode stacks, gates on IREF)")
    print(f"  bottom w={bottom_w:g} l={NMOS_L:g}  gm/ID {NMOS_GM_ID}  vgs {bottom['vgs']:.3f} V"
          f"  gds/ID {bottom['gds'] / CURRENT:.3f} /V")
    print(f"  top    w={top_w:g} l={NMOS_TOP_L:g}  W/L {SELF_CASCODE_RATIO} times the bottom device")

    print("PMOS REFERENCE AND SOURCE")
    print(f"  w={source_w:g} l={PMOS_L:g}  gm/ID {PMOS_GM_ID}  vsg {source['vgs']:.3f} V"
          f"  gds/ID {source['gds'] / CURRENT:.4f} /V")

    # Systematic error of a plain mirror pair from the drain voltages of the design point
    vsd_out = 1.8 - VCM
    pmos_error = source["gds"] / CURRENT * (vsd_out - source["vgs"])
    print(f"  plain-mirror error from Vsd {source['vgs']:.2f} to {vsd_out:.2f} V: {100 * pmos_error:+.2f} %")

    print("STEERING SWITCHES")
    for kind in ("nfet", "pfet"):
        data = gmid.table(kind, SWITCH_L)
        for current in RANGE:
            # The on switch sits between its source node and the 0.9 V output, so this gate drive
            # at the largest current sets how far the source node moves from VCM.
            vgs = float(data["vgs"][data["id"] >= current / SWITCH_W][0])
            print(f"  {kind} w={SWITCH_W:g} l={SWITCH_L:g} at {current * 1e6:.1f} uA needs vgs {vgs:.2f} V")


if __name__ == "__main__":
    main()
