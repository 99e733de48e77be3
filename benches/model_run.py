"""Runs of the real-number model: its parameter file, and the bit stream for a given input."""
import math
import re
import sys
from pathlib import Path

import numpy as np

from spice import PERIOD, ROOT, BenchError, timed
from tester.trim import CODES, ladder

sys.path.insert(0, str(ROOT / "design"))
import loop  # noqa: E402

MODEL_BINARY = ROOT / "build" / "model" / "zanscr_model"
EXTREME = re.compile(r"^(v[123]_(?:min|max)) = ([-+0-9.eE]+)$", re.M)
READING = re.compile(r"^(done|count) = (\S+)$", re.M)

# BIAS DESIGN VALUES
DAC2_CURRENT = 0.714e-6          # ID2 of the bias cell
DAC3_CURRENT = 1.714e-6          # ID3


def design_parameters():
    """The loop's design values, for runs that have no corner.

    Capacitors, resistors and DAC currents are those of the cells and the loop design. The amplifier,
    input capacitance and noise figures are those that model_params measured at the typical corner,
    rounded, and the charge per clock follows the ladder's linear law about 750 nA at the centre code.
    """
    parameters = {
        "period": PERIOD,
        "vcm": 0.9,
        "temp": 27.0,
        "c_i": loop.C_I,
        "c_iin": 1.25e-12,
        "c_el": 5e-12,
        "r_el": 10e6,
        "v_el": 0.9,
        "ota1_gain_db": 78.7,
        "ota1_ugb_hz": 100e6,
        "v1_low": 0.01,
        "v1_high": 1.72,
        "r2": loop.R2,
        "c2": 259e-15,
        "r3": loop.R3,
        "c3": 234e-15,
        "gain_swing": 0.3,
        "int2_gain_db": 39.7,
        "int2_gain_low_db": 39.1,
        "int2_gain_high_db": 40.0,
        "v2_low": 0.03,
        "v2_high": 1.74,
        "v2_low_20db": 0.14,
        "v2_high_20db": 1.62,
        "int3_gain_db": 55.0,
        "int3_gain_low_db": 52.6,
        "int3_gain_high_db": 56.0,
        "v3_low": 0.01,
        "v3_high": 1.76,
        "v3_low_20db": 0.11,
        "v3_high_20db": 1.63,
        "c_r": loop.C_R,
        "r_settle": loop.R_SETTLE,
        "dac2_inject": DAC2_CURRENT,
        "dac2_pull": DAC2_CURRENT,
        "dac3_inject": DAC3_CURRENT,
        "dac3_pull": DAC3_CURRENT,
        "comparator_offset": 0.0,
        "noise_density": 21e-12 / math.sqrt(loop.BAND[1] - loop.BAND[0]),
        "comparator_noise": 0.65e-3,
        "int2_noise_density": 260e-15,
        "int3_noise_density": 250e-15,
    }
    for code in CODES:
        charge = loop.I_FS * PERIOD * ladder(code)
        parameters[f"q_one_{code}"] = charge
        parameters[f"q_zero_{code}"] = -charge
    return parameters


def write_parameters(path, parameters):
    lines = []
    for name, value in parameters.items():
        if not re.fullmatch(r"\w+", name) or not math.isfinite(float(value)):
            raise BenchError(f"parameter {name} = {value} cannot be written")
        lines.append(f"{name} {float(value):.12g}")
    Path(path).write_text("\n".join(lines) + "\n")


def read_parameters(path):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise BenchError(f"cannot read the model parameters: {error}") from None
    parameters = {}
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        if not fields or fields[0].startswith("#"):
            continue
        try:
            name, value = fields
            parameters[name] = float(value)
        except ValueError:
            raise BenchError(f"{path} line {number} is not 'name value': {line!r}") from None
        if not re.fullmatch(r"\w+", name) or not math.isfinite(parameters[name]):
            raise BenchError(f"{path} line {number} is garbled: {line!r}")
    if not parameters:
        raise BenchError(f"{path} holds no parameters")
    return parameters


def check_binary():
    if not MODEL_BINARY.is_file():
        raise BenchError(f"the model binary {MODEL_BINARY} is missing; build it with `make model`")


def run_model(folder, parameters, current, code, clocks, settle=0, noise=False, seed=1, sine=None, label="model"):
    """`clocks` bits after `settle` clocks from reset, as 0/1 ints. The V1 to V3 extremes of the run
    are in run_model.extremes afterwards, and zanscr_counter's DONE and COUNT, started on the first of
    the same bits and read once the record is over, as printed, in run_model.reading. The counter's
    window is the record, or its first 65,536 bits."""
    check_binary()
    for name in (f"q_one_{code}", f"q_zero_{code}"):
        if name not in parameters:
            raise BenchError(f"the parameter set has no {name}, so code {code} cannot run")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    parameter_file = folder / f"{label}_parameters.txt"
    bits_file = folder / f"{label}_bits.txt"
    bits_file.unlink(missing_ok=True)
    write_parameters(parameter_file, parameters)
    amplitude, frequency = sine if sine else (0.0, 0.0)
    command = [str(MODEL_BINARY), f"+params={parameter_file}", f"+bits={bits_file}", f"+code={code}",
               f"+clocks={clocks}", f"+settle={settle}", f"+current={current:.12g}",
               f"+amplitude={amplitude:.12g}", f"+frequency={frequency:.12g}", f"+noise={int(bool(noise))}",
               f"+seed={seed}"]
    done, _ = timed(command, folder, label)
    (folder / f"{label}.log").write_text(" ".join(command) + "\n" + done.stdout + done.stderr)
    if done.returncode:
        message = (done.stdout + done.stderr).strip().splitlines()
        raise BenchError(f"the model failed (exit {done.returncode}): {message[0] if message else 'no output'}")
    extremes = {name: float(value) for name, value in EXTREME.findall(done.stdout)}
    if len(extremes) != 6:
        raise BenchError(f"the model printed no state extremes; see {folder / (label + '.log')}")
    run_model.extremes = extremes
    reading = dict(READING.findall(done.stdout))
    if len(reading) != 2:
        raise BenchError(f"the model printed no counter reading; see {folder / (label + '.log')}")
    run_model.reading = reading
    try:
        bits = np.array([int(line) for line in bits_file.read_text().split()])
    except (OSError, ValueError) as error:
        raise BenchError(f"cannot read the model's bits: {error}") from None
    if len(bits) != clocks or not np.isin(bits, (0, 1)).all():
        raise BenchError(f"the model wrote {len(bits)} bits, {clocks} expected")
    return bits


run_model.extremes = {}
run_model.reading = {}
