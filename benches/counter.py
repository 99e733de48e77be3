#!/usr/bin/env python3
import os
import re
import shutil
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from spice import ROOT, BenchError

RTL = ROOT / "rtl" / "zanscr_counter.sv"
TESTBENCHES = ROOT / "tests" / "counter"
CURRENT = 300e-9
CODE = 15
SETTLE = 64
CLOCKS = 110_000
LONGEST = 65536
SEED = 1
RESET_CHECKS = 9        # check_outputs calls in the reset test

WINDOW_LINE = re.compile(r"window (\d+) start (\d+) length (\d+) (?:count (-?\d+) expected (-?\d+)|restarted) (pass|fail)")
IDLE_LINE = re.compile(r"idle (pass|fail)")
SUMMARY_LINE = re.compile(r"windows (\d+) failures (\d+)")
FINISH_LINE = re.compile(r".*: \$finish called at \d+ \(\w+\)")
FIGURE_LINE = re.compile(r"(\w+) = (\d+)")


@dataclass(frozen=True)
class Window:
    start: int          # the clock whose rising edge samples START
    length: int
    completes: bool     # False where a later START cuts it short


def expected_count(bits, window):
    return int(np.sum(bits[window.start:window.start + window.length]))


# SCHEDULE
def first_change(bits, clock, before, after):
    for index in range(max(clock, 1), len(bits)):
        if bits[index - 1] == before and bits[index] == after:
            return index
    raise BenchError(f"the stream has no {before} to {after} change after clock {clock}")


def schedule(bits, seed=SEED):
    """Windows in the order they start, and the clocks that the run needs."""
    rng = np.random.default_rng(seed)
    windows = []

    def add(start, length, completes=True):
        windows.append(Window(start, length, completes))
        return start + length + 1       # one clock with DONE high, then the next START

    # One-clock windows on a rising and on a falling change of the stream read a
    # different bit if the counter samples DOUT on the wrong edge.
    clock = add(first_change(bits, 4, 0, 1), 1) + 2
    clock = add(first_change(bits, clock, 1, 0), 1) + 2

    # BACK TO BACK
    for length in (1, 2, 3, 7, 1, LONGEST, 256, 1):
        clock = add(clock, length)

    # RESTARTS
    # one clock in, in the middle, and on the clock that would end the window
    for length, after, again in ((100, 1, 64), (1000, 400, 300), (50, 50, 20)):
        add(clock, length, completes=False)
        clock = add(clock + after, again) + 3

    # RANDOM LENGTHS AND GAPS
    for _ in range(6):
        clock = add(clock, int(rng.integers(1, 5001))) + int(rng.integers(0, 20))

    clocks = clock + 8
    if clocks > len(bits):
        raise BenchError(f"the schedule needs {clocks} clocks and the stream has {len(bits)}")
    return windows, clocks


def write_inputs(folder, bits, windows, clocks):
    stream = folder / "stream.txt"
    plan = folder / "schedule.txt"
    stream.write_text("".join(f"{bit}\n" for bit in bits[:clocks]))
    lines = [f"clocks {clocks} windows {len(windows)}"]
    for window in windows:
        expected = expected_count(bits, window) if window.completes else -1
        lines.append(f"{window.start} {window.length} {int(window.completes)} {expected}")
    plan.write_text("\n".join(lines) + "\n")
    return stream, plan


# ICARUS
def icarus(folder, name, sources, plusargs=()):
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            raise BenchError(f"{tool} is not on PATH")
    image = folder / f"{name}.vvp"
    log = folder / f"{name}.log"
    built = subprocess.run(["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-o", str(image), *map(str, sources)],
                           capture_output=True, text=True)
    if built.returncode:
        log.write_text(built.stdout + built.stderr)
        raise BenchError(f"iverilog failed on {name} (exit {built.returncode}); see {log}")
    ran = subprocess.run(["vvp", "-n", str(image), *plusargs], cwd=folder, capture_output=True, text=True)
    text = ran.stdout + ran.stderr
    log.write_text(built.stderr + text)
    if ran.returncode:
        raise BenchError(f"vvp failed on {name} (exit {ran.returncode}); see {log}")
    for line in text.splitlines():
        if re.search(r"error|warning|fatal", line, re.I):
            raise BenchError(f"{name}: {line.strip()}")
    return ran.stdout


# LOGS
def bench_failures(text, bits, windows):
    """Windows whose count or DONE timing is wrong, plus one if the idle outputs were wrong."""
    reported = {}
    idle = summary = None
    for line in text.splitlines():
        line = line.strip()
        if not line or FINISH_LINE.fullmatch(line):
            continue
        if match := WINDOW_LINE.fullmatch(line):
            index, start, length = (int(value) for value in match.group(1, 2, 3))
            count = None if match.group(4) is None else int(match.group(4))
            if index in reported:
                raise BenchError(f"window {index} is reported twice")
            reported[index] = (start, length, count, match.group(6))
        elif match := IDLE_LINE.fullmatch(line):
            idle = match.group(1)
        elif match := SUMMARY_LINE.fullmatch(line):
            summary = (int(match.group(1)), int(match.group(2)))
        else:
            raise BenchError(f"unexpected line in the testbench log: {line!r}")
    if idle is None or summary is None:
        raise BenchError("the testbench log has no idle or summary line")
    if sorted(reported) != list(range(len(windows))):
        raise BenchError(f"the testbench reported {len(reported)} of {len(windows)} windows")

    failures = int(idle == "fail")
    for index, window in enumerate(windows):
        start, length, count, verdict = reported[index]
        if (start, length, count is not None) != (window.start, window.length, window.completes):
            raise BenchError(f"window {index} in the log is not the scheduled one")
        wrong = verdict == "fail" or (window.completes and count != expected_count(bits, window))
        failures += int(wrong)
    if summary != (len(windows), failures):
        raise BenchError(f"the testbench counts {summary[1]} failures and its lines {failures}")
    return failures


def reset_unknowns(text):
    figures = {}
    for line in text.splitlines():
        if match := FIGURE_LINE.fullmatch(line.strip()):
            figures[match.group(1)] = int(match.group(2))
    if figures.get("checks") != RESET_CHECKS or "unknown_outputs" not in figures:
        raise BenchError(f"the reset test log is incomplete ({figures})")
    return figures["unknown_outputs"]


def check_stream(bits, clocks):
    bits = np.asarray(bits)
    if bits.ndim != 1 or len(bits) < clocks:
        raise BenchError(f"the model gave {bits.shape} bits, not {clocks}")
    if not np.isin(bits, (0, 1)).all():
        raise BenchError("the model's stream holds values other than 0 and 1")
    return bits.astype(int)


# BENCH
def measure(folder, bits, rtl=RTL):
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    windows, clocks = schedule(bits)
    stream, plan = write_inputs(folder, bits, windows, clocks)
    log = icarus(folder, "counter_tb", [rtl, TESTBENCHES / "counter_tb.sv"], [f"+stream={stream}", f"+schedule={plan}"])
    failures = bench_failures(log, bits, windows)
    unknowns = reset_unknowns(icarus(folder, "reset_tb", [rtl, TESTBENCHES / "reset_tb.sv"]))
    print(f"stream of {clocks} clocks at {CURRENT * 1e9:g} nA, code {CODE}, ones density {np.mean(bits[:clocks]):.4f}")
    print(f"{len(windows)} windows, the longest {max(window.length for window in windows)} clocks")
    return failures, unknowns


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic" / "counter"))
    try:
        from model_run import design_parameters, run_model
        bits = run_model(folder / "model", design_parameters(), CURRENT, CODE, CLOCKS, settle=SETTLE, noise=True, seed=SEED)
        failures, unknowns = measure(folder, check_stream(bits, CLOCKS))
    except (BenchError, ImportError) as error:
        print(f"counter bench: {error}", file=sys.stderr)
        return 1
    print(f"failures = {failures}")
    print(f"unknown_outputs = {unknowns}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
