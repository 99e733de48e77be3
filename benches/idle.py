#!/usr/bin/env python3
"""Largest in-band idle tone of the real-number model near zero net input, with its noise on."""
import math
import sys
from dataclasses import dataclass

import numpy as np

from charge import full_scale, offset
from model_params import measure
from model_run import run_model
from spectrum import SpectrumError, band_bins, power_spectrum, stream
from spice import PERIOD, BenchError, corner
from tester.trim import TARGET
from tester_part import tester_code

RATE = 1 / PERIOD
BAND = (100.0, 100e3)
FULL_SCALE = TARGET             # 0 dBFS is a sine of 750 nA peak, as in the model bench
RECORD = 2 ** 16
SETTLE = 2048                   # clocks from reset before the record
SEED = 1                        # one seed for every input, so that the inputs differ in their tones alone
NET_INPUTS_NA = tuple(0.25 * step for step in range(-12, 13))

# SPUR
# A spur is the power of an in-band bin less the noise that its neighbours predict for it. The
# neighbours are the band's bins within FLOOR_BINS of it, less the GUARD_BINS nearest on each side,
# which hold a tone's Hann lobe. A noise bin's power is exponential, so the floor's mean is their
# median over ln 2. The local floor follows the shaped noise, which rises by several dB towards
# 100 kHz. Note that white noise alone reads 5.6 to 9.3 dB over its floor (the 5% and 95% points of
# 60 seeds), the floor scatters by 0.9 dB, and a tone halfway between two bins reads 1.4 dB low.
FLOOR_BINS = 48
GUARD_BINS = 3


@dataclass
class Spur:
    net_na: float
    power: float                # over a full-scale sine of the stream
    frequency: float
    floor: float                # the floor's mean in the spur's bin, on the same scale


def largest_spur(samples, rate=RATE, band=BAND):
    """(power, frequency, floor) of the in-band bin that stands out most over its local floor."""
    frequency, power = power_spectrum(samples, rate)
    first, last = band_bins(len(samples), rate, band)
    best = None
    for bin_ in range(first, last + 1):
        low, high = max(first, bin_ - FLOOR_BINS), min(last, bin_ + FLOOR_BINS)
        neighbours = np.concatenate([power[low:max(low, bin_ - GUARD_BINS)],
                                     power[min(high + 1, bin_ + GUARD_BINS + 1):high + 1]])
        if len(neighbours) < FLOOR_BINS - GUARD_BINS:
            raise SpectrumError(f"the band holds too few bins for a floor about {frequency[bin_]:g} Hz")
        floor = float(np.median(neighbours)) / math.log(2)
        if best is None or power[bin_] - floor > best[0]:
            best = (float(power[bin_] - floor), float(frequency[bin_]), floor)
    if not best[0] > 0:
        raise SpectrumError("no in-band bin stands over its floor")
    return best


def worst(spurs):
    """The spur of the largest power."""
    spurs = list(spurs)
    if not spurs:
        raise SpectrumError("there are no spurs to compare")
    for spur in spurs:
        if not (math.isfinite(spur.power) and spur.power > 0 and math.isfinite(spur.net_na)):
            raise SpectrumError(f"the spur at {spur.net_na} nA has a power of {spur.power}")
    return max(spurs, key=lambda spur: spur.power)


def dbfs(power, ifs):
    """A power on the stream's scale, whose full scale is the part's I_FS, in dB of a sine of FULL_SCALE peak."""
    if not (power > 0 and ifs > 0):
        raise SpectrumError(f"a power of {power} at I_FS = {ifs} has no level in dBFS")
    return 10 * math.log10(power) + 20 * math.log10(ifs / FULL_SCALE)


def model_input(net, dac_offset):
    """The input current that leaves `net` once the DAC's offset is taken off.

    The loop balances I_in - (Q(D=1) + Q(D=0))/(2T), so a part whose charges give a positive
    offset needs that much input to sit at zero net current."""
    return net + dac_offset


def main():
    where = corner()
    code, _ = tester_code(where)
    parameters = measure(where, [code])
    q_one, q_zero = parameters[f"q_one_{code}"], parameters[f"q_zero_{code}"]
    dac_offset = offset(q_one, q_zero)
    ifs = full_scale(q_one, q_zero)

    # SWEEP OF NET INPUT
    spurs = []
    for net in NET_INPUTS_NA:
        bits = run_model(where.folder, parameters, model_input(net * 1e-9, dac_offset), code, RECORD, settle=SETTLE,
                         noise=True, seed=SEED, label="idle")
        spurs.append(Spur(net, *largest_spur(stream(bits))))
    np.savetxt(where.folder / "idle_spurs.txt",
               [(spur.net_na, dbfs(spur.power, ifs), spur.frequency / 1e3, dbfs(spur.floor, ifs)) for spur in spurs],
               fmt="%.3f", header=f"net_na spur_dbfs frequency_khz floor_dbfs, model, noise on, code {code}, "
                                  f"DAC offset {dac_offset * 1e9:.3f} nA")
    spur = worst(spurs)

    print(f"code = {code}")
    print(f"ifs_na = {ifs * 1e9:.2f}")
    print(f"offset_na = {dac_offset * 1e9:.3f}")
    print(f"spur_dbfs = {dbfs(spur.power, ifs):.2f}")
    print(f"spur_pa = {math.sqrt(spur.power) * ifs * 1e12:.1f}")
    print(f"spur_input_na = {spur.net_na:.2f}")
    print(f"spur_khz = {spur.frequency / 1e3:.2f}")
    print(f"floor_dbfs = {dbfs(spur.floor, ifs):.2f}")
    print(f"comparator_noise_uv = {parameters['comparator_noise'] * 1e6:.1f}")
    print(f"int2_noise_fa = {parameters['int2_noise_density'] * 1e15:.1f}")
    print(f"int3_noise_fa = {parameters['int3_noise_density'] * 1e15:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, SpectrumError) as error:
        sys.exit(f"idle: {error}")
