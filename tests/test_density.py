import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches"))
import density  # noqa: E402


def measure(name, **options):
    settings = {"vdd": 1.8, "start": 0.0, "settle": 32, "window": 256} | options
    return density.ones_density(*density.read_waveform(CASES / name), **settings)[0]


def test_known_quarter():
    # a factor of 2 gives 0.5 or 0.125, and a swapped sense gives 0.75
    assert measure("density_quarter.txt") == pytest.approx(0.25, abs=1e-9)


def test_settle_shifts_window():
    # one bit in four, so a window of 255 after 33 edges holds 63 ones
    assert measure("density_quarter.txt", settle=33, window=255) == pytest.approx(63 / 255, abs=1e-9)


def test_falling_edge_is_sampled():
    # DOUT is high only around the falling edge, so a rising-edge sampler would read 0
    assert measure("density_falling_only.txt") == pytest.approx(0.25, abs=1e-9)


def test_start_time_skips_edges():
    start = 100 * 50e-9 + 1e-9
    time, clk, dout = density.read_waveform(CASES / "density_quarter.txt")
    value, bits = density.ones_density(time, clk, dout, 1.8, start, 0, 100)
    assert value == pytest.approx(0.25, abs=1e-9)
    assert bits[0]  # the first edge after cycle 100 carries bit 100, which is a one


def test_too_few_edges_fails():
    with pytest.raises(density.DensityError, match="falling CLK edges"):
        measure("density_quarter.txt", settle=100, window=256)


def test_garbled_file_fails():
    with pytest.raises(density.DensityError):
        density.read_waveform(CASES / "density_garbled.txt")


def test_missing_file_fails():
    with pytest.raises(density.DensityError, match="cannot read"):
        density.read_waveform(CASES / "no_such_waveform.txt")


def test_undecided_bit_fails(tmp_path):
    time, clk, dout = density.read_waveform(CASES / "density_quarter.txt")
    path = tmp_path / "half.txt"
    np.savetxt(path, np.column_stack([time, clk, np.full_like(dout, 0.9)]))
    with pytest.raises(density.DensityError, match="threshold"):
        density.ones_density(*density.read_waveform(path), 1.8, 0.0, 32, 256)


def test_command_line_fails_on_garbled_input():
    done = subprocess.run([sys.executable, str(ROOT / "benches" / "density.py"), str(CASES / "density_garbled.txt"),
                           "--vdd", "1.8"], capture_output=True, text=True)
    assert done.returncode != 0
    assert "density:" in done.stderr


def pattern(density, count):
    """Evenly spread ones: bit n is one when floor((n+1) d) moves."""
    return [int(np.floor((n + 1) * density) - np.floor(n * density)) for n in range(count)]


def test_recovery_known_delay():
    # 40 cycles of all ones after the overload, then the 0.7 pattern
    bits = [1] * 50 + [1] * 40 + pattern(0.7, 400)
    cycles = density.recovery_cycles(bits, 50, 0.7)
    # the window must shed most of the 40 ones: (40 - k) * 0.3 / 128 <= 0.02 gives k near 32,
    # less the pattern's own ripple
    assert 25 <= cycles <= 40


def test_recovery_both_orders():
    slow = [1] * 50 + [1] * 80 + pattern(0.7, 400)
    fast = [1] * 50 + [1] * 10 + pattern(0.7, 470)
    assert density.recovery_cycles(slow, 50, 0.7) > density.recovery_cycles(fast, 50, 0.7)


def test_recovery_never_fails():
    with pytest.raises(density.DensityError, match="never settles"):
        density.recovery_cycles([1] * 400, 50, 0.7)


def test_recovery_short_record_fails():
    with pytest.raises(density.DensityError, match="no room"):
        density.recovery_cycles([1] * 100, 50, 0.7)
