#!/usr/bin/env python3
"""Kickback compensation of the comparator, from an ngspice sweep of the cell itself."""
import os
import re
import subprocess
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CELL = ROOT / "cells" / "comparator.spice"
LIB = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined/sky130.lib.spice"
VDD = 1.8
VCM = 0.9
KICK_LIMIT_FC = 0.1               # net, per input at each clock edge
COMPENSATION_WIDTHS = [None, 0.42, 0.5, 0.6, 0.7, 0.8, 0.9, 1.0]
# The pair and latch widths follow from kickback against decision time: with 4 um inputs the
# uncompensated kick is 3 to 4 fC, which moves a 0.5 pF V3 node by more than the 1 mV to resolve.
SIZES = [
    ("tail", 2.0), ("input pair", 1.0), ("latch NMOS and PMOS", 1.0), ("reset switches", 1.0),
    ("first buffer NMOS/PMOS", (0.5, 1.0)), ("second buffer NMOS/PMOS", (1.0, 2.0)), ("SR latch NAND", 1.0),
]


def sweep_deck():
    """One deck with a copy of the comparator for each compensation width, inputs held by sources."""
    cell = CELL.read_text()
    lines = ["comparator kickback sweep", f".lib {LIB} tt", f"vdd vdd 0 {VDD}",
             f"vpc pc0 0 pulse(0 {VDD} 10n 0.15n 0.15n 24.8n 50n)", "rpc pc0 pc 200"]
    for index, width in enumerate(COMPENSATION_WIDTHS):
        variant = cell.replace(".subckt comparator ", f".subckt comparator_{index} ")
        if width is None:
            variant = re.sub(r"^xk[pn] .*\n", "", variant, flags=re.M)
        else:
            variant = re.sub(r"^(xk[pn] .*?) w=\S+", lambda m: f"{m.group(1)} w={width:g}", variant, flags=re.M)
        lines.append(variant)
        lines += [f"vp{index} inp{index} 0 {VCM}", f"vn{index} inn{index} 0 {VCM - 0.001}",
                  f"x{index} vdd 0 inp{index} inn{index} pc q{index} qb{index} comparator_{index}"]
    lines += [".control", "set num_threads=1", "tran 5p 40n"]
    for index in range(len(COMPENSATION_WIDTHS)):
        lines += [f"meas tran rise{index} integ i(vp{index}) from=9.9n to=11n",
                  f"meas tran fall{index} integ i(vp{index}) from=34.9n to=36n",
                  f'echo "result {index} $&rise{index} $&fall{index}"']
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def main():
    print("FIXED SIZES (um, l = 0.15)")
    for name, width in SIZES:
        print(f"  {name}: {width}")

    print("KICKBACK COMPENSATION (net charge at each clock edge, tt)")
    with tempfile.TemporaryDirectory() as work:
        (Path(work) / "sweep.sp").write_text(sweep_deck())
        done = subprocess.run(["ngspice", "-b", "sweep.sp"], cwd=work, capture_output=True, text=True)
    found = [line.split()[1:] for line in done.stdout.splitlines() if line.startswith("result ")]
    if done.returncode or len(found) != len(COMPENSATION_WIDTHS) or any(len(row) != 3 for row in found):
        raise SystemExit(f"size_comparator: ngspice sweep failed\n{done.stdout[-2000:]}{done.stderr[-2000:]}")
    best = None
    for row in found:
        index, rising, falling = int(row[0]), float(row[1]) * 1e15, float(row[2]) * 1e15
        width = COMPENSATION_WIDTHS[index]
        worst = max(abs(rising), abs(falling))
        print(f"  {'none' if width is None else f'w={width:g}':7s} evaluate {rising:+.2f} fC  reset {falling:+.2f} fC")
        if width is not None and (best is None or worst < best[1]):
            best = (width, worst)
    if best[1] > KICK_LIMIT_FC:
        raise SystemExit(f"size_comparator: no width brings the kick below {KICK_LIMIT_FC} fC")
    print(f"  chosen w={best[0]:g} l=0.15, {best[1]:.2f} fC left")


if __name__ == "__main__":
    main()
