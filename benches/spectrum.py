"""Spectrum, SNDR and dynamic range of a single-bit stream."""
import math

import numpy as np

LOBE = 2                # Hann main lobe half-width in bins
SIGNAL_BINS = 3         # each side of the tone's bin


class SpectrumError(ValueError):
    pass


def stream(bits):
    """Bits 0/1 as a +-1 stream, so that a full-scale input reads amplitude 1."""
    bits = np.asarray(bits, float)
    if bits.ndim != 1 or len(bits) < 64:
        raise SpectrumError(f"a record of {bits.size} bits is too short")
    if not np.isin(bits, (0, 1)).all():
        raise SpectrumError("the record holds values other than 0 and 1")
    return 2 * bits - 1


def power_spectrum(samples, rate):
    """One-sided Hann spectrum in power relative to a full-scale sine (amplitude 1 reads 0 dB).

    The record's mean is taken out before the window, because a DC term would otherwise leak into
    the bins next to DC.
    """
    samples = np.asarray(samples, float)
    if samples.ndim != 1 or len(samples) < 64:
        raise SpectrumError(f"a record of {samples.size} samples is too short")
    if not np.all(np.isfinite(samples)):
        raise SpectrumError("the record holds a value that is not a number")
    if rate <= 0:
        raise SpectrumError("the sample rate must be positive")
    window = np.hanning(len(samples))
    amplitude = 2 * np.abs(np.fft.rfft((samples - samples.mean()) * window)) / window.sum()
    return np.fft.rfftfreq(len(samples), 1 / rate), amplitude ** 2


def band_bins(count, rate, band):
    """First and last bin of the band, the first being clear of the window's DC lobe."""
    low, high = band
    width = rate / count
    first = max(math.ceil(low / width - 1e-9), LOBE + 1)
    last = math.floor(high / width + 1e-9)
    if not 0 < low < high < rate / 2 or last <= first:
        raise SpectrumError(f"the band {low:g} to {high:g} Hz holds no bins at {width:g} Hz a bin")
    return first, last


def sndr_db(samples, rate, tone, band):
    """Tone power over every other in-band bin (noise and harmonics), in dB."""
    frequency, power = power_spectrum(samples, rate)
    first, last = band_bins(len(samples), rate, band)
    centre = round(tone * len(samples) / rate)
    if not first + SIGNAL_BINS <= centre <= last - SIGNAL_BINS:
        raise SpectrumError(f"the tone at {tone:g} Hz is not inside the band")
    signal = slice(centre - SIGNAL_BINS, centre + SIGNAL_BINS + 1)
    in_band = np.zeros(len(power), bool)
    in_band[first:last + 1] = True
    in_band[signal] = False
    noise = power[in_band].sum()
    if noise <= 0:
        raise SpectrumError("the band holds no noise")
    return 10 * math.log10(power[signal].sum() / noise)


def dynamic_range_db(levels, sndr, low=-20.0, least=10.0):
    """Full-scale power over the in-band noise, from a sweep of SNDR against level in dBFS.

    Below the overload, SNDR rises one for one with the level, so the dynamic range is SNDR less
    level, averaged over the levels at or under `low` dBFS whose SNDR is at least `least` dB.
    """
    levels = np.asarray(levels, float)
    sndr = np.asarray(sndr, float)
    if levels.shape != sndr.shape or levels.ndim != 1:
        raise SpectrumError("the levels and SNDR figures do not pair up")
    if not (np.all(np.isfinite(levels)) and np.all(np.isfinite(sndr))):
        raise SpectrumError("the sweep holds a value that is not a number")
    keep = (levels <= low) & (sndr >= least)
    if keep.sum() < 2:
        raise SpectrumError(f"only {keep.sum()} levels at or under {low} dBFS have an SNDR of {least} dB or more")
    return float(np.mean(sndr[keep] - levels[keep]))
