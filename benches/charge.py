"""Charge per clock of the SCR-DAC into a held virtual ground, with the ladder and clock generator in place."""
from spice import PERIOD, includes, run, supplies, trim_sources

NOMINAL_CODE = 15               # untrimmed part
TRIM_STEP = 0.00975             # nominal ladder step, share of the centre V_FS
TRIM_CENTRE = 15.5
CYCLES = 6


def charge_deck(where, code, vdd=None, temp=None):
    """D = 1 for half the cycles, then D = 0, forced through clockgen's Q/QB pins; the last cycle of each is measured.

    Both plates of C_I are held at 0.9 V, so OTA1's drift moves no charge through C_I and the
    current in viin is the DAC's alone.

    vdd and temp override the corner's, which holds the mismatch sample and process.
    """
    vdd = where.vdd if vdd is None else vdd
    first = PERIOD / 4          # first rising CLK edge
    switch = first + CYCLES // 2 * PERIOD + 5e-9
    stop = first + CYCLES * PERIOD
    override = "" if temp is None else f".temp {temp:g}"
    return f"""* core charge per clock
{includes(where, top=False)}
{override}
{supplies(vdd)}
{trim_sources(code, vdd)}
vrst rst 0 0
vq q_s 0 pwl(0 {vdd} {switch:g} {vdd} {switch + 1e-9:g} 0)
rq q_s q 1k
vqb qb_s 0 pwl(0 0 {switch:g} 0 {switch + 1e-9:g} {vdd})
rqb qb_s qb 1k
viin iin 0 0.9
vv1 v1 0 0.9
xbias vdd 0 ibias ib1 ib2 ib3 id2 id3 bias
xladder vdd 0 vref trim0 trim1 trim2 trim3 trim4 vtap vcmx vcma vcmb ref_ladder
xclock vdd 0 clk rst q qb pc p1 p1b p2d p2db p2x p2xb rsti rstib dout clockgen
xcore vdd 0 vref vtap vcmx vcma iin v1 rsti rstib p1 p1b p2d p2db p2x p2xb ib1 zanscr_core
cdout dout 0 10f
.tran 0.05n {stop:g}
.meas tran q_one integ i(viin) from={first + (CYCLES // 2 - 1) * PERIOD:g} to={first + CYCLES // 2 * PERIOD:g}
.meas tran q_zero integ i(viin) from={first + (CYCLES - 1) * PERIOD:g} to={stop:g}
.end
"""


def charge_per_clock(where, code, vdd=None, temp=None, label=""):
    """Q(D), the charge that the DAC takes from the virtual ground in one clock, for D = 1 and D = 0."""
    name = f"charge_{code}{label}"
    _, values, _ = run(where, name, charge_deck(where, code, vdd, temp), ("q_one", "q_zero"))
    return -values["q_one"], -values["q_zero"]


def full_scale(q_one, q_zero):
    return (q_one - q_zero) / (2 * PERIOD)


def code_for(full_scale_at_top, target):
    """The code whose V_FS gives the target, from I_FS at code 31 and the linear ladder."""
    top = 1 + (31 - TRIM_CENTRE) * TRIM_STEP
    wanted = top * target / full_scale_at_top
    return clip(round(TRIM_CENTRE + (wanted - 1) / TRIM_STEP))


def code_between(first, second, target):
    """The code for the target on the line through two measured (code, I_FS) points.

    The plate parasitics make I_FS affine, not proportional, in V_FS, so the first guess from
    code 31 alone is refined this way once it has been measured.
    """
    (code_a, current_a), (code_b, current_b) = first, second
    if code_a == code_b or current_a == current_b:
        return clip(code_a)
    slope = (current_b - current_a) / (code_b - code_a)
    return clip(round(code_a + (target - current_a) / slope))


def clip(code):
    return min(31, max(0, code))
