import math
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import idle  # noqa: E402
import model_run  # noqa: E402
from charge import full_scale, offset  # noqa: E402
from spectrum import SpectrumError, stream  # noqa: E402

RATE = 20e6
COUNT = 2 ** 16
BIN = RATE / COUNT


def tone(level_db, bin_, phase=0.4):
    """A sine that reads level_db in its bin when it sits on one, 0 dB being amplitude 1."""
    return 10 ** (level_db / 20) * np.sin(2 * np.pi * bin_ * np.arange(COUNT) / COUNT + phase)


def white(mean_db, seed=7):
    """White noise whose Hann bins have a mean power of mean_db (6 sigma^2 / N)."""
    return np.random.default_rng(seed).normal(0, math.sqrt(10 ** (mean_db / 10) * COUNT / 6), COUNT)


def db(power):
    return 10 * math.log10(power)


# KNOWN TONES
@pytest.mark.parametrize("level, bin_", [(-80.0, 262), (-86.0, 100), (-80.0, 320)])
def test_tone_in_white_noise_reads_its_level(level, bin_):
    # a factor of 2 in power is 3 dB, and a tone one bin off shows in its frequency; the floor
    # from 90 bins has a scatter of 0.9 dB
    power, frequency, floor = idle.largest_spur(tone(level, bin_) + white(-110.0))
    assert db(power) == pytest.approx(level, abs=0.5)
    assert frequency == pytest.approx(bin_ * BIN)
    assert db(floor) == pytest.approx(-110.0, abs=2.0)


def test_tone_between_two_bins_reads_at_most_its_scalloping_low():
    power, frequency, _ = idle.largest_spur(tone(-80.0, 262.5) + white(-110.0))
    assert -81.6 < db(power) < -80.0
    assert frequency in (262 * BIN, 263 * BIN)


def test_floor_follows_noise_that_rises_towards_the_band_edge():
    # first differences of white noise rise 20 dB from 10 kHz to 100 kHz, so a floor from the
    # band's median would sit about 10 dB under the noise near the edge
    base = white(-105.0, seed=3)
    shaped = np.diff(np.concatenate([[0.0], base])) * 50
    rise = lambda bin_: 2500 * 4 * math.sin(math.pi * bin_ / COUNT) ** 2  # noqa: E731
    power, frequency, floor = idle.largest_spur(shaped + tone(-85.0, 310))
    assert frequency == pytest.approx(310 * BIN)
    assert db(floor) == pytest.approx(-105.0 + db(rise(310)), abs=2.0)
    assert db(power) == pytest.approx(-85.0, abs=1.0)


def test_white_noise_alone_reads_5_to_11_db_over_its_floor():
    for seed in (1, 2, 3):
        power, _, floor = idle.largest_spur(white(-100.0, seed))
        assert 4.0 < db(power) - db(floor) < 11.0


def test_tones_outside_the_band_are_left_out():
    samples = tone(-60.0, 492) + tone(-85.0, 100) + white(-110.0)
    power, frequency, _ = idle.largest_spur(samples)
    assert frequency == pytest.approx(100 * BIN)
    assert db(power) == pytest.approx(-85.0, abs=0.5)


# WORST OF THE SWEEP
def spurs(*powers):
    return [idle.Spur(net, power, 80e3, 1e-11) for net, power in zip((-1.0, 0.5, 2.0), powers)]


@pytest.mark.parametrize("powers, net", [((1e-9, 3e-9), 0.5), ((3e-9, 1e-9), -1.0), ((1e-9, 4e-9, 2e-9), 0.5),
                                         ((2e-9, 1e-9, 4e-9), 2.0)])
def test_worst_is_the_largest_spur_in_either_order(powers, net):
    assert idle.worst(spurs(*powers)).net_na == net


@pytest.mark.parametrize("powers", [(), (1e-9, float("nan")), (0.0, 1e-9), (-1e-9,)])
def test_worst_of_no_spurs_or_a_bad_one_fails(powers):
    with pytest.raises(SpectrumError):
        idle.worst(spurs(*powers))


# GARBLED INPUTS
def test_garbled_or_short_records_fail():
    bits = (tone(-20.0, 262) > 0).astype(int)
    bits[5] = 2
    with pytest.raises(SpectrumError):
        idle.largest_spur(stream(bits))
    samples = white(-100.0)
    samples[100] = np.nan
    with pytest.raises(SpectrumError):
        idle.largest_spur(samples)
    with pytest.raises(SpectrumError):
        idle.largest_spur(white(-100.0)[:32])
    with pytest.raises(SpectrumError):
        idle.largest_spur(np.ones(COUNT))


# LEVELS
def test_levels_are_against_a_750_na_sine():
    assert idle.dbfs(1.0, 750e-9) == pytest.approx(0.0)
    assert idle.dbfs(0.25, 750e-9) == pytest.approx(-6.02, abs=0.01)
    assert idle.dbfs(1.0, 1500e-9) == pytest.approx(6.02, abs=0.01)
    with pytest.raises(SpectrumError):
        idle.dbfs(-1e-9, 750e-9)


def test_sweep_is_minus_three_to_three_na_in_quarter_steps():
    assert idle.NET_INPUTS_NA[0] == -3.0 and idle.NET_INPUTS_NA[-1] == 3.0
    assert np.allclose(np.diff(idle.NET_INPUTS_NA), 0.25)


# NET INPUT ON THE MODEL
@pytest.fixture(scope="module")
def binary():
    done = subprocess.run(["make", "-s", "model"], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0, f"make model failed:\n{done.stdout}{done.stderr}"


@pytest.mark.parametrize("net", [0.0, 30e-9])
def test_net_input_takes_the_dac_offset_off(tmp_path, binary, net):
    # Q(D=1) + Q(D=0) = 1 fC is a 10 nA offset, so the opposite sign would miss by 20 nA, 0.013 of density
    parameters = model_run.design_parameters()
    parameters["q_zero_13"] += 1e-15
    q_one, q_zero = parameters["q_one_13"], parameters["q_zero_13"]
    assert offset(q_one, q_zero) == pytest.approx(10e-9)
    bits = model_run.run_model(tmp_path, parameters, idle.model_input(net, offset(q_one, q_zero)), 13, 2 ** 14,
                               settle=256)
    assert bits.mean() == pytest.approx(0.5 + net / (2 * full_scale(q_one, q_zero)), abs=0.001)


# COMPARATOR NOISE DECK
def test_noise_deck_pair_and_tail_are_the_cells():
    def devices(text):
        # model and sizes of each device, its nodes and any comment left off
        return {name: re.search(rf"^{name} ([^$\n]*)", text, re.M).group(1).split()[4:]
                for name in ("xtail", "xinp", "xinn")}
    assert devices((ROOT / "benches" / "comparator_noise.sp").read_text()) == devices(
        (ROOT / "cells" / "comparator.spice").read_text())
