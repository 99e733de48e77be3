"""Linear output range of integrator 3, from its gain against output level at the corner."""
import math
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from spice import BenchError, corner, includes, run  # noqa: E402

VCM = 0.9
DROP_DB = 6.0                     # gain may fall to half its value at VCM
OFFSET_BUDGET = 0.030             # the comparator_offset row's bound, in V
SHIFT_LIMIT = 0.85
SHIFT_STEP = 0.025
POINT = re.compile(r"^point (\S+) (\S+)\s*$", re.M)


def deck(where):
    steps = round(2 * SHIFT_LIMIT / SHIFT_STEP)
    return f"""integrator 3 gain against output level
{includes(where, top=False)}

* SUPPLY AND BIAS
vdd vdd 0 {{vdd}}
vcm vcm 0 {VCM}
ib vdd ib 5u
vrst rst 0 0
vrstb rstb 0 {{vdd}}

* INTEGRATOR 3
* The inductor closes the loop at DC only and holds OUT at VG plus vshift, so each step of vshift
* moves the output by as much while the gain is read at 1 kHz.
vin vin 0 dc {VCM} ac 1
xint vdd 0 vin vg out vcm rst rstb ib int_rc rlen=99.39 cside=10.67
vshift out dcfb dc 0
ldc dcfb vg 1e9
cgate out 0 20f                 $ StrongARM input gate
cw_out out 0 10f                $ route to the comparator

.control
set num_threads=1
let index = 0
while index <= {steps}
  let shift = -{SHIFT_LIMIT} + index*{SHIFT_STEP}
  alter vshift dc=$&shift
  op
  let level = v(out)
  set level = "$&level"
  ac lin 1 1k 1k
  let gain = db(-v(out)/v(vg))
  echo "point $level $&gain"
  destroy all
  let index = index + 1
end
.endc
.end
"""


def parse_points(text):
    """The (output level, gain in dB) pairs that the deck printed, in sweep order."""
    points = []
    for level, gain in POINT.findall(text):
        try:
            pair = (float(level), float(gain))
        except ValueError:
            raise BenchError(f"unreadable gain point: {level} {gain}") from None
        if not all(math.isfinite(value) for value in pair):
            raise BenchError(f"gain point is not finite: {level} {gain}")
        points.append(pair)
    return points


def linear_range(points, drop_db=DROP_DB, middle=VCM):
    """The output levels either side of middle at which the gain first falls drop_db below its value there."""
    if len(points) < 3:
        raise BenchError(f"{len(points)} gain points are too few for an output range")
    ordered = sorted(points)
    levels = [level for level, _ in ordered]
    gains = [gain for _, gain in ordered]
    if not levels[0] < middle < levels[-1]:
        raise BenchError(f"the output levels {levels[0]:.3f} to {levels[-1]:.3f} V do not span {middle} V")

    above = next(index for index, level in enumerate(levels) if level >= middle)
    share = (middle - levels[above - 1]) / (levels[above] - levels[above - 1])
    floor = gains[above - 1] + share * (gains[above] - gains[above - 1]) - drop_db

    def edge(start, step):
        index = start
        while 0 <= index < len(levels):
            if gains[index] < floor:
                inner = index - step
                share = (gains[inner] - floor) / (gains[inner] - gains[index])
                return levels[inner] + share * (levels[index] - levels[inner])
            index += step
        raise BenchError(f"the gain stays within {drop_db} dB to the end of the sweep; widen it")

    return edge(above - 1, -1), edge(above, 1)


def margin(lowest, highest, low, high, budget=OFFSET_BUDGET):
    """How far V3's extremes, each moved outward by the comparator's offset budget, stay inside (low, high)."""
    if not low < high or not lowest <= highest:
        raise BenchError(f"V3 from {lowest:.3f} to {highest:.3f} V against a range of {low:.3f} to {high:.3f} V")
    return min(lowest - budget - low, high - highest - budget)


def v3_linear_range(where, drop_db=DROP_DB):
    """Integrator 3's output range, (low, high) in V, over which its gain stays within drop_db of mid-swing."""
    output, _, _ = run(where, "headroom", deck(where))
    return linear_range(parse_points(output), drop_db)


def main():
    low, high = v3_linear_range(corner())
    print(f"v3_linear_low_v = {low:.4f}")
    print(f"v3_linear_high_v = {high:.4f}")


if __name__ == "__main__":
    main()
