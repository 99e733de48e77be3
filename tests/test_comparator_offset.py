from pathlib import Path

import pytest

from ngspice_run import run_deck as run

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "comparator_offset.sp"
STANDIN = ROOT / "tests" / "cases" / "comparator_standin.spice"


def run_deck(tmp_path, offset=0.0, width=1e-6, cell=True):
    title, body = DECK.read_text().split("\n", 1)
    head = [".param vdd=1.8"]
    if cell:
        head += [f".param offset_v={offset} width_v={width}", f".include {STANDIN}"]
    return run(tmp_path, "offset.sp", title, head, body, timeout=120)


@pytest.mark.parametrize("offset", [0.037, -0.0213])
def test_known_offset_and_sign(tmp_path, offset):
    figures, _ = run_deck(tmp_path, offset)
    assert figures["vos_mv"] == pytest.approx(offset * 1e3, abs=figures["vos_step_mv"])
    assert figures["vos_step_mv"] < 0.3


def test_offset_beyond_the_range_prints_nothing(tmp_path):
    figures, done = run_deck(tmp_path, 0.3)
    assert done.returncode == 0
    assert "vos_mv" not in figures


def test_unsettled_output_prints_nothing(tmp_path):
    # a 1 V wide transition leaves Q between the rails near the threshold
    figures, _ = run_deck(tmp_path, 0.01, width=1.0)
    assert "vos_mv" not in figures


def test_missing_cell_fails(tmp_path):
    figures, done = run_deck(tmp_path, cell=False)
    assert done.returncode != 0 or "rror" in done.stdout + done.stderr
    assert "vos_mv" not in figures
