import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import spectrum  # noqa: E402

RATE = 20e6
COUNT = 2 ** 16
BAND = (100.0, 100e3)
TONE_BIN = 67
TONE = TONE_BIN * RATE / COUNT
NOISE_BINS = 327 - 3 + 1 - 7        # bins 3 to 327, less the tone's seven


def sine(amplitude, bin_=TONE_BIN, phase=0.3):
    return amplitude * np.sin(2 * np.pi * bin_ * np.arange(COUNT) / COUNT + phase)


def white(sigma, seed=5):
    return np.random.default_rng(seed).normal(0, sigma, COUNT)


def sigma_for(sndr_db, amplitude):
    """White noise whose in-band share gives this SNDR against the tone."""
    in_band = (amplitude ** 2 / 2) / 10 ** (sndr_db / 10)
    return math.sqrt(in_band * (COUNT / 2) / NOISE_BINS)


def test_band_starts_clear_of_the_dc_lobe():
    assert spectrum.band_bins(COUNT, RATE, BAND) == (3, 327)
    # with 19 Hz bins the 100 Hz edge is past the lobe and sets the first bin itself
    assert spectrum.band_bins(2 ** 20, RATE, BAND)[0] == 6


@pytest.mark.parametrize("target", [40.0, 60.0, 80.0])
def test_known_sndr(target):
    # a factor of 2 in noise power is 3 dB
    measured = spectrum.sndr_db(sine(0.5) + white(sigma_for(target, 0.5)), RATE, TONE, BAND)
    assert measured == pytest.approx(target, abs=0.5)


def test_sndr_counts_harmonics():
    third = 0.5 * 10 ** (-40 / 20)
    samples = sine(0.5) + sine(third, 3 * TONE_BIN, 1.1) + white(sigma_for(90, 0.5))
    assert spectrum.sndr_db(samples, RATE, TONE, BAND) == pytest.approx(40.0, abs=0.2)


def test_harmonic_outside_the_band_is_left_out():
    # the seventh harmonic of bin 67 lies at bin 469, past 100 kHz
    samples = sine(0.5) + sine(0.05, 7 * TONE_BIN) + white(sigma_for(70, 0.5))
    assert spectrum.sndr_db(samples, RATE, TONE, BAND) == pytest.approx(70.0, abs=0.5)


@pytest.mark.parametrize("offset", [0.0027, -0.0027, 0.2])
def test_dc_offset_does_not_leak_into_the_band(offset):
    # 0.0027 of the +-1 stream is a 2 nA offset at 750 nA full scale
    clean = sine(0.5) + white(sigma_for(80, 0.5))
    assert spectrum.sndr_db(clean + offset, RATE, TONE, BAND) == pytest.approx(
        spectrum.sndr_db(clean, RATE, TONE, BAND), abs=0.05)


def test_full_scale_sine_reads_zero_db():
    frequency, power = spectrum.power_spectrum(sine(1.0, phase=0.0), RATE)
    assert frequency[TONE_BIN] == pytest.approx(TONE)
    assert 10 * np.log10(power[TONE_BIN]) == pytest.approx(0.0, abs=1e-6)
    assert 10 * np.log10(power[TONE_BIN + 1]) == pytest.approx(-6.02, abs=0.01)


def test_bits_map_to_plus_minus_one():
    assert list(spectrum.stream(np.tile([1, 0, 1, 1], 16))[:4]) == [1, -1, 1, 1]


@pytest.mark.parametrize("bits", [np.tile([0, 1, 2, 1], 32), np.ones(10), np.ones((64, 2))])
def test_garbled_bits_fail(bits):
    with pytest.raises(spectrum.SpectrumError):
        spectrum.stream(bits)


def test_garbled_record_fails():
    samples = sine(0.5)
    samples[100] = np.nan
    with pytest.raises(spectrum.SpectrumError):
        spectrum.sndr_db(samples, RATE, TONE, BAND)
    with pytest.raises(spectrum.SpectrumError):
        spectrum.sndr_db(samples[:32], RATE, TONE, BAND)


@pytest.mark.parametrize("tone", [150e3, 300.0])
def test_tone_outside_the_band_fails(tone):
    with pytest.raises(spectrum.SpectrumError):
        spectrum.sndr_db(sine(0.5), RATE, tone, BAND)


def test_empty_band_fails():
    with pytest.raises(spectrum.SpectrumError):
        spectrum.band_bins(COUNT, RATE, (100.0, 600.0))
    with pytest.raises(spectrum.SpectrumError):
        spectrum.band_bins(COUNT, RATE, (100e3, 100.0))


def test_dynamic_range_from_the_noise_limited_levels():
    levels = [-80, -70, -60, -50, -40, -30, -20, -10, -6, -3, -1]
    sndr = [level + 74 if level <= -10 else 60 - level for level in levels]
    sndr[0] = 1.0               # lost in the noise, left out
    assert spectrum.dynamic_range_db(levels, sndr) == pytest.approx(74.0)
    # a level above -20 dBFS never counts, in either order of the sweep
    assert spectrum.dynamic_range_db(levels[::-1], sndr[::-1]) == pytest.approx(74.0)


def test_dynamic_range_needs_two_levels():
    with pytest.raises(spectrum.SpectrumError):
        spectrum.dynamic_range_db([-80, -20, -6], [2.0, 50.0, 60.0])
    with pytest.raises(spectrum.SpectrumError):
        spectrum.dynamic_range_db([-60, -40], [10.0])
    with pytest.raises(spectrum.SpectrumError):
        spectrum.dynamic_range_db([-60, -40, -30], [14.0, float("nan"), 44.0])
