#!/usr/bin/env python3
"""Loop design of the third-order CIFB modulator: NTF, CT coefficients for the real DAC pulses, components."""
import argparse
import itertools
import json
import sys

import numpy as np
from scipy import linalg, signal

# SPECIFICATION AND PLAN
FS = 20e6
T = 1 / FS
OSR = 100
BAND = (100.0, 100e3)
ORDER = 3
OUT_OF_BAND_GAIN = 1.25               # lowered from 1.5 to keep -3.5 dBFS stable over the R*C and I/C spread
I_FS = 750e-9
C_UNIT = 62.5e-15
C_R = 2 * C_UNIT
C_I = 40 * C_UNIT
R_SETTLE = 16e3                  # R_R, its twin and two gates, between their tt and ss_cold values
R2 = 400e3                       # res_high_po, at least 200 kOhm (design review DR10)
R3 = 400e3
SWING2 = 0.30                    # peak V2 excursion at the maximum stable amplitude
SWING3 = 0.30
SPREAD = (-0.30, 0.40)           # every R*C and I/C product (design review DR11)


# NTF
def ntf_poles(gain=OUT_OF_BAND_GAIN):
    """Butterworth high-pass poles, cut-off set so that the peak of |NTF| is the given gain."""
    def peak(cutoff):
        _, poles, _ = signal.butter(ORDER, cutoff, "high", output="zpk")
        w = np.linspace(0, np.pi, 4096)
        z = np.exp(1j * w)
        return np.max(np.abs(np.prod([z - 1] * ORDER, axis=0) / np.prod([z - p for p in poles], axis=0))), poles

    low, high = 1e-3, 0.99
    for _ in range(60):
        middle = (low + high) / 2
        if peak(middle)[0] > gain:
            high = middle
        else:
            low = middle
    return peak(low)[1]


def loop_filter_response(poles, length):
    """Impulse response of L = 1/NTF - 1, with NTF = (z-1)^3 / D(z)."""
    numerator = np.real(np.poly([1.0] * ORDER))
    denominator = np.real(np.poly(poles))
    _, response = signal.dimpulse((np.trim_zeros(denominator - numerator, "f"), numerator, 1), n=length)
    return np.squeeze(response)


# CONTINUOUS-TIME LOOP
def chain(c1, c2):
    """x1' = u - a1 v p1, x2' = c1 x1 - a2 v p2, x3' = c2 x2 - a3 v p3, time in clock periods."""
    return np.array([[0, 0, 0], [c1, 0, 0], [0, c2, 0]], float)


def pulse_inputs(tau, steps=4000):
    """State after one period from each DAC's unit-area pulse, and the u input over a period.

    DAC1 is the SCR exponential from T/2 with time constant tau (in periods), cut at T.
    DAC2 and DAC3 are rectangles from T/2 to T.
    """
    time = (np.arange(steps) + 0.5) / steps
    exponential = np.where(time >= 0.5, np.exp(-(time - 0.5) / tau) / tau, 0.0)
    rectangle = np.where(time >= 0.5, 2.0, 0.0)
    return time, exponential, rectangle


def discretise(c1, c2, a, tau, steps=800):
    """x[n+1] = A x[n] + bu u + bv v[n], for a DC input over the period."""
    matrix = chain(c1, c2)
    step = linalg.expm(matrix)
    time, exponential, rectangle = pulse_inputs(tau, steps)
    dt = 1.0 / steps
    # propagators from each sub-step's middle to the end of the period, latest first
    one = linalg.expm(matrix * dt)
    carry = [linalg.expm(matrix * dt / 2)]
    for _ in range(steps - 1):
        carry.append(one @ carry[-1])
    carry = carry[::-1]
    bv = np.zeros(3)
    bu = np.zeros(3)
    for propagator, e, r in zip(carry, exponential, rectangle):
        bv += propagator @ np.array([-a[0] * e, -a[1] * r, -a[2] * r]) * dt
        bu += propagator[:, 0] * dt
    return step, bu, bv


def sampled_paths(c1, c2, tau, length):
    """Sampled responses of x3 to a unit pulse of each DAC alone (a = e_k), for k = 1, 2, 3."""
    paths = []
    for k in range(3):
        a = np.zeros(3)
        a[k] = 1.0
        step, _, bv = discretise(c1, c2, a, tau)
        state, response = bv.copy(), []
        for _ in range(length):
            response.append(-state[2])
            state = step @ state
        paths.append(response)
    return np.array(paths).T


def coefficients(poles, tau, c1=1.0, c2=1.0, length=12):
    """a1 = 1 for the input's full scale; c1 and c2 set the state scales; a2, a3 and a loop scale k follow."""
    target = loop_filter_response(poles, length + 1)[1:]
    paths = sampled_paths(c1, c2, tau, length)
    # x3 responds to a1 through c1 c2, to a2 through c2, to a3 directly
    solution, *_ = np.linalg.lstsq(paths, target, rcond=None)
    residual = np.max(np.abs(paths @ solution - target))
    scale = solution[0]  # any positive scale of the loop filter serves a single-bit quantizer
    return np.array([1.0, solution[1] / scale, solution[2] / scale]), residual / scale


# TIME-DOMAIN RUN
def run(step, bu, bv, inputs, limit=1e3):
    x = np.zeros(3)
    bits = np.empty(len(inputs))
    peak = np.zeros(3)
    for n, u in enumerate(inputs):
        v = 1.0 if x[2] > 0 else -1.0
        bits[n] = v
        x = step @ x + bu * u + bv * v
        np.maximum(peak, np.abs(x), out=peak)
        if peak.max() > limit:
            return bits[: n + 1], peak, False
    return bits, peak, True


def sqnr(bits, frequency):
    count = len(bits)
    window = np.hanning(count)
    spectrum = np.abs(np.fft.rfft(bits * window)) ** 2
    freqs = np.fft.rfftfreq(count, T)
    signal_bins = np.abs(freqs - frequency) <= 3 * FS / count
    band = (freqs >= BAND[0]) & (freqs <= BAND[1])
    return 10 * np.log10(spectrum[signal_bins].sum() / spectrum[band & ~signal_bins].sum())


def stable_amplitude(step, bu, bv, cycles=4000):
    """Largest DC input, as a fraction of full scale, that keeps the states within 4 times their peaks at 0.3."""
    reference = np.maximum(*(run(step, bu, bv, np.full(cycles, sign * 0.3))[1] for sign in (1, -1)))
    best = 0.0
    for level in np.arange(0.30, 1.0, 0.02):
        ok = all(run(step, bu, bv, np.full(cycles, sign * level), limit=4 * reference.max())[2] for sign in (1, -1))
        if not ok:
            break
        best = level
    return best


def design():
    poles = ntf_poles()
    tau = R_SETTLE * C_R / T
    a, residual = coefficients(poles, tau)
    step, bu, bv = discretise(1.0, 1.0, a, tau)

    # state scales from a -3.5 dBFS DC and a -6 dBFS sine
    msa = stable_amplitude(step, bu, bv)
    peaks = np.zeros(3)
    for level in (10 ** (-3.5 / 20), -(10 ** (-3.5 / 20))):
        peaks = np.maximum(peaks, run(step, bu, bv, np.full(4000, level))[1])
    cycles = 2 ** 14
    tone = 61 * FS / cycles
    sine = 0.5 * np.sin(2 * np.pi * tone * np.arange(cycles) * T)
    bits, sine_peaks, _ = run(step, bu, bv, sine)
    peaks = np.maximum(peaks, sine_peaks)

    # physical values
    q_over_ci = I_FS * T / C_I
    s2 = SWING2 / peaks[1]
    s3 = SWING3 / peaks[2]
    c2_cap = T * q_over_ci / (R2 * s2)
    c3_cap = T * s2 / (R3 * s3)
    i2 = 2 * a[1] * c2_cap * s2 / T
    i3 = 2 * a[2] * c3_cap * s3 / T

    # spread of R*C and I/C products
    spread = []
    for rc2, rc3, ic2, ic3 in itertools.product(SPREAD, repeat=4):
        factors = (1 / (1 + rc2), 1 / (1 + rc3), 1 + ic2, 1 + ic3)
        trial = (factors[0], factors[1], np.array([1.0, a[1] * factors[2], a[2] * factors[3]]))
        trial_step, trial_bu, trial_bv = discretise(trial[0], trial[1], trial[2], tau * 1.4)
        spread.append({"rc2": rc2, "rc3": rc3, "ic2": ic2, "ic3": ic3,
                       "msa": stable_amplitude(trial_step, trial_bu, trial_bv, cycles=3000)})
    return {
        "ntf_poles": [complex(p) for p in poles],
        "fit_residual": residual,
        "a": a.tolist(),
        "tau_periods": tau,
        "peaks_normalised": peaks.tolist(),
        "msa": msa,
        "sqnr_db_minus6dbfs": sqnr(bits, tone),
        "q_over_ci_mv": q_over_ci * 1e3,
        "v1_peak_v": peaks[0] * q_over_ci,
        "r2_ohm": R2, "c2_f": c2_cap, "i2_a": i2,
        "r3_ohm": R3, "c3_f": c3_cap, "i3_a": i3,
        "spread_min_msa": min(item["msa"] for item in spread),
        "spread_worst": min(spread, key=lambda item: item["msa"]),
    }


if __name__ == "__main__":
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--json", help="also write the values to this file")
    args = parser.parse_args()
    values = design()
    for key, value in values.items():
        print(f"{key} = {value}")
    if args.json:
        with open(args.json, "w") as out:
            json.dump({k: v for k, v in values.items() if k != "ntf_poles"}, out, indent=1)
    if values["spread_min_msa"] < 10 ** (-3.5 / 20):
        sys.exit("loop: the maximum stable amplitude falls below -3.5 dBFS within the R*C and I/C spread")
