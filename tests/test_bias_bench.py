from pathlib import Path

import pytest

from ngspice_run import run_deck as run

ROOT = Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "bias.sp"
STANDIN = ROOT / "tests" / "cases" / "bias_standin.spice"
PINS = ("ib1", "ib2", "ib3", "id2", "id3")


def run_deck(tmp_path, errors=None, cell=True, master="10u", swap=("", "")):
    title, body = DECK.read_text().split("\n", 1)
    head = [".param vdd=1.8"]
    if cell:
        settings = {f"{kind}_{pin}": 0.0 for kind in ("off", "slope") for pin in PINS} | (errors or {})
        head += [f".param {name}={value}" for name, value in settings.items()]
        head.append(f".include {STANDIN}")
    body = body.replace("imaster vdd master 10u", f"imaster vdd master {master}").replace(*swap)
    return run(tmp_path, "bias.sp", title, head, body)


def test_exact_ratios_read_zero(tmp_path):
    # a unit count taken as a factor of 2 off would read -50% or +100%
    figures, _ = run_deck(tmp_path)
    assert figures["err_low_pct"] == pytest.approx(0, abs=1e-6)
    assert figures["err_high_pct"] == pytest.approx(0, abs=1e-6)


def test_extremes_follow_the_pin_voltage(tmp_path):
    # 2.5% + 5%/V about 0.7 V spans 1% at 0.4 V to 4% at 1.0 V, so a swapped sign reads -4%
    figures, _ = run_deck(tmp_path, {"off_ib2": -1.5, "off_id3": 2.5, "slope_id3": 5})
    assert figures["err_ib2_low_pct"] == pytest.approx(-1.5, abs=1e-6)
    assert figures["err_id3_low_pct"] == pytest.approx(1.0, abs=1e-6)
    assert figures["err_id3_high_pct"] == pytest.approx(4.0, abs=1e-6)
    assert figures["err_low_pct"] == pytest.approx(-1.5, abs=1e-6)
    assert figures["err_high_pct"] == pytest.approx(4.0, abs=1e-6)


def test_worst_taken_in_the_other_order(tmp_path):
    figures, _ = run_deck(tmp_path, {"off_ib1": 2.0, "off_id2": -3.0, "slope_id2": -10})
    assert figures["err_id2_low_pct"] == pytest.approx(-6.0, abs=1e-6)
    assert figures["err_low_pct"] == pytest.approx(-6.0, abs=1e-6)
    assert figures["err_high_pct"] == pytest.approx(2.0, abs=1e-6)


def test_ratio_uses_the_measured_master(tmp_path):
    figures, _ = run_deck(tmp_path, {"off_ib3": 1.0}, master="7u")
    assert figures["err_low_pct"] == pytest.approx(0, abs=1e-6)
    assert figures["err_high_pct"] == pytest.approx(1.0, abs=1e-6)


def test_missing_cell_fails(tmp_path):
    figures, done = run_deck(tmp_path, cell=False)
    assert done.returncode != 0
    assert "err_low_pct" not in figures and "err_high_pct" not in figures


def test_no_master_current_prints_no_worst(tmp_path):
    figures, done = run_deck(tmp_path, master="0")
    assert "Error" in done.stdout + done.stderr
    assert "err_low_pct" not in figures and "err_high_pct" not in figures


def test_every_output_negative(tmp_path):
    errors = {"off_ib1": -1.0, "off_ib2": -1.2, "off_ib3": -0.8, "off_id2": -1.1, "off_id3": -0.9}
    figures, _ = run_deck(tmp_path, errors)
    assert figures["err_low_pct"] == pytest.approx(-1.2, abs=1e-6)
    assert figures["err_high_pct"] == pytest.approx(-0.8, abs=1e-6)


def test_one_unswept_pin_prints_no_worst(tmp_path):
    figures, done = run_deck(tmp_path, {"off_ib1": -1.0}, swap=("vid3 id3 0 0.7", "vhold id3 0 0.7"))
    assert "Error" in done.stdout + done.stderr
    assert figures["err_ib1_low_pct"] == pytest.approx(-1.0, abs=1e-6)
    assert "err_low_pct" not in figures and "err_high_pct" not in figures


def test_cell_units_follow_the_ratios():
    # every mirror branch must be one geometry with mult equal to m, or the ratios and the mismatch draws are off
    cell = (ROOT / "cells" / "bias.spice").read_text()
    units, geometry, cascodes = {}, set(), {}
    for line in cell.split(".subckt bias VDD", 1)[1].splitlines():
        fields = line.split("$")[0].split()
        if not fields or not fields[0].startswith("x") or "sky130_fd_pr__pfet_01v8" not in fields:
            continue
        name, drain, gate, source = fields[:4]
        values = dict(field.split("=", 1) for field in fields[6:])
        if gate not in ("pref", "pcas") or name == "xpb":
            continue
        assert values.get("m") == values.get("mult"), name
        if gate == "pref":
            geometry.add((values["w"], values["l"]))
            units[drain] = units.get(drain, 0) + int(values["m"])
        else:
            cascodes[drain] = (source, int(values["m"]))
    assert geometry == {("1", "20")}
    counts = {pin: units[source] for pin, (source, _) in cascodes.items()}
    assert counts == {"pref": 70, "IB1": 70, "IB2": 35, "IB3": 35, "ID2": 5, "ID3": 12}
    assert all(m == units[source] for source, m in cascodes.values())
