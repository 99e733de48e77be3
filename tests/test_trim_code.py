import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import charge  # noqa: E402


def top_for(code_current, code):
    """I_FS at code 31 of a part whose I_FS at `code` is code_current, on the linear ladder."""
    ratio = (1 + (31 - charge.TRIM_CENTRE) * charge.TRIM_STEP) / (1 + (code - charge.TRIM_CENTRE) * charge.TRIM_STEP)
    return code_current * ratio


@pytest.mark.parametrize("code", [0, 7, 15, 16, 24, 31])
def test_exact_part_gets_its_code(code):
    assert charge.code_for(top_for(750e-9, code), 750e-9) == code


def test_high_part_gets_low_code_and_low_part_high_code():
    # a part 10% high needs a code below the centre; one 10% low needs a code above it
    assert charge.code_for(top_for(825e-9, 15.5), 750e-9) < 15
    assert charge.code_for(top_for(675e-9, 15.5), 750e-9) > 16


def test_out_of_range_parts_clip():
    assert charge.code_for(top_for(1000e-9, 15.5), 750e-9) == 0
    assert charge.code_for(top_for(500e-9, 15.5), 750e-9) == 31


def test_full_scale_sense():
    assert charge.full_scale(37.5e-15, -37.5e-15) == pytest.approx(750e-9)
    assert charge.full_scale(-37.5e-15, 37.5e-15) < 0
