#!/usr/bin/env python3
"""The datasheet's plots, from the run folders of `make test` (signoff run of signoff/zanscr.toml)."""
import argparse
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_hot")
FIGURE = re.compile(r"^(\w+) = ([-+0-9.eE]+)\s*$", re.M)
SIZE = (6.0, 3.6)


class PlotError(RuntimeError):
    pass


def folder(spec, bench, where):
    path = spec / bench / where
    if not path.is_dir():
        raise PlotError(f"{path} is missing; run make test first")
    return path


def table(path, columns):
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise PlotError(f"{path}: {error}") from None
    if data.shape[1] != columns or len(data) < 2 or not np.all(np.isfinite(data)):
        raise PlotError(f"{path}: expected {columns} finite columns")
    return data


def figures(path):
    log = path / "command.log"
    try:
        values = {name: float(value) for name, value in FIGURE.findall(log.read_text())}
    except OSError as error:
        raise PlotError(f"{log}: {error}") from None
    if not values:
        raise PlotError(f"{log} holds no figures")
    return values


def save(figure, out, name):
    figure.tight_layout()
    figure.savefig(out / name, dpi=90)
    plt.close(figure)


def density_plot(spec, out):
    model = table(folder(spec, "model", "tt") / "dc_transfer.txt", 2)
    figure, axis = plt.subplots(figsize=SIZE)
    axis.plot(model[:, 0], model[:, 1], "-", color="0.4", label="model, tt")
    points = []
    for path in sorted((spec / "dc").glob("*")):
        if (path / "command.log").is_file() and "sample" not in path.name:
            values = figures(path)
            points.append((values["input_na"], values["density"], path.name))
    if not points:
        raise PlotError(f"no dc runs under {spec / 'dc'}")
    colours = {}
    for current, density, name in points:
        where = name.split("_iin_na_")[0]
        first = where not in colours
        colours.setdefault(where, f"C{len(colours)}")
        axis.plot(current, density, "o", color=colours[where], label=f"transistors, {where}" if first else None)
    axis.set_xlabel("DC input current (nA)")
    axis.set_ylabel("ones density")
    axis.grid(True, alpha=0.3)
    axis.legend(fontsize=7)
    save(figure, out, "density_vs_input.png")


def spectrum_plot(spec, out):
    data = table(folder(spec, "model", "tt") / "spectrum.txt", 2)
    values = figures(folder(spec, "model", "tt"))
    figure, axis = plt.subplots(figsize=SIZE)
    axis.semilogx(data[:, 0], data[:, 1], lw=0.6)
    axis.axvline(100e3, color="0.5", ls="--", lw=0.8)
    axis.set_xlim(data[0, 0], data[-1, 0])
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("power (dB)")
    axis.set_title(f"model, tt, -6 dBFS at {values['tone_hz'] / 1e3:.1f} kHz, SNDR {values['sndr_db']:.1f} dB", fontsize=9)
    axis.grid(True, alpha=0.3)
    save(figure, out, "model_spectrum.png")


def sndr_plot(spec, out):
    figure, axis = plt.subplots(figsize=SIZE)
    for where in CORNERS:
        data = table(folder(spec, "model", where) / "sndr_sweep.txt", 2)
        axis.plot(data[:, 0], data[:, 1], "o-", ms=3, label=where)
    axis.axhline(58, color="0.5", ls="--", lw=0.8)
    axis.set_xlabel("input level (dBFS, 750 nA peak)")
    axis.set_ylabel("SNDR in 100 kHz (dB)")
    axis.set_title("model", fontsize=9)
    axis.grid(True, alpha=0.3)
    axis.legend(fontsize=7)
    save(figure, out, "sndr_vs_level.png")


def trim_plot(spec, out):
    data = table(folder(spec, "trim_codes", "tt") / "ifs_codes.txt", 2)
    figure, axis = plt.subplots(figsize=SIZE)
    axis.plot(data[:, 0], data[:, 1], "o-", ms=3)
    axis.axhline(750, color="0.5", ls="--", lw=0.8)
    axis.set_xlabel("trim code")
    axis.set_ylabel("I_FS (nA)")
    axis.set_title("extracted core, tt, tester's charge deck", fontsize=9)
    axis.grid(True, alpha=0.3)
    save(figure, out, "ifs_vs_code.png")


def loop_plot(spec, out):
    figure, (gain, phase) = plt.subplots(2, 1, figsize=(6.0, 4.8), sharex=True)
    for where, label in (("tt", "5 pF"), ("tt_electrode_10p", "10 pF")):
        data = table(folder(spec, "loop1", where) / "loop1_gain.txt", 3)
        gain.semilogx(data[:, 0], data[:, 1], label=label)
        phase.semilogx(data[:, 0], data[:, 2], label=label)
    gain.axhline(0, color="0.5", lw=0.8)
    gain.set_ylabel("loop gain (dB)")
    phase.set_ylabel("phase margin (deg)")
    phase.set_xlabel("frequency (Hz)")
    gain.set_title("first-integrator loop, extracted core, tt", fontsize=9)
    for axis in (gain, phase):
        axis.grid(True, alpha=0.3)
    gain.legend(fontsize=7)
    save(figure, out, "loop1_gain.png")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", type=Path, default=Path("build/signoff/zanscr"), help="signoff run folder")
    parser.add_argument("--out", type=Path, default=Path("doc"))
    args = parser.parse_args(argv)
    spec = args.run / "spec"
    try:
        for plot in (density_plot, spectrum_plot, sndr_plot, trim_plot, loop_plot):
            plot(spec, args.out)
    except (PlotError, KeyError) as error:
        sys.exit(f"plots: {error}")


if __name__ == "__main__":
    main()
