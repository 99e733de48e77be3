"""Shared pieces of the command benches: the corner from signoff, deck text and ngspice runs."""
import os
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))   # the tester's procedure is the package tester/
PERIOD = 50e-9
MEASURE = re.compile(r"^\s*(\w+)\s*=\s*([-+0-9.eE]+)", re.M)


class BenchError(RuntimeError):
    pass


@dataclass
class Corner:
    name: str
    vdd: float
    temp: float
    folder: Path
    header: Path
    netlist: Path


def corner():
    """The corner that signoff set for this run; every variable must be there."""
    try:
        return Corner(os.environ["SIGNOFF_CORNER"], float(os.environ["SIGNOFF_VDD"]), float(os.environ["SIGNOFF_TEMP"]),
                      Path(os.environ["SIGNOFF_DIR"]), Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"]))
    except KeyError as missing:
        raise BenchError(f"{missing} is not set; run this bench through signoff") from None


def includes(where, top=True):
    lines = [f'.include "{where.header}"', f'.include "{where.netlist}"']
    if top:
        lines.append(f'.include "{ROOT / "cells" / "zanscr.spice"}"')
    return "\n".join(lines)


def run(where, name, text, expect=()):
    """Run one deck in the run folder; return its log, the measures named in expect, and the CPU seconds."""
    deck = where.folder / f"{name}.sp"
    log = where.folder / f"{name}.log"
    deck.write_text(text)
    # One thread a run, as signoff gives its own decks: the benches run side by side on every core,
    # and ngspice's default of two threads took 1.7 times the CPU time of one for the same
    # whole-modulator run, with the same result.
    (where.folder / ".spiceinit").write_text("set num_threads=1\n")
    done, seconds = timed(["ngspice", "-b", deck.name], where.folder, name, cwd=where.folder)
    log.write_text(done.stdout + done.stderr)
    if done.returncode:
        raise BenchError(f"ngspice failed on {deck.name} (exit {done.returncode}); see {log}")
    for line in (done.stdout + done.stderr).splitlines():
        if re.match(r"\s*(Error|ERROR)\b", line) or "failed" in line.lower() and "meas" in line.lower():
            raise BenchError(f"{deck.name}: {line.strip()}")
    values = {key.lower(): float(value) for key, value in MEASURE.findall(done.stdout)}
    missing = [key for key in expect if key not in values]
    if missing:
        raise BenchError(f"{deck.name}: no value for {', '.join(missing)}; see {log}")
    return done.stdout, values, seconds


def timed(command, folder, name, **options):
    """Run a simulator; its CPU seconds go on one line of the run folder's cpu_seconds.txt, to show
    where a bench's time goes."""
    before = os.times()
    done = subprocess.run(command, capture_output=True, text=True, **options)
    after = os.times()
    seconds = (after.children_user - before.children_user) + (after.children_system - before.children_system)
    with open(Path(folder) / "cpu_seconds.txt", "a") as record:
        record.write(f"{name} {seconds:.2f}\n")
    return done, seconds


def trim_sources(code, vdd):
    """TRIM4..TRIM0 as static levels through 1 kOhm."""
    if not 0 <= code <= 31:
        raise BenchError(f"trim code {code} is outside 0 to 31")
    lines = []
    for bit in range(5):
        level = vdd if code >> bit & 1 else 0
        lines += [f"vtrim{bit} trim{bit}_s 0 {level}", f"rtrim{bit} trim{bit}_s trim{bit} 1k"]
    return "\n".join(lines)


def supplies(vdd):
    return "\n".join([
        f"vdd vdd 0 {vdd}",
        "vref vref_s 0 1.2",
        "rref vref_s vref 10",
        "ibias vdd ibias dc 10u",
        f"vclk clk_s 0 pulse(0 {vdd} {PERIOD / 4:g} 1n 1n {PERIOD / 2 - 1e-9:g} {PERIOD:g})",
        "rclk clk_s clk 50",
    ])
