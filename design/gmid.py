#!/usr/bin/env python3
"""gm/ID tables of the kit's 1.8 V transistors, made in ngspice, and look-ups for sizing."""
import argparse
import csv
import os
import subprocess
import sys
import tempfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
TABLES = ROOT / "build" / "gmid"
LIB = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined/sky130.lib.spice"
LENGTHS = [0.15, 0.25, 0.5, 0.75, 1.0, 2.0, 2.7, 4.0]
WIDTH = 4.0
DEVICES = {"nfet": "sky130_fd_pr__nfet_01v8", "pfet": "sky130_fd_pr__pfet_01v8"}
COLUMNS = ["vgs", "id", "gm", "gds", "cgg", "cgd", "vth", "vdsat"]


def deck(kind, length, corner, temp, vds):
    model = DEVICES[kind]
    sign = 1 if kind == "nfet" else -1
    probe = f"@m.xm.m{model}"
    fields = " ".join(f"{probe}[{name}]" for name in ("gm", "gds", "cgg", "cgd", "vth", "vdsat"))
    # PMOS with source at the 1.8 V rail, so its gate sweeps down from there
    source = "0" if kind == "nfet" else "vs"
    return f"""gmid {kind} L={length}
.lib {LIB} {corner}
.temp {temp}
xm d g {source} {source} {model} w={WIDTH} l={length} nf=1 ad={WIDTH*0.29} as={WIDTH*0.29} pd={2*WIDTH+0.58} ps={2*WIDTH+0.58}
vs vs 0 {1.8 if sign < 0 else 0}
vd d 0 {0.9 if sign > 0 else 1.8 - vds}
vg g 0 0
.control
set num_threads=1
save i(vd) {fields}
dc vg {0 if sign > 0 else 1.8} {1.8 if sign > 0 else 0} {0.01 * sign}
wrdata table.txt i(vd) {fields}
.endc
.end
"""


def make(corner="tt", temp=27, vds=0.9, jobs=4):
    TABLES.mkdir(parents=True, exist_ok=True)
    runs = [(kind, length) for kind in DEVICES for length in LENGTHS]
    with ThreadPoolExecutor(jobs) as pool:
        list(pool.map(lambda run: sweep(*run, corner, temp, vds), runs))


def sweep(kind, length, corner, temp, vds):
    with tempfile.TemporaryDirectory() as work:
        (Path(work) / "g.sp").write_text(deck(kind, length, corner, temp, vds))
        done = subprocess.run(["ngspice", "-b", "g.sp"], cwd=work, capture_output=True, text=True)
        if done.returncode or not (Path(work) / "table.txt").exists():
            raise RuntimeError(f"gmid: ngspice failed for {kind} L={length}:\n{done.stdout[-2000:]}{done.stderr[-2000:]}")
        data = np.loadtxt(Path(work) / "table.txt")
    # wrdata gives x, y pairs per vector
    vg = data[:, 0]
    id_, gm, gds, cgg, cgd, vth, vdsat = (np.abs(data[:, 2 * k + 1]) for k in range(7))
    vgs = vg if kind == "nfet" else 1.8 - vg
    with open(path(kind, length, corner), "w", newline="") as out:
        writer = csv.writer(out)
        writer.writerow(COLUMNS)
        for row in zip(vgs, id_ / WIDTH, gm / WIDTH, gds / WIDTH, cgg / WIDTH, cgd / WIDTH, vth, vdsat):
            writer.writerow([f"{value:.6e}" for value in row])


def path(kind, length, corner="tt"):
    return TABLES / f"{kind}_{corner}_L{length:g}.csv"


def table(kind, length, corner="tt"):
    """Per-micron columns: id, gm, gds, cgg, cgd; and vgs, vth, vdsat."""
    file = path(kind, length, corner)
    if not file.exists():
        sys.exit(f"gmid: no table {file}; run python3 design/gmid.py first")
    data = np.genfromtxt(file, delimiter=",", names=True)
    return data[data["id"] > 1e-12]


def point(kind, length, gm_id, corner="tt"):
    """Per-micron figures at the given gm/ID, interpolated in strong-to-weak order."""
    data = table(kind, length, corner)
    ratio = data["gm"] / data["id"]
    keep = np.argsort(ratio)
    ratio = ratio[keep]
    if not ratio[0] <= gm_id <= ratio[-1]:
        raise ValueError(f"gm/ID {gm_id} outside {ratio[0]:.1f} to {ratio[-1]:.1f} for {kind} L={length}")
    return {name: float(np.interp(gm_id, ratio, data[name][keep])) for name in data.dtype.names}


def size(kind, length, gm_id, current, corner="tt"):
    """Width in um for a drain current in A at a gm/ID, with its small-signal figures."""
    per = point(kind, length, gm_id, corner)
    width = current / per["id"]
    return {
        "w": width,
        "vgs": per["vgs"],
        "gm": gm_id * current,
        "gds": per["gds"] * width,
        "intrinsic_gain": per["gm"] / per["gds"],
        "ft_hz": per["gm"] / (2 * np.pi * per["cgg"]),
        "cgg": per["cgg"] * width,
        "vdsat": per["vdsat"],
    }


if __name__ == "__main__":
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--temp", type=float, default=27)
    args = parser.parse_args()
    make(args.corner, args.temp)
    for kind in DEVICES:
        for length in LENGTHS:
            data = table(kind, length, args.corner)
            print(f"{kind} L={length:g}: gm/ID {np.max(data['gm'] / data['id']):.1f} peak, "
                  f"gm/gds {np.median(data['gm'] / data['gds']):.0f} median")
