"""A seeded first-order sigma-delta stream with run_model's interface, for work without the model."""
import numpy as np

FULL_SCALE = 750e-9


def design_parameters():
    return {"full_scale": FULL_SCALE}


def run_model(folder, parameters, current, code, clocks, settle=0, noise=False, seed=1, sine=None):
    rng = np.random.default_rng(seed)
    level = current / parameters["full_scale"]
    state = rng.uniform(-0.5, 0.5)
    bits = np.zeros(settle + clocks, dtype=int)
    for clock in range(settle + clocks):
        bit = int(state > 0)
        bits[clock] = bit
        state += level - (2 * bit - 1) + (rng.normal(0, 0.05) if noise else 0.0)
    return bits[settle:]
