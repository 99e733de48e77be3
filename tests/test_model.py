import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "benches"))
import model_params  # noqa: E402
import model_run  # noqa: E402
import spectrum  # noqa: E402
from spice import PERIOD, BenchError  # noqa: E402

CODE = 13
RATE = 1 / PERIOD
BAND = (100.0, 100e3)
TONE = 67 * RATE / 2 ** 16


@pytest.fixture(scope="module", autouse=True)
def binary():
    done = subprocess.run(["make", "-s", "model"], cwd=ROOT, capture_output=True, text=True)
    assert done.returncode == 0, f"make model failed:\n{done.stdout}{done.stderr}"
    assert model_run.MODEL_BINARY.is_file()


@pytest.fixture
def design():
    return model_run.design_parameters()


def full_scale(parameters, code=CODE):
    return (parameters[f"q_one_{code}"] - parameters[f"q_zero_{code}"]) / (2 * PERIOD)


def density(folder, parameters, current, clocks=8192, **options):
    return model_run.run_model(folder, parameters, current, CODE, clocks, settle=256, **options).mean()


# ONES DENSITY
@pytest.mark.parametrize("current", [300e-9, -300e-9, 375e-9, -375e-9, 100e-9])
def test_density_follows_the_input(tmp_path, design, current):
    # a swapped integrator sign gives a density of 0 or 1, a factor of 2 in I_FS gives 0.6 at +300 nA
    target = 0.5 + current / (2 * full_scale(design))
    assert density(tmp_path, design, current) == pytest.approx(target, abs=0.002)


def test_positive_current_gives_more_ones(tmp_path, design):
    assert density(tmp_path, design, 300e-9) > 0.6
    # V1 ramps down for a positive current, so it stays below the common mode
    assert model_run.run_model.extremes["v1_max"] < design["vcm"] + 0.02
    assert density(tmp_path, design, -300e-9) < 0.4


def test_zero_input_moves_by_the_dac_offset_alone(tmp_path, design):
    assert density(tmp_path, design, 0.0) == pytest.approx(0.5, abs=0.001)
    # Q(D=1) + Q(D=0) = 1 fC is a 10 nA offset, 10/1500 of density
    design[f"q_zero_{CODE}"] += 1e-15
    ifs = full_scale(design)
    assert density(tmp_path, design, 0.0) == pytest.approx(0.5 - 10e-9 / (2 * ifs), abs=0.001)


@pytest.mark.parametrize("offset", [0.05, -0.05])
def test_comparator_offset_moves_v3_and_not_the_density(tmp_path, design, offset):
    base = dict(design)
    density(tmp_path, base, 300e-9)
    low, high = model_run.run_model.extremes["v3_min"], model_run.run_model.extremes["v3_max"]
    design["comparator_offset"] = offset
    assert density(tmp_path, design, 300e-9) == pytest.approx(0.5 + 300e-9 / (2 * full_scale(design)), abs=0.002)
    shift = (model_run.run_model.extremes["v3_min"] + model_run.run_model.extremes["v3_max"] - low - high) / 2
    assert shift == pytest.approx(offset, abs=0.02)


def test_code_selects_its_charges(tmp_path, design):
    # code 31 has the largest charge, so the same current gives the density nearest 0.5
    high = model_run.run_model(tmp_path, design, 300e-9, 31, 8192, settle=256).mean()
    low = model_run.run_model(tmp_path, design, 300e-9, 0, 8192, settle=256).mean()
    assert high == pytest.approx(0.5 + 300e-9 / (2 * full_scale(design, 31)), abs=0.002)
    assert low == pytest.approx(0.5 + 300e-9 / (2 * full_scale(design, 0)), abs=0.002)
    assert low > high


# CLIPPING
@pytest.mark.parametrize("stage, side, limit", [(1, "low", 0.85), (2, "high", 1.05), (3, "low", 0.65)])
def test_clipping_shows_at_the_limit(tmp_path, design, stage, side, limit):
    density(tmp_path, design, 300e-9)
    free = model_run.run_model.extremes[f"v{stage}_{'min' if side == 'low' else 'max'}"]
    assert (free < limit) if side == "low" else (free > limit)
    design[f"v{stage}_{side}"] = limit
    if stage > 1:
        design[f"v{stage}_{side}_20db"] = limit + (0.05 if side == "low" else -0.05)
    density(tmp_path, design, 300e-9)
    assert model_run.run_model.extremes[f"v{stage}_{'min' if side == 'low' else 'max'}"] == pytest.approx(limit, abs=1e-6)


def test_low_gain_against_swing_adds_distortion(tmp_path, design):
    clean = model_run.run_model(tmp_path, design, 0.0, CODE, 2 ** 16, settle=1024, sine=(375e-9, TONE))
    design.update(int3_gain_high_db=20.0, int3_gain_low_db=20.0, int2_gain_high_db=20.0, int2_gain_low_db=20.0)
    bent = model_run.run_model(tmp_path, design, 0.0, CODE, 2 ** 16, settle=1024, sine=(375e-9, TONE))
    assert spectrum.sndr_db(spectrum.stream(bent), RATE, TONE, BAND) < spectrum.sndr_db(
        spectrum.stream(clean), RATE, TONE, BAND) - 6


# NOISE
def sndr(folder, parameters, noise, seed=1):
    bits = model_run.run_model(folder, parameters, 0.0, CODE, 2 ** 16, settle=1024, noise=noise, seed=seed,
                               sine=(375e-9, TONE))
    return spectrum.sndr_db(spectrum.stream(bits), RATE, TONE, BAND)


def test_quiet_loop_has_the_design_sqnr(tmp_path, design):
    assert sndr(tmp_path, design, False) > 75


def test_input_noise_has_its_size(tmp_path, design):
    # 5 nA rms in the band against a 375 nA peak tone is 34.5 dB, and the kT/C share is 64 pA
    design["noise_density"] = 5e-9 / np.sqrt(BAND[1] - BAND[0])
    assert sndr(tmp_path, design, True) == pytest.approx(20 * np.log10(375 / np.sqrt(2) / 5), abs=1.0)
    assert sndr(tmp_path, design, False) > 75


def test_sampled_ktc_has_its_size(tmp_path, design):
    # 1000 times C_R with the same R_R C_R gives 2.0 nA rms of kT/C in the band at 27 C
    design.update(noise_density=0.0, c_r=1000 * design["c_r"], r_settle=design["r_settle"] / 1000)
    ktc = np.sqrt(4 * 1.380649e-23 * 300.15 * design["c_r"] * RATE * (BAND[1] - BAND[0]))
    assert sndr(tmp_path, design, True) == pytest.approx(20 * np.log10(375e-9 / np.sqrt(2) / ktc), abs=1.0)


def test_noise_follows_its_seed(tmp_path, design):
    first = model_run.run_model(tmp_path, design, 0.0, CODE, 4096, noise=True, seed=3)
    again = model_run.run_model(tmp_path, design, 0.0, CODE, 4096, noise=True, seed=3)
    other = model_run.run_model(tmp_path, design, 0.0, CODE, 4096, noise=True, seed=4)
    quiet = model_run.run_model(tmp_path, design, 0.0, CODE, 4096)
    assert np.array_equal(first, again)
    assert not np.array_equal(first, other)
    assert not np.array_equal(first, quiet)


# RUNS AND FILES
def test_run_returns_the_bits_after_the_settle(tmp_path, design):
    whole = model_run.run_model(tmp_path, design, 300e-9, CODE, 300)
    later = model_run.run_model(tmp_path, design, 300e-9, CODE, 268, settle=32)
    assert len(whole) == 300 and len(later) == 268
    assert np.array_equal(whole[32:], later)
    assert set(np.unique(whole)) == {0, 1}


# COUNTER READING
@pytest.mark.parametrize("clocks, settle", [(1, 0), (2, 5), (7, 3), (65536, 256)])
def test_counter_reads_exactly_the_written_bits(tmp_path, design, clocks, settle):
    # a window started one clock early or late, or one bit short, gives another count on this stream
    bits = model_run.run_model(tmp_path, design, 300e-9, CODE, clocks, settle=settle, noise=True)
    assert model_run.run_model.reading == {"done": "1", "count": str(int(bits.sum()))}


def test_counter_reads_the_first_65536_bits_of_a_longer_record(tmp_path, design):
    bits = model_run.run_model(tmp_path, design, 300e-9, CODE, 70000, settle=3, noise=True)
    assert model_run.run_model.reading == {"done": "1", "count": str(int(bits[:65536].sum()))}
    assert bits[:65536].sum() != bits.sum()


def test_parameters_round_trip(tmp_path, design):
    path = tmp_path / "parameters.txt"
    model_run.write_parameters(path, design)
    assert model_run.read_parameters(path) == pytest.approx(design, rel=1e-11)


def test_missing_or_garbled_parameter_file_fails(tmp_path):
    with pytest.raises(BenchError):
        model_run.read_parameters(tmp_path / "absent.txt")
    with pytest.raises(BenchError):
        model_run.read_parameters(CASES / "model_parameters_garbled.txt")
    (tmp_path / "empty.txt").write_text("")
    with pytest.raises(BenchError):
        model_run.read_parameters(tmp_path / "empty.txt")


def run_binary(tmp_path, parameters_path, code=CODE):
    command = [str(model_run.MODEL_BINARY), f"+params={parameters_path}", f"+bits={tmp_path / 'bits.txt'}",
               f"+code={code}", "+clocks=64", "+current=3e-7"]
    return subprocess.run(command, capture_output=True, text=True)


def test_binary_refuses_a_missing_or_garbled_file(tmp_path, design):
    assert run_binary(tmp_path, tmp_path / "absent.txt").returncode != 0
    assert run_binary(tmp_path, CASES / "model_parameters_garbled.txt").returncode != 0
    good = tmp_path / "good.txt"
    model_run.write_parameters(good, design)
    assert run_binary(tmp_path, good).returncode == 0
    trailing = tmp_path / "trailing.txt"
    trailing.write_text(good.read_text() + "c2 1e-13 fF\n")
    assert run_binary(tmp_path, trailing).returncode != 0


def test_binary_refuses_a_code_without_charges(tmp_path, design):
    del design["q_one_7"], design["q_zero_7"]
    path = tmp_path / "parameters.txt"
    model_run.write_parameters(path, design)
    assert run_binary(tmp_path, path, code=7).returncode != 0
    assert run_binary(tmp_path, path, code=8).returncode == 0
    with pytest.raises(BenchError):
        model_run.run_model(tmp_path, design, 0.0, 7, 64)


def test_missing_parameter_fails(tmp_path, design):
    del design["c2"]
    with pytest.raises(BenchError):
        model_run.run_model(tmp_path, design, 0.0, CODE, 64)


def test_missing_binary_fails(tmp_path, design, monkeypatch):
    monkeypatch.setattr(model_run, "MODEL_BINARY", tmp_path / "no_model")
    with pytest.raises(BenchError, match="make model"):
        model_run.run_model(tmp_path, design, 0.0, CODE, 64)


# OUTPUT RANGES FROM THE AMPLIFIER SWEEP
def test_output_ranges_of_a_hard_clip():
    ranges = model_params.output_ranges(CASES / "model_sweep_limits.txt")
    expected = ((0.2, 1.6), (0.35, 1.5), (0.1, 1.7))
    for found, (low, high) in zip(ranges, expected):
        assert found == pytest.approx((low, high, low, high), abs=0.011)


def test_output_ranges_of_a_soft_amplifier():
    # out - 0.9 = L tanh(100 (shift - out + 0.9) / L), with L on each side as the case generator's
    ranges = model_params.output_ranges(CASES / "model_sweep_soft.txt")
    for found, (below, above) in zip(ranges, ((0.5, 0.6), (0.7, 0.4), (0.6, 0.6))):
        expected = (0.9 - below * np.sqrt(0.99), 0.9 + above * np.sqrt(0.99),
                    0.9 - below * np.sqrt(0.9), 0.9 + above * np.sqrt(0.9))
        assert found == pytest.approx(expected, abs=0.012)


@pytest.mark.parametrize("case", ["model_sweep_unclipped.txt", "model_sweep_garbled.txt", "absent.txt"])
def test_output_ranges_of_a_bad_sweep_fail(case):
    with pytest.raises(BenchError):
        model_params.output_ranges(CASES / case)


# COMPARATOR AND INTEGRATOR NOISE
def test_loop_noise_terms_stay_off_without_the_noise_flag(tmp_path, design):
    quiet = model_run.run_model(tmp_path, design, 0.0, CODE, 4096)
    design.update(comparator_noise=0.2, int2_noise_density=1e-9, int3_noise_density=1e-9)
    assert np.array_equal(model_run.run_model(tmp_path, design, 0.0, CODE, 4096), quiet)


def test_integrator_2_noise_has_its_size(tmp_path, design):
    # a current at VG2 reaches the input multiplied by 2 pi f C_I R2, so this density is 5 nA rms
    # over the band, and 34.5 dB of SNDR against a 375 nA peak tone
    low, high = 3 * RATE / 2 ** 16, BAND[1]
    gain = 2 * np.pi * design["c_i"] * design["r2"] * np.sqrt((high ** 3 - low ** 3) / 3)
    design["int2_noise_density"] = 5e-9 / gain
    assert sndr(tmp_path, design, True) == pytest.approx(20 * np.log10(375 / np.sqrt(2) / 5), abs=1.0)
    assert sndr(tmp_path, design, False) > 75


@pytest.mark.parametrize("name, size", [("comparator_noise", 0.05), ("int2_noise_density", 1e-11),
                                        ("int3_noise_density", 1e-9)])
def test_each_loop_noise_term_is_drawn_from_the_seed(tmp_path, design, name, size):
    design.update(comparator_noise=0.0, int2_noise_density=0.0, int3_noise_density=0.0)
    without = model_run.run_model(tmp_path, design, 0.0, CODE, 4096, noise=True, seed=3)
    design[name] = size
    first = model_run.run_model(tmp_path, design, 0.0, CODE, 4096, noise=True, seed=3)
    again = model_run.run_model(tmp_path, design, 0.0, CODE, 4096, noise=True, seed=3)
    other = model_run.run_model(tmp_path, design, 0.0, CODE, 4096, noise=True, seed=4)
    assert np.array_equal(first, again)
    assert not np.array_equal(first, without)
    assert not np.array_equal(first, other)
