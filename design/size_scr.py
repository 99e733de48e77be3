#!/usr/bin/env python3
"""Transmission gate sizes of the SCR-DAC, from on-resistance sweeps in ngspice at the corners."""
import os
import subprocess
import tempfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

import gmid

LIB = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined/sky130.lib.spice"
CORNERS = {"tt": ("tt", 27, 1.8), "ss_cold": ("ss", 0, 1.7), "ss_hot": ("ss", 85, 1.7), "ff_hot": ("ff", 85, 1.9)}
R_R = 32e3
C_R = 62.5e-15
V_FS = 0.6
LENGTH = 0.15
LVT_PMOS_LENGTH = 0.35         # shortest pfet_01v8_lvt the kit models

# CANDIDATES
# phi2 gates pass the plates to VCMX and to R_R, so they settle at 0.9 V, where a 1.7 V supply
# leaves both devices near threshold. Their PMOS wells follow the VCMX or R_R side to drop the
# body effect, which roughly halves the resistance there at ss_cold.
# The choice is made at tt. Wider gates load the plates and the R_R node so much that DAC settling
# at ss_cold got no better in transient runs, and they add charge injection.
PHI2 = [(2, 4), (2, 6), (4, 8), (4, 12), (6, 16)]
PHI1 = [(1, 2), (2, 4)]
# Standard-threshold phi2 gates stay near 13 kohm at ss_cold even with tied wells, which left the
# DAC 6 mV short of settled there. Low-threshold gates with wells on the rails are used instead.
# Their PMOS is kept narrow because its channel charge, dumped into R_R at the end of phi2 for
# either bit, set the offset: n2/p4 gave +26 nA at tt, n2/p2 +6 nA and n2/p1 -4 nA (charge-per-clock runs).
PHI2_LVT = [(2, 1), (2, 2), (2, 4)]


def sweeps(corner, gates):
    """On-resistance against the pass voltage for every (wn, wp, tied) gate, in one ngspice run."""
    process, temp, vdd = CORNERS[corner]
    lines = []
    for k, (wn, wp, tied, lvt) in enumerate(gates):
        body = "s" if tied else "vdd"
        flavour, length = ("_lvt", LVT_PMOS_LENGTH) if lvt else ("", LENGTH)
        lines.append(f"vd{k} d{k} s 1m")
        lines.append(f"xn{k} d{k} vdd s 0 sky130_fd_pr__nfet_01v8{flavour} w={wn} l={LENGTH} "
                     f"ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}")
        lines.append(f"xp{k} d{k} 0 s {body} sky130_fd_pr__pfet_01v8{flavour} w={wp} l={length} "
                     f"ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}")
    vectors = " ".join(f"1m/abs(i(vd{k}))" for k in range(len(gates)))
    text = f"""tg
.lib {LIB} {process}
.temp {temp}
vdd vdd 0 {vdd}
vs s 0 0.9
{chr(10).join(lines)}
.control
set num_threads=1
dc vs 0.3 1.5 0.05
wrdata ron.txt {vectors}
.endc
.end
"""
    with tempfile.TemporaryDirectory() as work:
        (Path(work) / "tg.sp").write_text(text)
        done = subprocess.run(["ngspice", "-b", "tg.sp"], cwd=work, capture_output=True, text=True)
        if done.returncode or not (Path(work) / "ron.txt").exists():
            raise RuntimeError(f"size_scr: ngspice failed:\n{done.stdout[-2000:]}")
        data = np.loadtxt(Path(work) / "ron.txt")
    return data[:, 0], {gate: data[:, 2 * k + 1] for k, gate in enumerate(gates)}


def gate_charge(wn, wp):
    """Upper bound of the charge that one edge moves through the gate, from the table's cgg."""
    n = gmid.table("nfet", LENGTH)
    p = gmid.table("pfet", LENGTH)
    return (np.max(n["cgg"]) * wn + np.max(p["cgg"]) * wp) * 1.8


def report(name, candidates, tied, low, high, limit, results, judged=tuple(CORNERS), lvt=False):
    print(f"{name}: worst on-resistance over {low} to {high} V, kohm")
    chosen = None
    for wn, wp in candidates:
        worst = {}
        for corner, (volts, curves) in results.items():
            keep = (volts >= low - 1e-6) & (volts <= high + 1e-6)
            worst[corner] = float(np.max(curves[(wn, wp, tied, lvt)][keep]))
        charge = gate_charge(wn, wp)
        line = " ".join(f"{corner} {value/1e3:5.2f}" for corner, value in worst.items())
        print(f"  n {wn:>2} p {wp:>2}: {line}  gate charge <= {charge*1e15:4.1f} fC per edge")
        if chosen is None and max(worst[corner] for corner in judged) <= limit:
            chosen = (wn, wp)
    if chosen is None:
        chosen = candidates[-1]
    print(f"  chosen n {chosen[0]} p {chosen[1]}")
    return chosen


def main():
    gates = [(wn, wp, True, False) for wn, wp in PHI2 + PHI1] + [(wn, wp, False, False) for wn, wp in PHI1]
    gates += [(wn, wp, False, True) for wn, wp in PHI2_LVT + PHI1]
    with ThreadPoolExecutor(2) as pool:
        results = dict(zip(CORNERS, pool.map(lambda corner: sweeps(corner, gates), CORNERS)))
    print(f"charge per clock C_R*V_FS = {C_R*V_FS*1e15:.1f} fC")
    # phi2: plates move between 0.5 and 1.2 V and end at 0.9 V, in series with R_R
    report("phi2 gates, standard threshold", PHI2, True, 0.5, 1.2, 0.1 * R_R, results, judged=("tt",))
    # the settling tail, which sets the charge error, is spent within 0.1 V of 0.9 V
    report("phi2 gates, low threshold", PHI2_LVT, False, 0.8, 1.0, 0.3 * R_R, results, lvt=True)
    # phi1: only C_R to charge, so 10 tau within 24 ns allows far more
    # plate A rises to 1.5 V for D = 0, so this gate's well must sit on VDD, not VREF
    report("phi1 gate to VREF, low threshold", PHI1, False, 1.1, 1.3, 0.1 * 24e-9 / C_R / 2, results, lvt=True)
    report("phi1 gate to VTAP", PHI1, False, 0.45, 0.75, 0.1 * 24e-9 / C_R / 2, results)


if __name__ == "__main__":
    main()
