#!/usr/bin/env python3
"""Convergence of the block transient decks at one corner: each deck's step against half of it."""
import sys

from model_params import dac_deck, with_includes
from spice import BenchError, corner, run

# deck, its step, and the figures that its rows judge
DECKS = (
    ("clockgen", "10p", ("gap_min_ns",)),
    ("comparator", "10p", ("cmp_delay_ns",)),
    ("comparator_offset", "10p", ("vos_mv",)),
    ("dac_rz", "10p", ("dac_mismatch_pct",)),
    ("comparator_noise", "2p", ("t_int_ps", "comparator_noise_uv")),
    ("bias_startup", "10n", ("settle_us",)),
)
HALF = {"2p": "1p", "10p": "5p", "50p": "25p", "10n": "5n"}


def halved(text, step):
    marker = f"tran {step} "
    if text.count(marker) != 1:
        raise BenchError(f"the deck holds {text.count(marker)} lines with '{marker}', not one")
    return text.replace(marker, f"tran {HALF[step]} ")


def compare(where, name, text, step, figures):
    _, judged, _ = run(where, f"{name}_step", text, figures)
    _, finer, _ = run(where, f"{name}_half_step", halved(text, step), figures)
    for figure in figures:
        print(f"{name}_{figure} = {judged[figure]:.5g}")
        print(f"{name}_{figure}_halving = {finer[figure] - judged[figure]:.4g}")


def main():
    where = corner()
    for name, step, figures in DECKS:
        compare(where, name, with_includes(where, f"{name}.sp", None, None), step, figures)
    # the model's return-to-zero DAC charges
    compare(where, "params_dacs", dac_deck(where, None, None), "50p", ("q2_one", "q2_zero", "q3_one", "q3_zero"))


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        sys.exit(f"converge_blocks: {error}")
