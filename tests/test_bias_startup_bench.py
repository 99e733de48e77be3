import math
from pathlib import Path

import numpy as np
import pytest

from ngspice_run import run_deck as run

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "bias_startup.sp"
STANDIN = ROOT / "tests" / "cases" / "bias_startup_standin.spice"


def run_deck(tmp_path, delay=1e-6, tau=0.4e-6, ring=0.0, sign=1, cell=True):
    title, body = DECK.read_text().split("\n", 1)
    head = [".param vdd=1.8"]
    if cell:
        head += [f".param delay_ib1={delay} tau_ib1={tau} ring_ib1={ring} sign_ib1={sign}", f".include {STANDIN}"]
    return run(tmp_path, "bias_startup.sp", title, head, body)


def last_time_outside(delay, tau, ring):
    # the same error on a fine grid, for the ringing case that has no closed form
    time = np.linspace(delay, 10e-6, 2_000_001)
    error = np.exp(-(time - delay) / tau) * np.abs(np.cos(2 * math.pi * ring * (time - delay)))
    return time[np.nonzero(error >= 0.01)[0][-1]]


def test_exponential_reads_its_one_percent_time(tmp_path):
    # 1 us + 0.4 us * ln(100) = 2.842 us; a factor of 2 on tau reads 4.68 us
    figures, _ = run_deck(tmp_path)
    assert figures["ib1_final_ua"] == pytest.approx(10.0, rel=1e-4)
    assert figures["settle_us"] == pytest.approx(1 + 0.4 * math.log(100), abs=0.01)


def test_delay_counts_from_the_ramp(tmp_path):
    figures, _ = run_deck(tmp_path, delay=2.5e-6, tau=0.2e-6)
    assert figures["settle_us"] == pytest.approx(2.5 + 0.2 * math.log(100), abs=0.01)


def test_ringing_takes_the_last_crossing(tmp_path):
    # with 1 MHz ringing the error first falls below 1% near 1.25 us and last near 3.13 us
    figures, _ = run_deck(tmp_path, tau=0.5e-6, ring=1e6)
    expected = last_time_outside(1e-6, 0.5e-6, 1e6) * 1e6
    assert expected > 2.5
    assert figures["settle_us"] == pytest.approx(expected, abs=0.02)


def test_unsettled_output_prints_nothing(tmp_path):
    # 9.7% still missing at 8 us
    figures, done = run_deck(tmp_path, tau=3e-6)
    assert done.returncode == 0
    assert "settle_us" not in figures


def test_reversed_current_prints_nothing(tmp_path):
    figures, _ = run_deck(tmp_path, sign=-1)
    assert "settle_us" not in figures


def test_missing_cell_fails(tmp_path):
    figures, done = run_deck(tmp_path, cell=False)
    assert done.returncode != 0
    assert "settle_us" not in figures
