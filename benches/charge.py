"""Charge per clock of the SCR-DAC into the virtual ground, with the ladder and clock generator in place."""
from spice import PERIOD, BenchError, includes, run, supplies, trim_sources

NOMINAL_CODE = 15               # untrimmed part
TRIM_TEMP = 27                  # the tester's conditions
TRIM_VDD = 1.8
CYCLES = 3                      # D alternates; the first clock after the operating point is 0.26% off, the next two settle
                                # to 0.02% (make convergence runs one clock more)
STEP = 0.05e-9                  # make convergence halves it
RELTOL = 1e-5                   # the offset, a difference of two charges, moved by 1.2 nA at 1e-4
TESTER_RELTOL = 1e-4            # the tester's model needs I_FS alone, to a small share of a 1% step
TESTER_STEP = 0.1e-9
TESTER_DECK = dict(step=TESTER_STEP, reltol=TESTER_RELTOL)   # the tester's deck, wherever it runs


def bit_sources(vdd, cycles):
    """Q and QB through 1 kOhm, D = 1 in even cycles and 0 in odd ones, changing early in phi1."""
    first = PERIOD / 4
    q_points, qb_points = [(0, vdd)], [(0, 0)]
    for cycle in range(1, cycles):
        edge = first + cycle * PERIOD + 5e-9
        level = vdd if cycle % 2 == 0 else 0
        q_points += [(edge, vdd - level), (edge + 1e-9, level)]
        qb_points += [(edge, level), (edge + 1e-9, vdd - level)]
    q = " ".join(f"{time:g} {level:g}" for time, level in q_points)
    qb = " ".join(f"{time:g} {level:g}" for time, level in qb_points)
    return f"vq q_s 0 pwl({q})\nrq q_s q 1k\nvqb qb_s 0 pwl({qb})\nrqb qb_s qb 1k"


def charge_deck(where, code, vdd=None, temp=None, step=STEP, reltol=RELTOL, cycles=CYCLES):
    """Two runs of one circuit, so that both see the same mismatch sample.

    The first, an operating point with RST high, makes OTA1 a follower with C_I shorted through its
    30 kOhm and reads how far from VCMA OTA1 puts the virtual ground. The second holds IIN and V1 that far
    from VCMA, as OTA1 would, and integrates the virtual-ground current over the last two clocks, one
    with D = 1 and one with D = 0. Both plates of C_I follow the same voltage, so the current is the
    DAC's alone. D alternates from the first clock, as near zero input, because a run of equal bits
    steps VCMX by about 1 mV and VCMA follows it 40 ns late.

    vdd and temp override the corner's, which holds the mismatch sample and process.
    """
    vdd = where.vdd if vdd is None else vdd
    first = PERIOD / 4          # first rising CLK edge
    stop = first + cycles * PERIOD
    # D = 1 in even clocks, so the last two clocks are one of each
    windows = "\n".join(
        f"meas tran {'q_one' if clock % 2 == 0 else 'q_zero'} integ i(viin) "
        f"from={first + clock * PERIOD:g} to={first + (clock + 1) * PERIOD:g}"
        for clock in (cycles - 2, cycles - 1))
    override = "" if temp is None else f".temp {temp:g}"
    return f"""* core charge per clock
{includes(where, top=False)}
{override}
{supplies(vdd)}
{trim_sources(code, vdd)}
vrst rst 0 {vdd:g}
{bit_sources(vdd, cycles)}
evg vg_s 0 vcma 0 1
viin iin_s vg_s 0
rhold_iin iin_s iin 1e12
vv1 v1_s vg_s 0
rhold_v1 v1_s v1 1e12
xbias vdd 0 ibias ib1 ib2 ib3 id2 id3 bias
xladder vdd 0 vref trim0 trim1 trim2 trim3 trim4 vh vl vcmx vcma vcmb ref_ladder
xclock vdd 0 clk rst q qb pc p1 p1b p2d p2db p2x p2xb p2dl p2dlb p2xl p2xlb rsti rstib dout clockgen
xcore vdd 0 vh vl vcmx vcma iin v1 rsti rstib p1 p1b p2d p2db p2x p2xb p2dl p2dlb p2xl p2xlb ib1 zanscr_core
cdout dout 0 10f
* KLU solves the same equations as ngspice's default Sparse 1.3, in less time
.options method=gear klu reltol={reltol:g}
.control
op
let vg_offset = v(iin) - v(vcma)
let vg_offset_mv = vg_offset*1e3
print vg_offset_mv
alter vrst dc = 0
alter rhold_iin = 1
alter rhold_v1 = 1
alter viin dc = $&vg_offset
alter vv1 dc = $&vg_offset
tran {step:g} {stop:g}
{windows}
.endc
.end
"""


def charge_per_clock(where, code, vdd=None, temp=None, label="", step=STEP, reltol=RELTOL, cycles=CYCLES):
    """Q(D), the charge that the DAC takes from the virtual ground in one clock, for D = 1 and D = 0,
    and the virtual ground's distance from VCMA in mV."""
    name = f"charge_{code}{label}"
    deck = charge_deck(where, code, vdd, temp, step, reltol, cycles)
    _, values, _ = run(where, name, deck, ("q_one", "q_zero", "vg_offset_mv"))
    return -values["q_one"], -values["q_zero"], values["vg_offset_mv"]


def full_scale(q_one, q_zero):
    return (q_one - q_zero) / (2 * PERIOD)


def offset(q_one, q_zero):
    return (q_one + q_zero) / (2 * PERIOD)
