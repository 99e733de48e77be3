import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import charge  # noqa: E402


def top_for(code_current, code):
    """I_FS at code 31 of a part whose I_FS at `code` is code_current, on the linear ladder."""
    ratio = (1 + (31 - charge.TRIM_CENTRE) * charge.TRIM_STEP) / (1 + (code - charge.TRIM_CENTRE) * charge.TRIM_STEP)
    return code_current * ratio


@pytest.mark.parametrize("code", [0, 7, 15, 16, 24, 31])
def test_exact_part_gets_its_code(code):
    assert charge.code_for(top_for(750e-9, code), 750e-9) == code


def test_high_part_gets_low_code_and_low_part_high_code():
    # a part 10% high needs a code below the centre; one 10% low needs a code above it
    assert charge.code_for(top_for(825e-9, 15.5), 750e-9) < 15
    assert charge.code_for(top_for(675e-9, 15.5), 750e-9) > 16


def test_out_of_range_parts_clip():
    assert charge.code_for(top_for(1000e-9, 15.5), 750e-9) == 0
    assert charge.code_for(top_for(500e-9, 15.5), 750e-9) == 31


def test_full_scale_sense():
    assert charge.full_scale(37.5e-15, -37.5e-15) == pytest.approx(750e-9)
    assert charge.full_scale(-37.5e-15, 37.5e-15) < 0


def test_refined_code_on_affine_part():
    # I_FS = 26 nA per code + 330 nA: the proportional guess from code 31 is two codes off,
    # the line through two measured points is exact
    current = lambda code: 26e-9 * code + 330e-9
    guess = charge.code_for(current(31), 750e-9)
    assert abs(guess - 16) >= 1
    assert charge.code_between((31, current(31)), (guess, current(guess)), 750e-9) == 16


def test_refined_code_either_order():
    current = lambda code: 20e-9 * code + 450e-9
    assert charge.code_between((31, current(31)), (10, current(10)), 750e-9) == 15
    assert charge.code_between((10, current(10)), (31, current(31)), 750e-9) == 15


def test_refined_code_clips():
    assert charge.code_between((31, 700e-9), (20, 600e-9), 750e-9) == 31
    assert charge.code_between((31, 1100e-9), (0, 900e-9), 750e-9) == 0


def fake_part(monkeypatch, current, offset_charge=0.0):
    """Stand in for the charge deck: a part whose I_FS at each code is current(code)."""
    calls = []

    def charge_per_clock(where, code, vdd=None, temp=None, label="", step=None, reltol=None):
        calls.append((code, vdd, temp))
        per_clock = current(code) * charge.PERIOD
        return per_clock + offset_charge, -per_clock + offset_charge, 0.0

    monkeypatch.setattr(charge, "charge_per_clock", charge_per_clock)
    return calls


def test_tester_code_on_affine_part(monkeypatch):
    calls = fake_part(monkeypatch, lambda code: 26e-9 * code + 330e-9)
    code, guess, measured = charge.tester_code(where=None)
    assert code == 16
    assert measured[16] == pytest.approx(746e-9)
    # every run is at the tester's own supply and temperature, and no code is measured twice
    assert {(vdd, temp) for _, vdd, temp in calls} == {(1.8, 27)}
    assert len(calls) == len({code for code, _, _ in calls})


def test_tester_code_at_both_ends(monkeypatch):
    fake_part(monkeypatch, lambda code: 0.84 * 750e-9 * (1 + (code - 15.5) * charge.TRIM_STEP))
    assert charge.tester_code(where=None)[0] == 31
    fake_part(monkeypatch, lambda code: 1.19 * 750e-9 * (1 + (code - 15.5) * charge.TRIM_STEP))
    assert charge.tester_code(where=None)[0] == 0


def test_tester_code_ignores_offset(monkeypatch):
    fake_part(monkeypatch, lambda code: 20e-9 * code + 450e-9, offset_charge=0.2e-15)
    assert charge.tester_code(where=None)[0] == 15


def test_tester_code_fails_on_wrong_sense(monkeypatch):
    fake_part(monkeypatch, lambda code: -(20e-9 * code + 450e-9))
    with pytest.raises(charge.BenchError, match="wrong sense"):
        charge.tester_code(where=None)


def test_offset_sense():
    # the same extra charge taken in both bits is a positive offset
    assert charge.offset(37.6e-15, -37.4e-15) == pytest.approx(2e-9)
    assert charge.offset(37.4e-15, -37.6e-15) == pytest.approx(-2e-9)
