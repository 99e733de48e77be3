import sys
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import dc  # noqa: E402
from spice import BenchError  # noqa: E402


def write_supply(folder, ivdd, ivref, viin, vcmb, vcmx):
    time = np.linspace(0, 1e-6, 1001)
    columns = [np.broadcast_to(value(time) if callable(value) else value, time.shape) for value in
               (ivdd, ivref, viin, vcmb, vcmx)]
    np.savetxt(folder / "supply.txt", np.column_stack([time, *columns]))


def test_power_counts_each_source_once(tmp_path):
    # 500 uA from a 1.8 V VDD and 300 uA from the 1.2 V reference, drawn as negative source currents
    write_supply(tmp_path, -500e-6, -300e-6, 0.9, 0.9, 0.9)
    figures = dc.supply_figures(SimpleNamespace(folder=tmp_path, vdd=1.8), 0.1e-6, 0.9e-6)
    assert figures["power"] == pytest.approx(1.8 * 500e-6 + 1.2 * 300e-6, rel=1e-6)


def test_reference_figures_have_their_signs(tmp_path):
    # VCMB 0.5 mV above VCMX with a 2 mV square ripple, and VCMX 1 mV above 0.9 V
    ripple = lambda time: 0.901 + 0.0005 + 0.001 * np.sign(np.sin(2 * np.pi * 20e6 * time))
    write_supply(tmp_path, -1e-4, -1e-4, 0.901, ripple, 0.901)
    figures = dc.supply_figures(SimpleNamespace(folder=tmp_path, vdd=1.8), 0.1e-6, 0.9e-6)
    assert figures["vcmb_pp"] == pytest.approx(0.002, rel=1e-3)
    assert figures["vcmb_shift"] == pytest.approx(0.0005, abs=2e-5)
    assert figures["vcmx_shift"] == pytest.approx(0.001, abs=1e-9)
    assert figures["leak"] == pytest.approx(0.001 / 10e6)


def test_garbled_supply_fails(tmp_path):
    (tmp_path / "supply.txt").write_text("0 1 2\n1 nan 3\n")
    with pytest.raises(BenchError, match="garbled"):
        dc.supply_figures(SimpleNamespace(folder=tmp_path, vdd=1.8), 0, 1)


def write_states(folder, v1, v2, v3):
    time = np.linspace(0, 1e-6, 1001)
    np.savetxt(folder / "states.txt", np.column_stack([time, v1(time), v2(time), v3(time), np.full_like(time, 0.9)]))


def test_state_ranges_keep_to_the_window(tmp_path):
    # V3 ramps from 0.5 to 1.5 V over 1 us, so the window from 0.2 to 0.6 us sees 0.7 to 1.1 V, to one 1 ns point
    write_states(tmp_path, lambda t: 0.9 + 0 * t, lambda t: 0.8 + 0.1e6 * t, lambda t: 0.5 + 1e6 * t)
    ranges = dc.state_ranges(SimpleNamespace(folder=tmp_path), 0.2e-6, 0.6e-6)
    assert ranges["v3"] == pytest.approx((0.7, 1.1), abs=2e-3)
    assert ranges["v2"] == pytest.approx((0.82, 0.86), abs=2e-4)
    assert ranges["v1"] == pytest.approx((0.9, 0.9))


def test_state_ranges_fail_on_garbled_file(tmp_path):
    (tmp_path / "states.txt").write_text("0 0.9 0.9\n1e-9 0.9 0.9\n")
    with pytest.raises(BenchError):
        dc.state_ranges(SimpleNamespace(folder=tmp_path), 0, 1e-9)


def test_state_ranges_fail_outside_the_record(tmp_path):
    write_states(tmp_path, lambda t: 0.9 + 0 * t, lambda t: 0.9 + 0 * t, lambda t: 0.9 + 0 * t)
    with pytest.raises(BenchError, match="too few points"):
        dc.state_ranges(SimpleNamespace(folder=tmp_path), 2e-6, 3e-6)
