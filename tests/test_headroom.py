import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import headroom  # noqa: E402
from headroom import linear_range, parse_points  # noqa: E402
from spice import BenchError  # noqa: E402


def parabola(low_span, high_span, levels):
    """Gain that falls as 1 - u^2 about 0.9 V, u scaled by a different span on each side."""
    points = []
    for level in levels:
        span = high_span if level > 0.9 else low_span
        ratio = max(1 - ((level - 0.9) / span) ** 2, 1e-6)
        points.append((level, 60 + 20 * np.log10(ratio)))
    return points


def expected(span, drop_db=6.0):
    return span * np.sqrt(1 - 10 ** (-drop_db / 20))


def test_known_range():
    # a range taken about the wrong side or at twice the drop misses by more than 50 mV
    low, high = linear_range(parabola(0.4, 0.6, np.arange(0.1, 1.7, 0.01)))
    assert low == pytest.approx(0.9 - expected(0.4), abs=2e-3)
    assert high == pytest.approx(0.9 + expected(0.6), abs=2e-3)


def test_sweep_order_does_not_matter():
    levels = np.arange(0.1, 1.7, 0.01)
    forward = linear_range(parabola(0.6, 0.4, levels))
    backward = linear_range(parabola(0.6, 0.4, levels[::-1]))
    assert forward == pytest.approx(backward)
    assert forward[0] == pytest.approx(0.9 - expected(0.6), abs=2e-3)
    assert forward[1] == pytest.approx(0.9 + expected(0.4), abs=2e-3)


def test_stated_drop_is_used():
    low, high = linear_range(parabola(0.5, 0.5, np.arange(0.1, 1.7, 0.01)), drop_db=3.0)
    assert high - 0.9 == pytest.approx(expected(0.5, 3.0), abs=2e-3)
    assert 0.9 - low == pytest.approx(expected(0.5, 3.0), abs=2e-3)


def test_gain_that_never_falls_fails():
    with pytest.raises(BenchError):
        linear_range([(level, 60.0) for level in np.arange(0.3, 1.5, 0.05)])


def test_sweep_that_misses_the_middle_fails():
    with pytest.raises(BenchError):
        linear_range(parabola(0.4, 0.4, np.arange(1.0, 1.6, 0.01)))


def test_too_few_points_fail():
    with pytest.raises(BenchError):
        linear_range(parse_points("no points here\n"))


def test_garbled_points_fail():
    with pytest.raises(BenchError):
        parse_points("point 0.9 nan\n")
    with pytest.raises(BenchError):
        parse_points("point 0.9 6O.1\n")


def test_points_are_read_in_order():
    assert parse_points("point 0.5 50.5\nother 1\npoint 0.9 60\n") == [(0.5, 50.5), (0.9, 60.0)]


def test_margin_takes_the_nearer_side():
    # 0.6 V is 0.2 V above 0.4 and 1.1 V is 0.35 V below 1.45; the 30 mV budget comes off the nearer side
    assert headroom.margin(0.6, 1.1, 0.4, 1.45) == pytest.approx(0.17)
    assert headroom.margin(0.75, 1.3, 0.4, 1.45) == pytest.approx(0.12)


def test_margin_goes_negative_outside():
    assert headroom.margin(0.41, 1.0, 0.4, 1.45) == pytest.approx(-0.02)


def test_margin_rejects_swapped_range():
    with pytest.raises(headroom.BenchError):
        headroom.margin(0.6, 1.1, 1.45, 0.4)
    with pytest.raises(headroom.BenchError):
        headroom.margin(1.1, 0.6, 0.4, 1.45)
