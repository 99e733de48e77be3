import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from tester import trim  # noqa: E402


class Part:
    """A part whose I_FS follows the ladder from its value at the centre, with an offset current."""

    def __init__(self, centre, offset=0.0, sign=1, garble=None, done=True):
        self.centre, self.offset, self.sign, self.garble, self.done = centre, offset, sign, garble, done
        self.codes = []

    def full_scale(self, code):
        return self.centre * trim.ladder(code)

    def read(self, current, code):
        self.codes.append(code)
        value = 0.5 + self.sign * (current + self.offset) / (2 * self.full_scale(code))
        count = min(trim.WINDOW, max(0, round(value * trim.WINDOW)))
        if self.garble is not None:
            count = self.garble(count)
        return trim.Reading(code, current, count, trim.WINDOW, self.done)


def best_code(part):
    return min(trim.CODES, key=lambda code: abs(part.full_scale(code) - trim.TARGET))


@pytest.mark.parametrize("spread", [-0.111, -0.05, 0.0, 0.04, 0.154])
def test_part_gets_nearest_code(spread):
    # the untrimmed spread reaches -11.1% and +15.4% at code 15
    part = Part(trim.TARGET * (1 + spread) / trim.ladder(15), offset=3e-9)
    result = trim.trim(part.read)
    assert result.code == best_code(part)
    assert part.codes[:2] == [31, 31]
    assert abs(part.full_scale(result.code) / trim.TARGET - 1) < trim.TRIM_STEP / 2 + 1e-3


def test_ends_of_spread_move_opposite_ways():
    low = trim.trim(Part(trim.TARGET * 0.889 / trim.ladder(15)).read)
    high = trim.trim(Part(trim.TARGET * 1.154 / trim.ladder(15)).read)
    assert low.code >= 26 and high.code <= 1


def test_full_scale_known_answer():
    # d+ - d- = 0.25 gives 375 nA / 0.25 = 1.5 uA; a factor of 2 or a lost offset would show
    plus = trim.Reading(31, 375e-9, 40960, 65536, True)
    minus = trim.Reading(31, -375e-9, 24576, 65536, True)
    assert trim.full_scale(plus, minus) == pytest.approx(1.5e-6, rel=1e-9)


def test_offset_cancels():
    plain = trim.trim(Part(700e-9).read)
    offset = trim.trim(Part(700e-9, offset=20e-9).read)
    assert plain.code == offset.code
    assert offset.full_scale[31] == pytest.approx(plain.full_scale[31], rel=2e-4)


def test_swapped_sign_fails():
    with pytest.raises(trim.TrimError, match="sign is swapped"):
        trim.trim(Part(750e-9, sign=-1).read)


def test_saturated_reading_fails():
    with pytest.raises(trim.TrimError, match="saturated"):
        trim.trim(Part(300e-9).read)


@pytest.mark.parametrize("garble", [lambda count: None, lambda count: "12k", lambda count: -1,
                                    lambda count: trim.WINDOW + 1, lambda count: 1.5, lambda count: True])
def test_garbled_count_fails(garble):
    with pytest.raises(trim.TrimError):
        trim.trim(Part(750e-9, garble=garble).read)


@pytest.mark.parametrize("done", [False, None, "x", 1])
def test_reading_without_done_high_fails(done):
    # a COUNT read before DONE rises is a partial window's, so it would trim to the wrong code
    with pytest.raises(trim.TrimError, match="DONE is"):
        trim.trim(Part(750e-9, done=done).read)


@pytest.mark.parametrize("count", ["x", "1x0", "z"])
def test_unknown_count_fails(count):
    with pytest.raises(trim.TrimError, match="the counter gave"):
        trim.trim(Part(750e-9, garble=lambda _: count).read)


def test_missing_reading_fails():
    with pytest.raises(trim.TrimError, match="reader returned"):
        trim.trim(lambda current, code: None)


def test_short_window_fails():
    def read(current, code):
        return trim.Reading(code, current, 128, 256, True)
    with pytest.raises(trim.TrimError, match="not 65536"):
        trim.trim(read)


def test_part_outside_trim_range_fails():
    with pytest.raises(trim.TrimError, match="outside the trim range"):
        trim.trim(Part(trim.TARGET * 1.25 / trim.ladder(15)).read)


def test_test_time_counts_readings():
    result = trim.trim(Part(trim.TARGET / trim.ladder(15)).read)
    assert result.test_time == pytest.approx(len(result.readings) * (trim.SETTLE + trim.WINDOW) / 20e6)
    assert len(result.readings) in (4, 6)
