#!/usr/bin/env python3
"""Whole modulator at +300 nA DC, and the core's charge per clock with the ladder in place."""
import os
import sys

import numpy as np

from density import DensityError, ones_density, read_waveform
from charge import charge_per_clock, full_scale, offset
from headroom import margin, v3_linear_range
from model_params import blocks, set_charges
from model_run import run_model
from spice import PERIOD, BenchError, corner, includes, run, supplies, trim_sources
from tester_part import tester_code

INPUT = 300e-9
IIN_NA = "SIGNOFF_IIN_NA"      # set by the rows that run other input currents
RESET_CYCLES = 5
SETTLE = 32
WINDOW = 256
RELEASE = PERIOD / 4 + RESET_CYCLES * PERIOD + 10e-9     # RST falls here
TRAN_STEP = 0.2e-9      # print step
MAX_STEP = 0.5e-9       # make convergence halves it twice


# WHOLE MODULATOR
def modulator_deck(where, current, cycles, code, step=None, max_step=MAX_STEP):
    """step = (start, stop, current) adds a pulse of input current (the overload bench)."""
    vdd = where.vdd
    release = RELEASE
    stop = release + cycles * PERIOD + PERIOD
    source = f"iel 0 iin dc {current:g}"
    if step:
        start, end, level = step
        source = (f"iel 0 iin pwl(0 {current:g} {start:g} {current:g} {start + 1e-9:g} {level:g} "
                  f"{end:g} {level:g} {end + 1e-9:g} {current:g})")
    return release, f"""* zanscr whole modulator
{includes(where)}
{supplies(vdd)}
{trim_sources(code, vdd)}
vrst rst_s 0 pwl(0 {vdd} {release:g} {vdd} {release + 1e-9:g} 0)
rrst rst_s rst 50
{source}
cel iin cell 5p
rel iin cell 10meg
vcell cell 0 0.9
xdut vdd 0 iin vref ibias clk rst trim0 trim1 trim2 trim3 trim4 dout zanscr
cdout dout 0 10f
* KLU solves the same equations as ngspice's default Sparse 1.3, in less time. The trapezoidal method,
* damped a little by xmu, takes half the CPU time of gear for the same bits (make convergence).
.options method=trap xmu=0.4 klu
.tran {TRAN_STEP:g} {stop:g} 0 {max_step:g}
.control
set wr_singlescale
set numdgt=12
save v(clk) v(dout) i(vdd) i(vref) v(iin) v(xdut.vcmb) v(xdut.vcmx) v(xdut.v1) v(xdut.v2) v(xdut.v3)
run
* where the time went: time points, iterations, device load and matrix solve, in modulator.log
rusage all
wrdata modulator.txt v(clk) v(dout)
wrdata supply.txt i(vdd) i(vref) v(iin) v(xdut.vcmb) v(xdut.vcmx)
wrdata states.txt v(xdut.v1) v(xdut.v2) v(xdut.v3) v(xdut.vcmb)
.endc
.end
"""


def average(time, values, start, stop):
    keep = (time >= start) & (time <= stop)
    if keep.sum() < 10:
        raise BenchError("too few points in the averaging window")
    return np.trapezoid(values[keep], time[keep]) / (time[keep][-1] - time[keep][0])


def supply_figures(where, start, stop):
    data = np.loadtxt(where.folder / "supply.txt", ndmin=2)
    if data.shape[1] != 6 or not np.all(np.isfinite(data)):
        raise BenchError("supply.txt is garbled")
    time, ivdd, ivref, viin, vcmb, vcmx = data.T
    keep = (time >= start) & (time <= stop)
    # the 10 uA bias source hangs from VDD, so its power is already in VDD's current
    figures = {
        "power": where.vdd * average(time, -ivdd, start, stop) + 1.2 * average(time, -ivref, start, stop),
        "leak": average(time, (viin - 0.9) / 10e6, start, stop),
        "vcmb_pp": np.ptp(vcmb[keep]),
        "vcmb_shift": average(time, vcmb - vcmx, start, stop),
        "vcmx_shift": average(time, vcmx, start, stop) - 0.9,
    }
    return figures


def state_ranges(where, start, stop):
    """Lowest and highest V1, V2 and V3 between start and stop, in V."""
    data = np.loadtxt(where.folder / "states.txt", ndmin=2)
    if data.shape[1] != 5 or not np.all(np.isfinite(data)):
        raise BenchError("states.txt is garbled")
    keep = (data[:, 0] >= start) & (data[:, 0] <= stop)
    if keep.sum() < 10:
        raise BenchError("too few points in states.txt between the window's ends")
    return {name: (data[keep, column].min(), data[keep, column].max())
            for column, name in ((1, "v1"), (2, "v2"), (3, "v3"))}


def main():
    where = corner()
    code, _ = tester_code(where)
    q_one, q_zero, vg_offset = charge_per_clock(where, code)
    ifs = full_scale(q_one, q_zero)
    if ifs <= 0:
        raise BenchError(f"the DAC charge has the wrong sense: Q(D=1) = {q_one:.4g} C, Q(D=0) = {q_zero:.4g} C")

    current = float(os.environ.get(IIN_NA, INPUT * 1e9)) * 1e-9
    release, deck = modulator_deck(where, current, SETTLE + WINDOW, code)
    _, _, seconds = run(where, "modulator", deck)
    time, clk, dout = read_waveform(where.folder / "modulator.txt")
    density, _ = ones_density(time, clk, dout, where.vdd, release, SETTLE, WINDOW)
    target = 0.5 + current / (2 * ifs)
    start = release + SETTLE * PERIOD
    supply = supply_figures(where, start, start + WINDOW * PERIOD)
    states = state_ranges(where, start, start + WINDOW * PERIOD)
    low, high = v3_linear_range(where)
    # V3's mean moves with the comparator's offset, by up to the offset row's bound either way
    v3_margin = margin(*states["v3"], low, high)
    simulated = time[-1] * 1e6

    # MODEL AT THE SAME INPUT, CODE, SETTLE AND WINDOW
    # The model's noise is off, because the transistors make none in a transient.
    parameters = set_charges(where, blocks(where), code, q_one, q_zero)
    model_bits = run_model(where.folder, parameters, current, code, WINDOW, settle=SETTLE, noise=False)
    model_density = float(np.mean(model_bits))

    print(f"input_na = {current * 1e9:.2f}")
    print(f"code = {code}")
    print(f"density = {density:.5f}")
    print(f"density_target = {target:.5f}")
    print(f"density_err = {density - target:.5f}")
    print(f"model_density = {model_density:.5f}")
    print(f"model_diff = {model_density - density:.5f}")
    print(f"q_one_fc = {q_one * 1e15:.4f}")
    print(f"q_zero_fc = {q_zero * 1e15:.4f}")
    print(f"ifs_na = {ifs * 1e9:.2f}")
    print(f"offset_na = {offset(q_one, q_zero) * 1e9:.3f}")
    print(f"vg_offset_mv = {vg_offset:.3f}")
    print(f"electrode_leak_na = {supply['leak'] * 1e9:.3f}")
    print(f"power_mw = {supply['power'] * 1e3:.4f}")
    print(f"vcmb_pp_mv = {supply['vcmb_pp'] * 1e3:.3f}")
    print(f"vcmb_shift_mv = {supply['vcmb_shift'] * 1e3:.3f}")
    print(f"vcmx_shift_mv = {supply['vcmx_shift'] * 1e3:.3f}")
    for name, (lowest, highest) in states.items():
        print(f"{name}_min_v = {lowest:.4f}")
        print(f"{name}_max_v = {highest:.4f}")
    print(f"v3_linear_low_v = {low:.4f}")
    print(f"v3_linear_high_v = {high:.4f}")
    print(f"v3_margin_mv = {v3_margin * 1e3:.1f}")
    print(f"sim_us_per_cpu_minute = {simulated / (seconds / 60):.3f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, DensityError) as error:
        sys.exit(f"dc: {error}")
