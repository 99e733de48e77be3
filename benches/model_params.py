"""The model's parameter set at one corner or sample, measured from short block decks."""
import math

import numpy as np

from charge import charge_per_clock
from model_run import design_parameters, write_parameters
from spice import PERIOD, ROOT, BenchError, includes, run

KNEE = 0.3                      # swing of the gain-against-swing figures, as in the loop2 and loop3 benches
SWEEP = (-1.3, 1.3, 0.01)       # output shift of the OTA sweep, V, past either rail
AC_HZ = 1e6
ELECTRODE = dict(c_el=5e-12, r_el=10e6, v_el=0.9)
NOISE_BAND = (100.0, 100e3)


def overrides(vdd, temp):
    lines = []
    if vdd is not None:
        lines.append(f".param vdd={vdd:g}")
    if temp is not None:
        lines.append(f".temp {temp:g}")
    return "\n".join(lines)


def with_includes(where, path, vdd, temp):
    """A deck of benches/ with the corner's header and netlist after its title line."""
    title, _, body = (ROOT / "benches" / path).read_text().partition("\n")
    return f"{title}\n{includes(where, top=False)}\n{overrides(vdd, temp)}\n{body}"


# CAPACITORS AND RESISTORS
def passives_deck(where, vdd, temp):
    """C_I and the rest of IIN's capacitance from the core with OTA1 at its operating point, the
    integrator networks' R and C, and C_R from two units.

    OTA1 follows at DC through the inductor and both of its pins reach AC through 1 F, so one run
    drives IIN with V1 held and the other drives V1 with IIN held. The core is in phi1 with RST low.
    """
    return f"""* model parameters, capacitors and resistors
{includes(where, top=False)}
{overrides(vdd, temp)}
vdd vdd 0 {{vdd}}
vss vss 0 0
ibias vdd ib1 10u

* CORE IN PHI1
vh vh 0 1.043
vl vl 0 0.757
vcmx vcmx 0 0.9
vcma vcma 0 0.9
vp1 p1 0 {{vdd}}
vp1b p1b 0 0
vp2d p2d 0 0
vp2db p2db 0 {{vdd}}
vp2x p2x 0 0
vp2xb p2xb 0 {{vdd}}
vp2dl p2dl 0 0
vp2dlb p2dlb 0 {{vdd}}
vp2xl p2xl 0 0
vp2xlb p2xlb 0 {{vdd}}
vrst rst 0 0
vrstb rstb 0 {{vdd}}
xcore vdd vss vh vl vcmx vcma iin v1 rst rstb p1 p1b p2d p2db p2x p2xb p2dl p2dlb p2xl p2xlb ib1 zanscr_core
lfeed v1 iin 1e9
cac_iin iin ac_iin 1
vac_iin ac_iin 0 dc 0 ac 1
cac_v1 v1 ac_v1 1
vac_v1 ac_v1 0 dc 0 ac 0

* INTEGRATOR NETWORKS
vin2 in2 0 0.95
vvg2 vg2 0 0.9
vout2 out2 0 dc 0.9 ac 1
xnet2 vdd vss in2 vg2 out2 rst rstb int_rc_net
vin3 in3 0 0.95
vvg3 vg3 0 0.9
vout3 out3 0 dc 0.9 ac 1
xnet3 vdd vss in3 vg3 out3 rst rstb int_rc_net rlen=99.39 cside=10.67

* C_R
xcr1 cr vss sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44
xcr2 cr vss sky130_fd_pr__cap_mim_m3_1 w=5.44 l=5.44
vcr cr 0 dc 0 ac 1

.options sparse
.control
set num_threads=1
op
let r2 = 0.05/abs(i(vvg2))
let r3 = 0.05/abs(i(vvg3))
print r2 r3
ac lin 1 {AC_HZ:g} {AC_HZ:g}
let omega = 2*pi*{AC_HZ:g}
let c2 = abs(i(vvg2))/omega
let c3 = abs(i(vvg3))/omega
let c_r = abs(i(vcr))/omega
let c_iin_total = abs(i(vac_iin))/omega
print c2 c3 c_r c_iin_total
alter vac_iin acmag=0
alter vac_v1 acmag=1
ac lin 1 {AC_HZ:g} {AC_HZ:g}
let c_i = abs(i(vac_iin))/(2*pi*{AC_HZ:g})
print c_i
.endc
.end
"""


# AMPLIFIERS
def amplifier_deck(where, vdd, temp):
    """OTA1 and the int_rc OTA of each integrator, each held at DC by an inductor from its output
    to its inverting input through a shift source. The shift sweeps each output across its range,
    then AC runs at shifts of 0 and +-KNEE give the open-loop gain with the inverting input at AC ground."""
    low, high, step = SWEEP
    return f"""* model parameters, amplifiers
{includes(where, top=False)}
{overrides(vdd, temp)}
vdd vdd 0 {{vdd}}
vcm vcm 0 0.9
vshift shift 0 0
ib1 vdd ib1 10u
ib2 vdd ib2 5u
ib3 vdd ib3 5u

* OTA1, LOADED BY R2 AND BY C_I IN SERIES WITH THE ELECTRODE
vinp1 inp1 0 dc 0.9 ac 1
x1 vdd 0 inp1 inn1 out1 ib1 ota_miller
e1 out1 fb1 shift 0 1
l1 fb1 inn1 1e9
c1 inn1 0 1
rload1 out1 vcm 400k
cload1 out1 0 1.8p

* INTEGRATOR 2 OTA, LOADED BY R3
vinp2 inp2 0 dc 0.9 ac 1
x2 vdd 0 inp2 inn2 out2 ib2 int_rc_ota
e2 out2 fb2 shift 0 1
l2 fb2 inn2 1e9
c2 inn2 0 1
rload2 out2 vcm 400k
cload2 out2 0 25f

* INTEGRATOR 3 OTA, LOADED BY THE COMPARATOR
vinp3 inp3 0 dc 0.9 ac 1
x3 vdd 0 inp3 inn3 out3 ib3 int_rc_ota
e3 out3 fb3 shift 0 1
l3 fb3 inn3 1e9
c3 inn3 0 1
cload3 out3 0 25f

.control
set num_threads=1
set wr_singlescale
set numdgt=9
dc vshift {low:g} {high:g} {step:g}
wrdata amplifier_sweep.txt v(out1) v(out2) v(out3)
alter vshift dc=0
ac dec 20 10 2g
meas ac ota1_ugb_hz when vdb(out1)=0 fall=1
let ota1_gain_db = vdb(out1)[0]
let int2_gain_db = vdb(out2)[0]
let int3_gain_db = vdb(out3)[0]
print ota1_gain_db int2_gain_db int3_gain_db
alter vshift dc={-KNEE:g}
ac lin 1 10 10
let int2_gain_low_db = vdb(out2)
let int3_gain_low_db = vdb(out3)
print int2_gain_low_db int3_gain_low_db
alter vshift dc={KNEE:g}
ac lin 1 10 10
let int2_gain_high_db = vdb(out2)
let int3_gain_high_db = vdb(out3)
print int2_gain_high_db int3_gain_high_db
.endc
.end
"""


def output_ranges(path):
    """For each OTA, the lowest and highest output at which its gain is still 1 (0 dB), then 10 (20 dB).

    In the loop the output moves by A/(1 + A) of the shift, so a gain of 1 is a slope of 0.5 and a
    gain of 10 one of 10/11.
    """
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise BenchError(f"cannot read the amplifier sweep: {error}") from None
    low, high, step = SWEEP
    if data.shape != (round((high - low) / step) + 1, 4) or not np.all(np.isfinite(data)):
        raise BenchError(f"{path} is garbled ({data.shape[0]} rows, {data.shape[1]} columns)")
    shift = data[:, 0]
    middle = (shift[:-1] + shift[1:]) / 2
    ranges = []
    for column in (1, 2, 3):
        out = data[:, column]
        slope = np.diff(out) / np.diff(shift)
        ends = []
        for gain in (1, 10):
            holding = slope >= gain / (1 + gain)
            centre = np.argmin(np.abs(middle))
            if not holding[centre]:
                raise BenchError(f"OTA {column} has a gain under {gain} at zero shift")
            bottom, top = centre, centre
            while bottom > 0 and holding[bottom - 1]:
                bottom -= 1
            while top < len(holding) - 1 and holding[top + 1]:
                top += 1
            if bottom == 0 or top == len(holding) - 1:
                raise BenchError(f"OTA {column} keeps a gain of {gain} over the whole sweep, so its range is not found")
            ends += [float(np.interp(middle[bottom], shift, out)), float(np.interp(middle[top], shift, out))]
        ranges.append(tuple(ends))
    return ranges


# RETURN-TO-ZERO DACS
def dac_deck(where, vdd, temp):
    """DAC2 and DAC3 on the bias cell's ID2 and ID3, wired as in the modulator, into virtual grounds
    held at 0.9 V. The comparator decides D = 1 at 55 ns and D = 0 at 105 ns, and each window runs
    from the middle of one phi1 to the middle of the next, so it holds one whole phi2."""
    return f"""* model parameters, return-to-zero DACs
{includes(where, top=False)}
{overrides(vdd, temp)}
vdd vdd 0 {{vdd}}
vddc vddc 0 {{vdd}}
ibias vdd ibias 10u
xbias vdd 0 ibias ib1 ib2 ib3 id2 id3 bias

* CLOCK AND BIT
vclk clk0 0 pulse(0 {{vdd}} 5n 1n 1n 24n 50n)
rclk clk0 clk 50
vrst rst0 0 0
rrst rst0 rst 50
xclk vddc 0 clk rst q qb pc p1 p1b p2d p2db p2x p2xb p2dl p2dlb p2xl p2xlb rsti rstib dout clockgen
vcm vcmb0 0 0.9
rcm vcmb0 vcmb 10k
ccm vcmb 0 2p
vv3 v30 0 pwl(0 0.95 35n 0.95 36n 0.85 85n 0.85 86n 0.95)
rv3 v30 v3 10k
cv3 v3 0 500f
xcmp vddc 0 vcmb v3 pc q qb comparator
cdout dout 0 30f

* DACS
vvg2 vg2 0 0.9
vvg3 vg3 0 0.9
vdump dump0 0 0.9
rdump dump0 dump 1k
cdump dump 0 1p
xdac2 vdd 0 id2 p2d p2db p2x p2xb vg2 dump dac_rz
xdac3 vdd 0 id3 p2x p2xb p2d p2db vg3 dump dac_rz

* A 50 ps step moves the charges by 0.4% against 10 ps in a quarter of the time, far inside what the
* loop's coefficients need.
.options method=gear klu
.control
set num_threads=1
tran 50p 175n
meas tran q2_one integ i(vvg2) from=68n to=118n
meas tran q2_zero integ i(vvg2) from=118n to=168n
meas tran q3_one integ i(vvg3) from=68n to=118n
meas tran q3_zero integ i(vvg3) from=118n to=168n
.endc
.end
"""


# ALL PARAMETERS
def measure(where, codes, vdd=None, temp=None, charge_deck=None):
    """The model's parameter set for this corner or sample, with Q(D=1) and Q(D=0) at each code.

    vdd and temp override the corner's, which holds the mismatch sample and process. charge_deck
    holds step and reltol for the charge-per-clock deck (charge.TESTER_DECK for the tester's lighter
    one), and its defaults are those of the dc bench. The clock, the common mode, the electrode and
    R_R's settling resistance keep their design values."""
    codes = list(codes)
    if not codes:
        raise BenchError("the parameter set needs at least one code")
    parameters = blocks(where, vdd, temp)
    add_charges(where, parameters, codes, vdd, temp, charge_deck)
    return parameters


def blocks(where, vdd=None, temp=None):
    """Every parameter but DAC1's charges, which a bench that has measured them already adds with
    set_charges."""
    parameters = design_parameters()
    parameters = {name: value for name, value in parameters.items() if not name.startswith("q_")}
    parameters.update(ELECTRODE)
    parameters["temp"] = where.temp if temp is None else temp
    parameters["gain_swing"] = KNEE

    _, values, _ = run(where, "params_passives", passives_deck(where, vdd, temp),
                       ("r2", "r3", "c2", "c3", "c_r", "c_iin_total", "c_i"))
    parameters.update({name: values[name] for name in ("r2", "r3", "c2", "c3", "c_r", "c_i")})
    parameters["c_iin"] = values["c_iin_total"] - values["c_i"]

    gains = ("ota1_ugb_hz", "ota1_gain_db", "int2_gain_db", "int3_gain_db", "int2_gain_low_db",
             "int3_gain_low_db", "int2_gain_high_db", "int3_gain_high_db")
    _, values, _ = run(where, "params_amplifiers", amplifier_deck(where, vdd, temp), gains)
    parameters.update({name: values[name] for name in gains})
    for stage, (low, high, low_20db, high_20db) in zip((1, 2, 3), output_ranges(where.folder / "amplifier_sweep.txt")):
        parameters[f"v{stage}_low"], parameters[f"v{stage}_high"] = low, high
        if stage > 1:
            parameters[f"v{stage}_low_20db"], parameters[f"v{stage}_high_20db"] = low_20db, high_20db

    _, values, _ = run(where, "params_dacs", dac_deck(where, vdd, temp), ("q2_one", "q2_zero", "q3_one", "q3_zero"))
    half = PERIOD / 2
    parameters["dac2_inject"] = values["q2_one"] / half
    parameters["dac2_pull"] = -values["q2_zero"] / half
    parameters["dac3_pull"] = -values["q3_one"] / half
    parameters["dac3_inject"] = values["q3_zero"] / half

    # the deck's difference is VCMB - V3 at which Q turns high, and Q = 1 is V3 below VCMB + offset
    _, values, _ = run(where, "params_comparator", with_includes(where, "comparator_offset.sp", vdd, temp), ("vos_mv",))
    parameters["comparator_offset"] = -values["vos_mv"] * 1e-3

    _, values, _ = run(where, "params_noise", with_includes(where, "noise.sp", vdd, temp), ("in_ota_pa",))
    parameters["noise_density"] = values["in_ota_pa"] * 1e-12 / math.sqrt(NOISE_BAND[1] - NOISE_BAND[0])

    _, values, _ = run(where, "params_comparator_noise", with_includes(where, "comparator_noise.sp", vdd, temp),
                       ("comparator_noise_uv",))
    parameters["comparator_noise"] = values["comparator_noise_uv"] * 1e-6
    _, values, _ = run(where, "params_int_noise", with_includes(where, "int_noise.sp", vdd, temp),
                       ("int2_density_fa", "int3_density_fa"))
    parameters["int2_noise_density"] = values["int2_density_fa"] * 1e-15
    parameters["int3_noise_density"] = values["int3_density_fa"] * 1e-15
    return parameters


def add_charges(where, parameters, codes, vdd=None, temp=None, charge_deck=None):
    """Q(D=1) and Q(D=0) at more codes, for a search that picks its codes as it goes. The
    conditions must be those of the rest of the set."""
    for code in sorted(set(int(code) for code in codes)):
        q_one, q_zero, _ = charge_per_clock(where, code, vdd=vdd, temp=temp, label="_params", **(charge_deck or {}))
        set_charges(where, parameters, code, q_one, q_zero)
    return parameters


def set_charges(where, parameters, code, q_one, q_zero):
    """Q(D=1) and Q(D=0) at one code, measured at the conditions of the rest of the set."""
    parameters[f"q_one_{code}"] = q_one
    parameters[f"q_zero_{code}"] = q_zero
    check(parameters)
    write_parameters(where.folder / "measured_parameters.txt", parameters)
    return parameters


def check(parameters):
    """Every figure must be finite, and the ones that are sizes positive."""
    for name, value in parameters.items():
        if not math.isfinite(value):
            raise BenchError(f"the measured {name} is {value}")
    for name in ("c_i", "c_iin", "c2", "c3", "r2", "r3", "c_r", "ota1_ugb_hz", "dac2_inject", "dac2_pull",
                 "dac3_inject", "dac3_pull", "noise_density", "comparator_noise", "int2_noise_density",
                 "int3_noise_density"):
        if parameters[name] <= 0:
            raise BenchError(f"the measured {name} is {parameters[name]:.4g}, not positive")
    for stage in (1, 2, 3):
        if not parameters[f"v{stage}_low"] < parameters["vcm"] < parameters[f"v{stage}_high"]:
            raise BenchError(f"OTA {stage}'s output limits do not straddle the common mode")
    for stage in (2, 3):
        if not (parameters[f"v{stage}_low"] <= parameters[f"v{stage}_low_20db"] < parameters["vcm"]
                < parameters[f"v{stage}_high_20db"] <= parameters[f"v{stage}_high"]):
            raise BenchError(f"OTA {stage}'s 20 dB range does not lie inside its output limits")
