"""Production trim of full scale, from ones-counter readings at +375 nA and -375 nA."""
from dataclasses import dataclass, field

CLOCK = 20e6
TEST_CURRENT = 375e-9
TARGET = 750e-9
WINDOW = 65536          # +-0.008% on I_FS; 256 clocks would leave about two codes of doubt
SETTLE = 256            # clocks after the current or the code changes, before the counter starts
TOP_CODE = 31           # +-375 nA is at most 0.52 of full scale here on every part
TRIM_CENTRE = 15.5
TRIM_STEP = 0.00978     # nominal ladder step, share of the centre V_FS
CODES = range(32)


class TrimError(RuntimeError):
    pass


@dataclass
class Reading:
    """The counter's COUNT of ones over `window` clocks, and its DONE, as read once the window is over."""
    code: int
    current: float
    count: int
    window: int
    done: bool


@dataclass
class Result:
    code: int
    first_code: int
    full_scale: dict = field(default_factory=dict)      # measured I_FS by code
    readings: list = field(default_factory=list)

    @property
    def test_time(self):
        return len(self.readings) * (SETTLE + WINDOW) / CLOCK


def ladder(code):
    """V_FS at a code, as a share of the centre value."""
    return 1 + (code - TRIM_CENTRE) * TRIM_STEP


def density(reading):
    count, window = reading.count, reading.window
    if reading.done is not True:
        raise TrimError(f"code {reading.code}, {reading.current * 1e9:+.0f} nA: DONE is {reading.done!r}, so the "
                        "counter has not finished its window and COUNT is not a reading")
    if isinstance(count, bool) or not isinstance(count, int) or not isinstance(window, int):
        raise TrimError(f"code {reading.code}, {reading.current * 1e9:+.0f} nA: the counter gave {count!r} of {window!r}")
    if window < 1 or not 0 <= count <= window:
        raise TrimError(f"code {reading.code}, {reading.current * 1e9:+.0f} nA: a count of {count} "
                        f"does not fit a window of {window}")
    return count / window


def full_scale(plus, minus):
    """I_FS = 375 nA/(d+ - d-), in which the offset cancels."""
    high, low = density(plus), density(minus)
    for reading, value in ((plus, high), (minus, low)):
        if value in (0.0, 1.0):
            raise TrimError(f"code {reading.code}: the reading at {reading.current * 1e9:+.0f} nA is saturated "
                            f"({reading.count} of {reading.window}), so the loop overloads")
    if high <= low:
        raise TrimError(f"code {plus.code}: the density at +{TEST_CURRENT * 1e9:.0f} nA ({high:.5f}) is not above "
                        f"that at -{TEST_CURRENT * 1e9:.0f} nA ({low:.5f}); the test current's sign is swapped")
    return (plus.current - minus.current) / 2 / (high - low)


def code_for(measured, code, target=TARGET):
    """The code whose V_FS gives the target, from I_FS measured at one code and the ladder's step law."""
    wanted = TRIM_CENTRE + (ladder(code) * target / measured - 1) / TRIM_STEP
    if not -0.5 <= wanted <= CODES[-1] + 0.5:
        raise TrimError(f"I_FS of {measured * 1e9:.1f} nA at code {code} needs code {wanted:.1f}, "
                        "outside the trim range")
    return min(CODES[-1], max(0, round(wanted)))


def trim(read, target=TARGET):
    """Trim one part. read(current, code) applies the current and code, waits SETTLE clocks and returns
    the counter's Reading of WINDOW clocks."""
    result = Result(code=TOP_CODE, first_code=TOP_CODE)

    def measure(code):
        pair = []
        for current in (TEST_CURRENT, -TEST_CURRENT):
            reading = read(current, code)
            if not isinstance(reading, Reading) or reading.code != code or reading.current != current:
                raise TrimError(f"code {code}, {current * 1e9:+.0f} nA: the reader returned {reading!r}")
            if reading.window != WINDOW:
                raise TrimError(f"code {code}: the counter read {reading.window} clocks, not {WINDOW}")
            result.readings.append(reading)
            pair.append(reading)
        result.full_scale[code] = full_scale(*pair)
        return result.full_scale[code]

    # FIRST CODE FROM THE TOP
    top = measure(TOP_CODE)
    first = code_for(top, TOP_CODE, target)
    result.first_code = first

    # VERIFICATION
    # The step law from the verified reading predicts the neighbours, and the nearer one is taken.
    verified = measure(first) if first != TOP_CODE else top
    best = min((code for code in (first - 1, first, first + 1) if code in CODES),
               key=lambda code: (abs(verified * ladder(code) / ladder(first) - target), code != first))
    if best != first:
        measure(best)
    result.code = best
    return result
