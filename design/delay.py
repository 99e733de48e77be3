#!/usr/bin/env python3
"""Delay tables of static CMOS gates and transmission-gate loads, made in ngspice, and look-ups for sizing."""
import argparse
import csv
import os
import subprocess
import tempfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
TABLES = ROOT / "build" / "delay"
LIB = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined/sky130.lib.spice"
CORNERS = {"tt": ("tt", 27, 1.8), "ss_cold": ("ss", 0, 1.7), "ss_hot": ("ss", 85, 1.7), "ff_hot": ("ff", 85, 1.9)}
LOADS_FF = [2, 5, 10, 20, 50, 100]
NFET = "sky130_fd_pr__nfet_01v8"
PFET = "sky130_fd_pr__pfet_01v8"

# Unit gates: NMOS and PMOS widths in um, and channel length.
GATES = {
    "inv": (0.5, 1.0, 0.15),
    "inv_l0.5": (0.42, 0.84, 0.5),
    "inv_l1": (0.42, 0.84, 1.0),
    "nand2": (1.0, 1.0, 0.15),
    "nor2": (0.42, 1.68, 0.15),
}
COLUMNS = ["gate", "load_ff", "fall_ps", "rise_ps"]


def fet(name, drain, gate, source, body, model, width, length):
    area = 0.29 * width
    perimeter = 2 * width + 0.58
    return (f"x{name} {drain} {gate} {source} {body} {model} w={width:g} l={length:g} "
            f"ad={area:g} as={area:g} pd={perimeter:g} ps={perimeter:g}")


def gate_lines(kind, tag, a, y):
    wn, wp, length = GATES[kind]
    if kind.startswith("inv"):
        return [fet(f"n{tag}", y, a, "0", "0", NFET, wn, length), fet(f"p{tag}", y, a, "vdd", "vdd", PFET, wp, length)]
    if kind == "nand2":
        # input A on the transistor next to the output, B tied high
        return [fet(f"n1{tag}", y, a, f"s{tag}", "0", NFET, wn, length), fet(f"n2{tag}", f"s{tag}", "vdd", "0", "0", NFET, wn, length),
                fet(f"p1{tag}", y, a, "vdd", "vdd", PFET, wp, length), fet(f"p2{tag}", y, "vdd", "vdd", "vdd", PFET, wp, length)]
    if kind == "nor2":
        # input A on the transistor next to the output, B tied low
        return [fet(f"n1{tag}", y, a, "0", "0", NFET, wn, length), fet(f"n2{tag}", y, "0", "0", "0", NFET, wn, length),
                fet(f"p1{tag}", f"s{tag}", "0", "vdd", "vdd", PFET, wp, length), fet(f"p2{tag}", y, a, f"s{tag}", "vdd", PFET, wp, length)]
    raise ValueError(kind)


def gates_deck(corner, runs):
    """One deck with a copy of every gate and load, each behind its own unit inverter pair for a real edge."""
    process, temp, vdd = CORNERS[corner]
    lines = [f"delay tables {corner}", f".lib {LIB} {process}", f".temp {temp}",
             f"vdd vdd 0 {vdd}", f"vin in0 0 pulse(0 {vdd} 1n 0.1n 0.1n 19.9n 40n)"]
    measures = []
    for index, (kind, load_ff) in enumerate(runs):
        a0, a, y = f"a0_{index}", f"a_{index}", f"y_{index}"
        lines += [fet(f"dn{index}", a0, "in0", "0", "0", NFET, 0.5, 0.15), fet(f"dp{index}", a0, "in0", "vdd", "vdd", PFET, 1.0, 0.15),
                  fet(f"en{index}", a, a0, "0", "0", NFET, 0.5, 0.15), fet(f"ep{index}", a, a0, "vdd", "vdd", PFET, 1.0, 0.15)]
        lines += gate_lines(kind, index, a, y)
        lines.append(f"cl{index} {y} 0 {load_ff}f")
        measures += [f"meas tran f{index} trig v({a}) val={vdd / 2} rise=1 targ v({y}) val={vdd / 2} fall=1",
                     f"meas tran r{index} trig v({a}) val={vdd / 2} fall=1 targ v({y}) val={vdd / 2} rise=1",
                     f'echo "result {index} $&f{index} $&r{index}"']
    lines += [".control", "set num_threads=1", "tran 2p 42n"] + measures + [".endc", ".end"]
    return "\n".join(lines) + "\n"


def tg_deck(corner):
    """Charge that a 1 um NMOS plus 1 um PMOS gate pair takes over a full swing, channel at 0.9 V."""
    process, temp, vdd = CORNERS[corner]
    lines = [f"tg gate load", f".lib {LIB} {process}", f".temp {temp}", f"vdd vdd 0 {vdd}", "vch ch 0 0.9",
             f"vn gn 0 pwl(0 0 1n 0 2n {vdd})", f"vp gp 0 pwl(0 {vdd} 1n {vdd} 2n 0)",
             fet("n", "ch", "gn", "ch", "0", NFET, 1.0, 0.15), fet("p", "ch", "gp", "ch", "vdd", PFET, 1.0, 0.15),
             ".control", "set num_threads=1", "tran 2p 3n",
             "meas tran qn integ i(vn) from=0 to=3n", "meas tran qp integ i(vp) from=0 to=3n",
             f'let cn = abs(qn)/{vdd}*1e15', f'let cp = abs(qp)/{vdd}*1e15',
             'echo "result $&cn $&cp"', ".endc", ".end"]
    return "\n".join(lines) + "\n"


def simulate(deck, fields):
    with tempfile.TemporaryDirectory() as work:
        (Path(work) / "d.sp").write_text(deck)
        done = subprocess.run(["ngspice", "-b", "d.sp"], cwd=work, capture_output=True, text=True)
    found = [line.split()[1:] for line in done.stdout.splitlines() if line.startswith("result ")]
    if done.returncode or not found or any(len(values) != fields for values in found):
        raise RuntimeError(f"delay: ngspice failed:\n{done.stdout[-2000:]}{done.stderr[-2000:]}")
    return [[float(value) for value in values] for values in found]


def path(corner):
    return TABLES / f"gates_{corner}.csv"


def make(corner):
    TABLES.mkdir(parents=True, exist_ok=True)
    runs = [(kind, load) for kind in GATES for load in LOADS_FF]
    results = {int(values[0]): values[1:] for values in simulate(gates_deck(corner, runs), 3)}
    with open(path(corner), "w", newline="") as out:
        writer = csv.writer(out)
        writer.writerow(COLUMNS)
        for index, (kind, load) in enumerate(runs):
            fall, rise = results[index]
            writer.writerow([kind, load, f"{fall * 1e12:.2f}", f"{rise * 1e12:.2f}"])
    (cn, cp), = simulate(tg_deck(corner), 2)
    (TABLES / f"tg_{corner}.csv").write_text(f"nfet_ff_per_um,pfet_ff_per_um\n{cn:.3f},{cp:.3f}\n")


def delay(kind, load_ff, scale=1.0, corner="tt", edge="worst"):
    """Delay in ps of a gate `scale` times the unit size driving load_ff: the worse of fall and rise,
    or their mean (edge="mean") for a gate inside a chain, where the edges alternate."""
    file = path(corner)
    if not file.exists():
        raise SystemExit(f"delay: no table {file}; run python3 design/delay.py first")
    with open(file) as table:
        rows = [row for row in csv.DictReader(table) if row["gate"] == kind]
    if not rows:
        raise ValueError(f"delay: no gate {kind} in {file}")
    loads = np.array([float(row["load_ff"]) for row in rows])
    pick = max if edge == "worst" else (lambda fall, rise: (fall + rise) / 2)
    values = np.array([pick(float(row["fall_ps"]), float(row["rise_ps"])) for row in rows])
    # a gate n times wider drives n times the load in the same time
    return float(np.interp(load_ff / scale, loads, values))


def tg_gate_ff(width_n, width_p, corner="tt"):
    """Gate charge over swing, in fF, of one transmission gate's NMOS and PMOS sides."""
    with open(TABLES / f"tg_{corner}.csv") as table:
        row = next(csv.DictReader(table))
    return float(row["nfet_ff_per_um"]) * width_n, float(row["pfet_ff_per_um"]) * width_p


if __name__ == "__main__":
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", action="append", choices=sorted(CORNERS))
    parser.add_argument("--jobs", type=int, default=2)
    args = parser.parse_args()
    corners = args.corner or list(CORNERS)
    with ThreadPoolExecutor(args.jobs) as pool:
        list(pool.map(make, corners))
    for corner in corners:
        print(f"{corner}: inv into 10 fF {delay('inv', 10, corner=corner):.0f} ps, "
              f"inv_l0.5 into 2 fF {delay('inv_l0.5', 2, corner=corner):.0f} ps, "
              f"tg gate {tg_gate_ff(1, 1, corner)[0]:.2f} fF/um NMOS")
