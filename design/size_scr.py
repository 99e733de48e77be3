#!/usr/bin/env python3
"""Gate sizes and settling of the SCR-DAC, from on-resistance sweeps in ngspice at the corners."""
import math
import os
import subprocess
import tempfile
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

LIB = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.tech/combined/sky130.lib.spice"
CORNERS = {"tt": ("tt", 27, 1.8), "ss_cold": ("ss", 0, 1.7), "ss_hot": ("ss", 85, 1.7), "ff_hot": ("ff", 85, 1.9)}
C_UNIT = 62.5e-15
C_R = 2 * C_UNIT                # two units, so VCMX + V_FS/2 stays under the 1.2 V reference at code 31
C_PLATE = 20e-15                # gate junctions and wire on each plate
R_R = 3.0e3                     # res_high_po l=2, and its twin on the VCMX side
PHI1_WINDOW = 20e-9             # phi1 less the late-phase delay and the gaps at ss_cold
PHI2_WINDOW = 22e-9

# GATES
# name: (nmos w, pmos w, pass voltages). All are low-threshold devices, NMOS l=0.15 and PMOS l=0.35.
GATES = {
    "phi1 to VH": (0.9, 1.5, (1.01, 1.06)),
    "phi1 to VL": (0.9, 1.5, (0.74, 0.79)),
    "phi2 to VCMX or R_R": (2.0, 2.0, (0.88, 0.92)),
}


def sweep(corner):
    """On-resistance of every gate against its pass voltage, in one ngspice run."""
    process, temp, vdd = CORNERS[corner]
    lines = []
    for k, (wn, wp, _) in enumerate(GATES.values()):
        lines.append(f"vd{k} d{k} s 1m")
        lines.append(f"xn{k} d{k} vdd s 0 sky130_fd_pr__nfet_01v8_lvt w={wn} l=0.15 "
                     f"ad={0.29*wn:.4g} as={0.29*wn:.4g} pd={2*wn+0.58:.4g} ps={2*wn+0.58:.4g}")
        lines.append(f"xp{k} d{k} 0 s vdd sky130_fd_pr__pfet_01v8_lvt w={wp} l=0.35 "
                     f"ad={0.29*wp:.4g} as={0.29*wp:.4g} pd={2*wp+0.58:.4g} ps={2*wp+0.58:.4g}")
    vectors = " ".join(f"1m/abs(i(vd{k}))" for k in range(len(GATES)))
    text = f"""gates
.lib {LIB} {process}
.temp {temp}
vdd vdd 0 {vdd}
vs s 0 0.9
{chr(10).join(lines)}
.control
set num_threads=1
dc vs 0.7 1.1 0.01
wrdata ron.txt {vectors}
.endc
.end
"""
    with tempfile.TemporaryDirectory() as work:
        (Path(work) / "g.sp").write_text(text)
        done = subprocess.run(["ngspice", "-b", "g.sp"], cwd=work, capture_output=True, text=True)
        if done.returncode or not (Path(work) / "ron.txt").exists():
            raise RuntimeError(f"size_scr: ngspice failed:\n{done.stdout[-2000:]}")
        data = np.loadtxt(Path(work) / "ron.txt")
    return data[:, 0], [data[:, 2 * k + 1] for k in range(len(GATES))]


def main():
    with ThreadPoolExecutor(2) as pool:
        results = dict(zip(CORNERS, pool.map(sweep, CORNERS)))
    worst = {}
    print("worst on-resistance over the pass voltages, kohm")
    for k, (name, (wn, wp, (low, high))) in enumerate(GATES.items()):
        line = []
        for corner, (volts, curves) in results.items():
            keep = (volts >= low - 1e-6) & (volts <= high + 1e-6)
            value = float(np.max(curves[k][keep]))
            worst[name] = max(worst.get(name, 0.0), value)
            line.append(f"{corner} {value / 1e3:5.2f}")
        print(f"  {name:20s} n {wn} p {wp}: " + " ".join(line))

    # the two plates charge in series through both phi1 gates, and discharge in phi2 through
    # a VCMX-side gate, R_C, an R_R-side gate and R_R
    capacitance = C_R * 1.15 + C_PLATE
    tau1 = (worst["phi1 to VH"] + worst["phi1 to VL"]) * capacitance
    tau2 = (2 * worst["phi2 to VCMX or R_R"] + 2 * R_R * 1.2) * capacitance
    print(f"C_R {C_R * 1e15:.0f} fF, worst tau in phi1 {tau1 * 1e9:.2f} ns "
          f"({PHI1_WINDOW / tau1:.1f} tau), in phi2 {tau2 * 1e9:.2f} ns ({PHI2_WINDOW / tau2:.1f} tau)")
    print(f"settling error at the worst corner: phi1 {math.exp(-PHI1_WINDOW / tau1) * 100:.3f}%, "
          f"phi2 {math.exp(-PHI2_WINDOW / tau2) * 100:.3f}%")


if __name__ == "__main__":
    main()
