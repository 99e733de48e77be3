#!/usr/bin/env python3
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

from spice import ROOT, BenchError

CONFIG = ROOT / "flow" / "config.mk"
SDC = ROOT / "flow" / "constraint.sdc"
SESSION = ROOT / "flow" / "slack.tcl"
LIBERTY = Path("sky130A/libs.ref/sky130_fd_sc_hd/lib")
SLOW = "sky130_fd_sc_hd__ss_100C_1v60.lib"
FAST = "sky130_fd_sc_hd__ff_n40C_1v95.lib"
CORES = 2
STAGES = Path("sky130hd/zanscr_counter/base")
CORNERS = ("slow", "fast")

MARKER = re.compile(r"== (check_setup|end|slack (slow|fast) (max|min))")
GROUP_ROW = re.compile(r"(\S+)\s+(-?\d+\.\d+)")
TABLE_RULE = re.compile(r"Group\s+Slack|-+")
DRC_ENTRY = re.compile(r"^violation type:", re.M)
DRC_COUNT = re.compile(r"Number of violations = (\d+)\.")


def require(variable):
    value = os.environ.get(variable)
    if not value:
        raise BenchError(f"{variable} is not set")
    return Path(value)


# FLOW
def run_flow(work, flow_home):
    for tool in ("make", "yosys", "openroad"):
        if shutil.which(tool) is None:
            raise BenchError(f"{tool} is not on PATH")
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)
    # Yosys's abc puts its scratch files under TMPDIR, so that is pointed at /tmp.
    environment = dict(os.environ, TMPDIR="/tmp")
    command = ["make", "-f", str(flow_home / "Makefile"), f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}",
               f"NUM_CORES={CORES}"]
    began = time.monotonic()
    with open(work / "make.log", "w") as log:
        done = subprocess.run(command, cwd=work, stdout=log, stderr=subprocess.STDOUT, env=environment)
    seconds = time.monotonic() - began
    if done.returncode:
        raise BenchError(f"the flow failed (exit {done.returncode}) after {seconds:.0f} s; see {work / 'make.log'}")
    return seconds


def timing_session(work, liberty):
    results = work / "results" / STAGES
    for name in ("6_final.odb", "6_final.spef"):
        if not (results / name).is_file():
            raise BenchError(f"the flow left no {name} in {results}")
    environment = dict(os.environ, FLOW_RESULTS=str(results), FLOW_SDC=str(SDC),
                       SLOW_LIBERTY=str(liberty / SLOW), FAST_LIBERTY=str(liberty / FAST))
    done = subprocess.run(["openroad", "-no_init", "-exit", str(SESSION)], cwd=work, env=environment,
                          capture_output=True, text=True)
    log = work / "slack.log"
    log.write_text(done.stdout + done.stderr)
    if done.returncode:
        raise BenchError(f"the timing session failed (exit {done.returncode}); see {log}")
    return done.stdout


# REPORTS
def worst_slacks(text):
    """Worst setup and hold slack over both corners, each with the corner where it occurred."""
    sections = {}
    current = None
    for line in text.splitlines():
        line = line.strip()
        if match := MARKER.fullmatch(line):
            current = match.group(1)
            if current in sections:
                raise BenchError(f"the timing session printed '{current}' twice")
            sections[current] = []
        elif current is not None and line:
            sections[current].append(line)
    if "end" not in sections or "check_setup" not in sections:
        raise BenchError("the timing session log is incomplete")
    if sections["check_setup"]:
        raise BenchError(f"check_setup found: {sections['check_setup'][0]}")

    worst = {}
    for corner in CORNERS:
        for delay in ("max", "min"):
            key = f"slack {corner} {delay}"
            rows = []
            for line in sections.get(key, []):
                if match := GROUP_ROW.fullmatch(line):
                    rows.append(float(match.group(2)))
                elif not TABLE_RULE.fullmatch(line):
                    raise BenchError(f"unexpected line under '{key}': {line!r}")
            if not rows:
                raise BenchError(f"the timing session gave no slack under '{key}'")
            slack = min(rows)
            if delay not in worst or slack < worst[delay][0]:
                worst[delay] = (slack, corner)
    return worst["max"], worst["min"]


def route_violations(report, log):
    """Violations left by detailed routing; its report and its log must agree."""
    if not report.is_file() or not log.is_file():
        raise BenchError(f"detailed routing left no {report.name} or {log.name}")
    entries = len(DRC_ENTRY.findall(report.read_text()))
    counts = DRC_COUNT.findall(log.read_text())
    if not counts:
        raise BenchError(f"{log.name} gives no violation count")
    if int(counts[-1]) != entries:
        raise BenchError(f"{log.name} ends with {counts[-1]} violations and {report.name} lists {entries}")
    return entries


def main():
    try:
        flow_home = require("FLOW_HOME")
        liberty = require("PDK_ROOT") / LIBERTY
        for name in (SLOW, FAST):
            if not (liberty / name).is_file():
                raise BenchError(f"no {liberty / name}")
        work = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic")).resolve() / "flow"
        seconds = run_flow(work, flow_home)
        (setup, setup_corner), (hold, hold_corner) = worst_slacks(timing_session(work, liberty))
        violations = route_violations(work / "reports" / STAGES / "5_route_drc.rpt",
                                      work / "logs" / STAGES / "5_2_route.log")
    except BenchError as error:
        print(f"flow bench: {error}", file=sys.stderr)
        return 1
    print(f"flow took {seconds:.0f} s on {CORES} cores; worst setup at {setup_corner}, worst hold at {hold_corner}")
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")
    print(f"route_violations = {violations}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
