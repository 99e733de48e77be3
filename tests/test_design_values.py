import json
import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "design"))
import size_bias  # noqa: E402
import size_int  # noqa: E402
import size_ota1  # noqa: E402

MIM_DENSITY = 2e-15  # F/um2 on (w + 0.15)(l + 0.15), the kit's typical model


@pytest.fixture(scope="module")
def loop():
    path = ROOT / "build" / "loop.json"
    if not path.exists():
        pytest.fail("build/loop.json is missing; run `make loop` first")
    return json.loads(path.read_text())


def int_rc_defaults():
    text = (ROOT / "cells" / "int_rc.spice").read_text()
    head = re.search(r"(?m)^\.subckt int_rc VDD .*$", text)[0]
    return {key: float(value) for key, value in re.findall(r"(\w+)=([\d.]+)", head)}


def top_int3_params():
    text = (ROOT / "cells" / "zanscr.spice").read_text()
    line = re.search(r"(?m)^xint3 .*$", text)[0]
    return {key: float(value) for key, value in re.findall(r"(\w+)=([\d.]+)", line.split(";")[0])}


def mim(side):
    return MIM_DENSITY * (side + 0.15) ** 2


def test_sizing_takes_the_loop_values(loop):
    assert size_int.R_INT == pytest.approx(loop["r2_ohm"], rel=0.01)
    assert size_int.R_INT == pytest.approx(loop["r3_ohm"], rel=0.01)
    assert size_int.C_INT2 == pytest.approx(loop["c2_f"], rel=0.02)
    assert size_int.C_INT3 == pytest.approx(loop["c3_f"], rel=0.02)
    assert size_bias.TARGETS["ID2"] == pytest.approx(loop["i2_a"], rel=0.02)
    assert size_bias.TARGETS["ID3"] == pytest.approx(loop["i3_a"], rel=0.02)


def test_netlist_takes_the_sizing(loop):
    defaults = int_rc_defaults()
    resistance = size_int.R_SEGMENTS * size_int.high_po_ohms(size_int.RES_W, defaults["rlen"])
    assert resistance == pytest.approx(loop["r2_ohm"], rel=0.01)
    assert mim(defaults["cside"]) == pytest.approx(loop["c2_f"], rel=0.02)
    third = defaults | top_int3_params()
    assert mim(third["cside"]) == pytest.approx(loop["c3_f"], rel=0.02)


def test_bias_units_round_to_the_dac_currents(loop):
    unit = size_bias.TARGETS["IB2"] / size_bias.UNITS_IB2
    for name, key in (("ID2", "i2_a"), ("ID3", "i3_a")):
        count = round(size_bias.TARGETS[name] / unit)
        assert count * unit == pytest.approx(loop[key], rel=0.02)


def ota1_devices():
    text = (ROOT / "cells" / "ota_miller.spice").read_text()
    devices = {}
    for line in text.splitlines():
        if line.startswith("x"):
            fields = line.split(";")[0].split()
            devices[fields[0]] = {key: float(value) for key, value in (f.split("=") for f in fields if "=" in f)}
    return devices


def test_ota1_netlist_takes_the_sizing():
    devices = ota1_devices()
    for prefix, fingers, width, length in (
        ("xm1_", size_ota1.PAIR_FINGERS, size_ota1.PAIR_W, size_ota1.PAIR_L),
        ("xm2_", size_ota1.PAIR_FINGERS, size_ota1.PAIR_W, size_ota1.PAIR_L),
        ("xm3_", size_ota1.MIRROR_FINGERS, size_ota1.MIRROR_W, size_ota1.MIRROR_L),
        ("xm4_", size_ota1.MIRROR_FINGERS, size_ota1.MIRROR_W, size_ota1.MIRROR_L),
    ):
        group = [values for name, values in devices.items() if name.startswith(prefix)]
        assert len(group) == fingers
        for values in group:
            assert "m" not in values
            assert (values["w"], values["l"]) == (width, length)
    assert devices["xmt"]["m"] == size_ota1.TAIL_UNITS
    assert devices["xm7"]["m"] == size_ota1.LOAD_UNITS
    assert (devices["xm6"]["w"], devices["xm6"]["l"], devices["xm6"]["m"]) == (
        size_ota1.STAGE2_W, size_ota1.STAGE2_L, size_ota1.STAGE2_FINGERS)
    assert devices["xcc"]["w"] == devices["xcc"]["l"] == size_ota1.CC_SIDE
    assert devices["xrz"]["l"] == size_ota1.RZ_LENGTH
    for name, values in devices.items():
        if name.startswith("xm"):
            assert {"ad", "as", "pd", "ps"} <= values.keys(), name
