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
    assert [entry[:2] for entry in plan] == [(410, 0), (164, 1)]
    for (code, _, _, written, start, end), corner in zip(plan, (40, 4)):
        assert start - written == pytest.approx(5e3 / (2 * math.pi * corner / math.sqrt(2)))
        assert end - start == offset.WINDOW_MS
    # the 4 Hz point is written only after the 40 Hz window has closed
    assert plan[1][3] >= plan[0][5]


def test_selects_and_div4_follow_the_points_in_order():
    pins = settled.code_sequence([(entry[3], entry[0], entry[1]) for entry in offset.schedule()])
    # B0 is 1 at code 1023, 0 at 410 (0b0110011010) and 0 at 164 (0b0010100100)
    assert "Vb0 b0_source 0 PWL(0 0 10u 0 110u {vddd*1} 3000u {vddd*1} 3000.1u {vddd*0} 42000u {vddd*0} 42000.1u {vddd*0})" in pins
    # B2 is 1, 0 and 1 again: 410 = 6 x 64 + 26 and 164 = 2 x 64 + 36
    assert "Vb2 b2_source 0 PWL(0 0 10u 0 110u {vddd*1} 3000u {vddd*1} 3000.1u {vddd*0} 42000u {vddd*0} 42000.1u {vddd*1})" in pins
    assert "Vt5 t5_source 0 PWL(0 0 10u 0 110u {vddd*1} 3000u {vddd*1} 3000.1u {vddd*1} 42000u {vddd*1} 42000.1u {vddd*0})" in pins
    assert "Vt6 t6_source 0 PWL(0 0 10u 0 110u {vddd*1} 3000u {vddd*1} 3000.1u {vddd*0} 42000u {vddd*0} 42000.1u {vddd*0})" in pins
    # DIV4 rises with the 4 Hz code only
    assert "Vdiv4 div4_source 0 PWL(0 0 10u 0 110u {vddd*0} 3000u {vddd*0} 3000.1u {vddd*0} 42000u {vddd*0} 42000.1u {vddd*1})" in pins
