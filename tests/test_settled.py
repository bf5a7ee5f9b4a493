import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches" / "lib"))
import settled  # noqa: E402

TIME = np.linspace(0, 0.1, 2001)


def table(vout=None, vds=None, tails=None):
    """A record of the whole filter with every cell alike unless told otherwise."""
    record = {"time": TIME, "v(vout)": np.full_like(TIME, 2.1) if vout is None else vout,
              "v(vin)": np.full_like(TIME, 2.1)}
    for cell in settled.CELLS:
        record[f"v(xdut.{cell}.s)"] = np.full_like(TIME, 0.9)
        record[f"v(xdut.{cell}.a)"] = 0.9 + (vds or {}).get(cell, np.full_like(TIME, 0.1))
        record[settled.tail(cell)] = (tails or {}).get(cell, np.full_like(TIME, 40e-9))
    return record


def test_settle_time_of_a_butterworth():
    assert settled.settle_s(1.0) == pytest.approx(5 * math.sqrt(2) / (2 * math.pi))
    assert settled.settle_s(2.0) == pytest.approx(settled.settle_s(1.0) / 2)
    assert settled.settle_s(1.0, q=1.0) > settled.settle_s(1.0)
    with pytest.raises(ValueError):
        settled.settle_s(0.0)


def test_planned_corner_is_low_and_linear_in_code():
    assert settled.planned_f0(1023, f0_top=100.0) == pytest.approx(100.0 * settled.PLAN_MARGIN)
    assert settled.planned_f0(512, f0_top=100.0) == pytest.approx(settled.planned_f0(1024 // 2, f0_top=100.0))
    assert settled.planned_f0(16, corner="tt") < settled.planned_f0(16, corner="ff_0c_3v6")
    slowest = min(settled.F0_TOP_PLAN_HZ.values())
    assert settled.planned_f0(1023, corner="nokit_corner") == pytest.approx(slowest * settled.PLAN_MARGIN)


def test_still_record_is_settled():
    found = settled.check_settled(table(), 0.05, 0.1)
    assert abs(found["vout"]) < 1e-9
    assert all(abs(found[cell]) < 1e-9 for cell in settled.CELLS)


def test_moving_vout_is_refused_either_way():
    for sign in (1, -1):
        rising = 2.1 + sign * 0.001 * TIME / 0.1
        with pytest.raises(RuntimeError, match="VOUT moved"):
            settled.check_settled(table(vout=rising), 0.05, 0.1)


def test_slow_drift_under_the_limit_passes():
    creeping = 2.1 + 20e-6 * TIME / 0.1
    found = settled.check_settled(table(vout=creeping), 0.05, 0.1)
    assert found["vout"] == pytest.approx(5e-6, rel=0.02)


def test_moving_vds_of_one_cell_is_named():
    decaying = 0.1 * (1 + 0.2 * np.exp(-TIME / 0.02))
    with pytest.raises(RuntimeError, match="xgq"):
        settled.check_settled(table(vds={"xgq": decaying}), 0.05, 0.1)
    settled.check_settled(table(vds={"xgq": decaying}), 0.09, 0.1, vds_limit=0.05)


def test_settled_value_returns_the_mean_and_refuses_a_ramp():
    mean, drift = settled.settled_value(TIME, np.full_like(TIME, 0.25), 0.05, 0.1, 0.005)
    assert mean == pytest.approx(0.25)
    assert drift == pytest.approx(0.0, abs=1e-12)
    with pytest.raises(RuntimeError, match="not settled"):
        settled.settled_value(TIME, 0.25 + 0.01 * TIME / 0.1, 0.05, 0.1, 0.005)


def test_dead_tail_is_refused():
    with pytest.raises(RuntimeError, match="xg2.*not live"):
        settled.check_live(table(tails={"xg2": np.full_like(TIME, 0.02e-9)}), 0.05, 0.1)
    settled.check_live(table(), 0.05, 0.1)


def test_missing_vector_fails():
    record = table()
    del record["v(xdut.xg1.a)"]
    with pytest.raises(KeyError):
        settled.check_settled(record, 0.05, 0.1)


def test_input_step_is_written_at_its_time():
    text = settled.input_step("2.1", 12.5, 20)
    assert text.startswith("PWL(0 0 10u 0 12u 0.042 ")
    assert text.endswith(" 108u 2.058 110u 2.1 12500u 2.1 12501u 2.12)")


def test_ramps_have_a_corner_every_two_microseconds():
    points = settled.ramp_points(10, 100, "{vdd}").split()
    times = [float(value[:-1]) for value in points[0::2]]
    assert times[0] == 10 and times[-1] == 110
    assert max(b - a for a, b in zip(times, times[1:])) == pytest.approx(settled.RAMP_POINT_US)
    assert points[3] == "{vdd*0.02}" and points[-1] == "{vdd}"
    assert settled.ramp_points(0, 10, "100n").endswith("8u 8e-08 10u 100n")
    assert settled.scaled("2.1", 0.5) == "1.05"
    with pytest.raises(ValueError):
        settled.scaled("2.1x", 0.5)


# DIV4

def test_planned_corner_with_div4_high_is_a_quarter():
    assert settled.planned_f0(164, f0_top=100.0, div4=True) == pytest.approx(settled.planned_f0(41, f0_top=100.0))
    assert settled.planned_f0(164, f0_top=100.0, div4=True) == pytest.approx(settled.planned_f0(164, f0_top=100.0) / 4)


def test_div4_is_written_with_the_code():
    pins = settled.code_sequence([(3, 410), (42, 164, 1), (400, 1023, 0)])
    assert "Vdiv4 div4_source 0 PWL(0 0 10u 0 110u {vddd*0} 3000u {vddd*0} 3000.1u {vddd*0} " \
           "42000u {vddd*0} 42000.1u {vddd*1} 400000u {vddd*1} 400000.1u {vddd*0})" in pins
    # 410 = 6 x 64 + 26 and 164 = 2 x 64 + 36: T2 falls with DIV4 rising
    assert "Vt2 t2_source 0 PWL(0 0 10u 0 110u {vddd*1} 3000u {vddd*1} 3000.1u {vddd*1} " \
           "42000u {vddd*1} 42000.1u {vddd*0} 400000u {vddd*0} 400000.1u {vddd*1})" in pins
    assert "Rdiv4 div4_source div4 1k" in pins


def test_div4_from_power_up_and_kept_by_a_code_write():
    pins = settled.code_sequence([(50, 16)], first=164, div4=True)
    assert "Vdiv4 div4_source 0 PWL(0 0 10u 0 110u {vddd*1} 50000u {vddd*1} 50000.1u {vddd*1})" in pins
    assert settled.pin_levels(1023) == {**settled.selects(1023), "div4": 0}
    assert settled.pin_levels(16, 1)["div4"] == 1


def test_garbled_writes_fail():
    with pytest.raises(ValueError):
        settled.code_sequence([(3,)])
    with pytest.raises(ValueError):
        settled.code_sequence([(3, 410, 1, 0)])
    with pytest.raises(ValueError):
        settled.code_sequence([(3, 410, 2)])
    with pytest.raises(ValueError):
        settled.code_sequence([(3, 1024)])
    with pytest.raises(ValueError):
        settled.code_sequence([], div4="high")


def test_board_takes_the_div4_pin():
    fields = {"header": "h.spice", "netlist": "n.spice", "root": "r", "options": "method=gear"}
    text = settled.board(fields, settled.code_sequence([], div4=True))
    assert "+ b0 b1 b2 b3 b4 b5 div4 tm ph hold cen cmpo ready anntune" in text
    assert "Vdiv4 div4_source 0 PWL(0 0 10u 0 110u {vddd*1})" in text


def seeded_state(vout=2.1, vds=0.1):
    state = {"v(vout)": [2.0, vout]}
    for cell in settled.CELLS:
        state[f"v(xdut.{cell}.s)"] = [0.5, 0.9]
        state[f"v(xdut.{cell}.a)"] = [0.6, 0.9 + vds]
    return state


def seeded_point(vout=2.1, vds=None):
    found = {"vout_op": vout}
    for cell in settled.CELLS:
        found[f"vds_{cell}_op"] = (vds or {}).get(cell, 0.1)
    return found


def test_seeded_point_on_the_settled_state():
    vout_move, vds_move = settled.check_seeded(seeded_state(), seeded_point(vout=2.10005, vds={"xg2": 0.1002}))
    assert vout_move == pytest.approx(50e-6)
    assert vds_move == pytest.approx(0.002)


def test_seeded_point_off_the_settled_state_is_refused():
    with pytest.raises(RuntimeError, match="VOUT"):
        settled.check_seeded(seeded_state(), seeded_point(vout=2.1002))
    with pytest.raises(RuntimeError, match="VOUT"):
        settled.check_seeded(seeded_state(), seeded_point(vout=2.0998))
    # a factor of 2 in one VDS, either way
    with pytest.raises(RuntimeError, match="xgq"):
        settled.check_seeded(seeded_state(), seeded_point(vds={"xgq": 0.2}))
    with pytest.raises(RuntimeError, match="xg1"):
        settled.check_seeded(seeded_state(), seeded_point(vds={"xg1": 0.05}))


def test_seeded_point_reads_the_last_point_of_the_state():
    # the first point of the record is far from the operating point, the last one on it
    assert settled.check_seeded(seeded_state(vout=2.1), seeded_point(vout=2.1))[0] == pytest.approx(0)


def test_seeded_point_with_a_missing_figure_fails():
    found = seeded_point()
    del found["vds_xg1_op"]
    with pytest.raises(KeyError):
        settled.check_seeded(seeded_state(), found)


def test_seed_figures_name_every_cell():
    text = settled.seed_figures()
    for name in settled.seed_names():
        assert f'echo "{name} = ' in text
