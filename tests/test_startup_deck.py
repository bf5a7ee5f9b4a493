import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import startup  # noqa: E402

FIELDS = {"header": "h.spice", "netlist": "n.spice", "root": ROOT, "options": "method=gear"}


def test_selects_of_known_codes():
    assert all(startup.selects(1023).values())
    sixteen = startup.selects(16)
    assert [name for name, level in sixteen.items() if level] == ["b4"]
    assert [name for name, level in startup.selects(130).items() if level] == ["t0", "t1", "b1"]


def test_code_late_writes_after_the_supply():
    text, start = startup.board(FIELDS, 16, "code_late")
    assert start == (startup.RAMP_START_US + startup.RAMP_US + startup.LATE_MS * 1000) * 1e-6
    assert "Vb4 b4_source 0 PWL(0 0 5110u 0 5110.1u {vddd})" in text
    normal, start = startup.board(FIELDS, 16, "normal")
    assert start is None
    assert "Vb4 b4_source 0 PWL(0 0 10u 0 110u {vddd})" in normal


def test_inputs_held_at_each_rail():
    low, _ = startup.board(FIELDS, 16, "vin_low")
    assert "VINS vin_source 0 PWL(0 0 1000u 0 1002u 0.42 " in low
    assert " 1008u 1.68 1010u 2.1)" in low
    high, _ = startup.board(FIELDS, 1023, "vin_high")
    assert "VINS vin_source 0 PWL(0 0 10u 0 12u {vdd*0.02} " in high
    assert " 110u {vdd} 1000u {vdd} 1010u 2.1)" in high
    late, _ = startup.board(FIELDS, 16, "vddd_late")
    assert "VDDD vddd 0 PWL(0 0 2110u 0 2112u {vddd*0.02} " in late
    assert " 2210u {vddd})" in late


def test_normal_case_ramps_every_supply():
    text, start = startup.board(FIELDS, 1023, "normal")
    assert start is None
    for line in ("VDD vdd 0 PWL(0 0 10u 0 12u {vdd*0.02} ", "VDDD vddd 0 PWL(0 0 10u 0 12u {vddd*0.02} ",
                 "IREF iref_supply iref PWL(0 0 10u 0 12u 2e-09 "):
        assert line in text
    assert "108u 9.8e-08 110u 100n)" in text


def test_div4_high_is_written_with_the_code():
    text, start = startup.board(FIELDS, 16, "div4_high")
    assert start is None
    assert "Vdiv4 div4_source 0 PWL(0 0 10u 0 110u {vddd})" in text
    assert "Vb4 b4_source 0 PWL(0 0 10u 0 110u {vddd})" in text
    normal, _ = startup.board(FIELDS, 16, "normal")
    assert "Vdiv4 div4_source 0 0" in normal
    assert (16, "div4_high") in startup.CASES
