#!/usr/bin/env python3
"""SNDR and dynamic range of the real-number model, with its parameters measured at the corner."""
import sys

import numpy as np

from charge import full_scale
from model_params import measure
from model_run import run_model
from spectrum import SpectrumError, dynamic_range_db, power_spectrum, sndr_db, stream
from spice import PERIOD, BenchError, corner
from tester_part import tester_code

RATE = 1 / PERIOD
FULL_SCALE = 750e-9             # peak, the specification's full scale
BAND = (100.0, 100e3)
LEVEL_DBFS = -6.0
SEED = 1

# RECORD, WINDOW AND BAND
# A 2^16-clock record with a Hann window gives 305 Hz bins, so the band's 100 Hz edge falls in the
# window's DC lobe, where a 2 nA offset alone would read as 47 dB of SNDR. The record's mean is
# taken out before the window and the band starts at bin 3 (916 Hz), the first clear of that lobe.
RECORD = 2 ** 16
SETTLE = 2048                   # clocks from reset before the record, the sine already running

# Bin 67 (20.4 kHz) is a whole number of cycles in the record, so Hann leaves the tone in three bins,
# and it is prime, so no two samples share a phase. Its harmonics up to the fourth fall inside the
# band, where SNDR counts them. Every run has the input and kT/C noise on, from a fixed seed.
TONE = 67 * RATE / RECORD

# The dynamic range comes from the levels at or under -20 dBFS, where SNDR rises one for one with
# the level, and the top levels show where the loop overloads.
SWEEP_DBFS = (-80, -70, -60, -50, -40, -30, -20, -10, -6, -3, -2, -1)

# DC transfer for the datasheet, noise off, 2^14 clocks a point after the same settle
DC_INPUTS_NA = (-600, -450, -375, -300, -150, 0, 150, 300, 375, 450, 600)
DC_CLOCKS = 2 ** 14


def record(where, parameters, code, level_dbfs, noise=True):
    amplitude = FULL_SCALE * 10 ** (level_dbfs / 20)
    bits = run_model(where.folder, parameters, 0.0, code, RECORD, settle=SETTLE, noise=noise, seed=SEED,
                     sine=(amplitude, TONE))
    return stream(bits), dict(run_model.extremes)


def main():
    where = corner()
    code, _ = tester_code(where)
    parameters = measure(where, [code])
    ifs = full_scale(parameters[f"q_one_{code}"], parameters[f"q_zero_{code}"])

    # -6 DBFS TONE
    samples, extremes = record(where, parameters, code, LEVEL_DBFS)
    sndr = sndr_db(samples, RATE, TONE, BAND)
    quiet = sndr_db(record(where, parameters, code, LEVEL_DBFS, noise=False)[0], RATE, TONE, BAND)
    frequency, power = power_spectrum(samples, RATE)
    keep = frequency > 0
    np.savetxt(where.folder / "spectrum.txt", np.column_stack([frequency[keep], 10 * np.log10(power[keep] + 1e-30)]),
               fmt="%.6g", header=f"frequency_hz power_db, Hann, 0 dB is a sine of I_FS = {ifs * 1e9:.2f} nA peak")

    # AMPLITUDE SWEEP
    sweep = []
    for level in SWEEP_DBFS:
        sweep.append(sndr_db(record(where, parameters, code, level)[0], RATE, TONE, BAND))
    np.savetxt(where.folder / "sndr_sweep.txt", np.column_stack([SWEEP_DBFS, sweep]), fmt="%.3f",
               header="level_dbfs sndr_db, 0 dBFS is 750 nA peak")
    dynamic_range = dynamic_range_db(SWEEP_DBFS, sweep)

    # DC TRANSFER
    densities = [run_model(where.folder, parameters, current * 1e-9, code, DC_CLOCKS, settle=SETTLE).mean()
                 for current in DC_INPUTS_NA]
    np.savetxt(where.folder / "dc_transfer.txt", np.column_stack([DC_INPUTS_NA, densities]), fmt="%.6f",
               header=f"input_na density, model, noise off, I_FS = {ifs * 1e9:.2f} nA")

    print(f"code = {code}")
    print(f"ifs_na = {ifs * 1e9:.2f}")
    print(f"tone_hz = {TONE:.1f}")
    print(f"sndr_db = {sndr:.2f}")
    print(f"sndr_noiseless_db = {quiet:.2f}")
    print(f"dr_db = {dynamic_range:.2f}")
    print(f"sndr_peak_db = {max(sweep):.2f}")
    print(f"sndr_peak_dbfs = {SWEEP_DBFS[int(np.argmax(sweep))]}")
    for name, value in extremes.items():
        print(f"{name} = {value:.4f}")

    # PARAMETERS AT THE CORNER
    for name, label, scale in (("c_i", "c_i_pf", 1e12), ("c2", "c2_ff", 1e15), ("c3", "c3_ff", 1e15),
                               ("r2", "r2_kohm", 1e-3), ("r3", "r3_kohm", 1e-3), ("ota1_gain_db", "ota1_gain_db", 1),
                               ("ota1_ugb_hz", "ota1_ugb_mhz", 1e-6), ("int2_gain_db", "int2_gain_db", 1),
                               ("int3_gain_db", "int3_gain_db", 1), ("comparator_offset", "comparator_offset_mv", 1e3)):
        print(f"{label} = {parameters[name] * scale:.4g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, SpectrumError) as error:
        sys.exit(f"model: {error}")
