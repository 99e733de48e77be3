#!/usr/bin/env python3
"""Comparator input pair and kickback compensation, from the kit's mismatch and ngspice runs of the cell."""
import math
import os
import re
import subprocess
import tempfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CELL = ROOT / "cells" / "comparator.spice"
OFFSET_DECK = ROOT / "benches" / "comparator_offset.sp"
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined"
LIB = KIT / "sky130.lib.spice"
VDD = 1.8
VCM = 0.9
PAIR_W, PAIR_L = 4.0, 0.3
COMPENSATION_L = 0.3
COMPENSATION_WIDTHS = [1.6, 1.9, 2.2]
# The pair is sized for offset. At 1 by 0.15 um it gave 34 mV of offset sigma over ten samples, and the
# latch devices' share falls as the pair's gain before regeneration rises, so only the pair grows.
SIZES = [
    ("tail", (2.0, 0.15)), ("input pair", (PAIR_W, PAIR_L)), ("latch NMOS and PMOS", (1.0, 0.15)),
    ("reset switches", (1.0, 0.15)), ("first buffer NMOS/PMOS", ((0.5, 1.0), 0.15)),
    ("second buffer NMOS/PMOS", ((1.0, 2.0), 0.15)), ("SR latch NAND", (1.0, 0.15)),
]

# KIT MISMATCH
# sw_mm_vth0 of the nfet_01v8 in V um over sqrt(w l), times the model's own factors for short and narrow devices
AVT_NFET = 3.356e-3


def pair_sigma(width, length):
    """Offset sigma of the pair difference from the kit's threshold mismatch."""
    shape = (0.008 * 8 / length + 0.992) * (0.035 * 7 / width + 0.965) * (0.001 * 56 / (width * length) + 0.999)
    return math.sqrt(2) * AVT_NFET * shape / math.sqrt(width * length)


def variant(width):
    """The comparator with another compensation width."""
    return re.sub(r"^(xk[pn] .*?) w=\S+", lambda m: f"{m.group(1)} w={width:g}", CELL.read_text(), flags=re.M)


def tt_header():
    files = ["continuous/parameters_fet_tt.spice", "continuous/parameters_res_nom.spice", "continuous/parameters_cap_nom.spice"]
    files += [f"continuous/models_{name}.spice" for name in ("global", "fet", "bjt", "diodes", "resistors", "capacitors")]
    files += ["corners/tt.spice", "corners/tt/specialized_cells.spice", "rescap/res_typical__cap_typical.spice",
              "rescap/res_typical__cap_typical__lin.spice"]
    lines = [f".param {name}=0" for name in ("MC_MM_SWITCH", "MC_PR_SWITCH")]
    lines += [f".param {name}=1" for name in ("corner_factor", "process_mc_factor", "mismatch_factor")]
    lines += [f".include {KIT / name}" for name in files]
    return "\n".join(lines + [".temp 27", f".param vdd={VDD}"])


def nominal_offset(width, work):
    """The offset bench's figure at tt without mismatch for one compensation width."""
    title, body = OFFSET_DECK.read_text().split("\n", 1)
    folder = Path(work) / f"w{width:g}"
    folder.mkdir()
    (folder / "cell.spice").write_text(variant(width))
    (folder / "offset.sp").write_text("\n".join([title, tt_header(), ".include cell.spice", body]))
    done = subprocess.run(["ngspice", "-b", "offset.sp"], cwd=folder, capture_output=True, text=True)
    found = re.search(r"(?m)^vos_mv = (\S+)", done.stdout)
    if done.returncode or not found:
        raise SystemExit(f"size_comparator: offset deck failed at w={width:g}\n{done.stdout[-2000:]}{done.stderr[-2000:]}")
    return float(found[1])


def kick_deck(width):
    """The comparator with its inputs held by sources, to integrate the charge at each clock edge."""
    lines = ["comparator kickback", f".lib {LIB} tt", f"vdd vdd 0 {VDD}",
             f"vpc pc0 0 pulse(0 {VDD} 10n 0.15n 0.15n 24.8n 50n)", "rpc pc0 pc 200"]
    lines.append(variant(width).replace(".subckt comparator ", ".subckt comparator_kick "))
    lines += [f"vp inp 0 {VCM}", f"vn inn 0 {VCM - 0.001}", "x1 vdd 0 inp inn pc q qb comparator_kick"]
    lines += [".control", "set num_threads=1", "tran 5p 40n",
              "meas tran rise integ i(vp) from=9.9n to=11n", "meas tran fall integ i(vp) from=34.9n to=36n",
              'echo "result $&rise $&fall"', ".endc", ".end"]
    return "\n".join(lines) + "\n"


def main():
    print("SIZES (w, l in um)")
    for name, size in SIZES:
        print(f"  {name}: {size}")
    print(f"PAIR OFFSET SIGMA {pair_sigma(PAIR_W, PAIR_L) * 1e3:.1f} mV (1 by 0.15 um: {pair_sigma(1.0, 0.15) * 1e3:.1f} mV)")

    # COMPENSATION WIDTH
    # The width is chosen for the smallest decision offset at the bench's input impedances, because the
    # pair's charges at the two edges differ and no width nulls both.
    print(f"KICKBACK COMPENSATION, l={COMPENSATION_L:g} (nominal offset at tt)")
    with tempfile.TemporaryDirectory() as work:
        with ThreadPoolExecutor(2) as pool:
            offsets = list(pool.map(lambda width: nominal_offset(width, work), COMPENSATION_WIDTHS))
        for width, offset in zip(COMPENSATION_WIDTHS, offsets):
            print(f"  w={width:g}  {offset:+.2f} mV")
        chosen = min(zip(COMPENSATION_WIDTHS, offsets), key=lambda pair: abs(pair[1]))[0]
        (Path(work) / "kick.sp").write_text(kick_deck(chosen))
        done = subprocess.run(["ngspice", "-b", "kick.sp"], cwd=work, capture_output=True, text=True)
    found = re.search(r"(?m)^result (\S+) (\S+)", done.stdout)
    if done.returncode or not found:
        raise SystemExit(f"size_comparator: kickback deck failed\n{done.stdout[-2000:]}{done.stderr[-2000:]}")
    rising, falling = float(found[1]) * 1e15, float(found[2]) * 1e15
    print(f"  chosen w={chosen:g} l={COMPENSATION_L:g}, charge into INP {rising:+.2f} fC at evaluation, {falling:+.2f} fC at reset")


if __name__ == "__main__":
    main()
