import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import offset  # noqa: E402
sys.path.insert(0, str(ROOT / "benches" / "lib"))
import settled  # noqa: E402


def test_each_code_is_read_after_five_time_constants():
    plan = offset.schedule()
    assert [entry[0] for entry in plan] == [440, 44]
    for (code, _, written, start, end), corner in zip(plan, (40, 4)):
        assert start - written == pytest.approx(5e3 / (2 * math.pi * corner / math.sqrt(2)))
        assert end - start == offset.WINDOW_MS
    # the 4 Hz code is written only after the 40 Hz window has closed
    assert plan[1][2] >= plan[0][4]


def test_selects_follow_the_codes_in_order():
    pins = settled.code_sequence([(entry[2], entry[0]) for entry in offset.schedule()])
    # B0 is 1 at code 1023, 0 at 440 (0b0110111000) and 0 at 44 (0b0000101100)
    assert "Vb0 b0_source 0 PWL(0 0 10u 0 110u {vddd*1} 3000u {vddd*1} 3000.1u {vddd*0} 42000u {vddd*0} 42000.1u {vddd*0})" in pins
    # B2 is 1, 0 and 1 again: 440 = 6 x 64 + 56 and 44 = 0 x 64 + 44
    assert "Vb2 b2_source 0 PWL(0 0 10u 0 110u {vddd*1} 3000u {vddd*1} 3000.1u {vddd*0} 42000u {vddd*0} 42000.1u {vddd*1})" in pins
    assert "Vt6 t6_source 0 PWL(0 0 10u 0 110u {vddd*1} 3000u {vddd*1} 3000.1u {vddd*0} 42000u {vddd*0} 42000.1u {vddd*0})" in pins
