import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "benches" / "post"))
import settling  # noqa: E402
import test_mode  # noqa: E402

CASES = ROOT / "tests" / "cases" / "trim"
T = test_mode.PERIOD
FIELDS = {"header": "h.spice", "netlist": "n.spice", "root": ROOT, "pdk": "kit", "options": "method=gear"}


def record(plan, trips, vddd=1.2, points_per_cycle=4, edge=50e-9):
    """CMPO, VDDD and HOLD as ngspice writes them, CMPO switching at each (time, level) of trips."""
    stop = (plan["end"] + 2) * T
    switching = [when + offset for when, _ in trips for offset in (0, edge)]
    switching += [plan[name] * T + offset for name in ("release_1", "hold_2", "release_2") for offset in (0, 60e-9)]
    time = np.union1d(np.linspace(0, stop, int(stop / T * points_per_cycle) + 1), switching)
    cmpo = np.zeros_like(time)
    level = 0.0
    for when, new in trips:
        cmpo = np.where(time >= when + edge, new * vddd, cmpo)
        ramp = (time > when) & (time < when + edge)
        cmpo[ramp] = level * vddd + (new - level) * vddd * (time[ramp] - when) / edge
        level = new
    hold = np.where((time > (plan["test"] - 2) * T) & (time < plan["release_1"] * T + 30e-9), vddd, 0.0)
    hold[(time > plan["hold_2"] * T + 30e-9) & (time < plan["release_2"] * T + 30e-9)] = vddd
    return {"time": time, "v(cmpo)": cmpo, "v(vddd)": np.full_like(time, vddd), "v(hold)": hold}


def trips_at(plan, ramp_1, ramp_2):
    return [(plan["release_1"] * T + ramp_1, 1), (plan["release_2"] * T + ramp_2, 0)]


# COUNT

def test_count_known_answers():
    assert test_mode.count_of(1.5 * T, 2.5 * T) == 4
    assert test_mode.count_of(163.45 * T, 163.64 * T) == 327
    # a trip just past an edge runs to the next one
    assert test_mode.count_of(3.01 * T, 3.99 * T) == 7


def test_count_unequal_ramps_either_order():
    assert test_mode.count_of(10.2 * T, 30.7 * T) == 41
    assert test_mode.count_of(30.7 * T, 10.2 * T) == 41


def test_count_doubles_with_the_ramps():
    assert test_mode.count_of(2 * 163.4 * T, 2 * 163.6 * T) == 327 + 328 - 1


def test_count_refuses_ramps_that_did_not_run():
    with pytest.raises(ValueError):
        test_mode.count_of(0, 2e-3)
    with pytest.raises(ValueError):
        test_mode.count_of(2e-3, -T)


# SCHEDULE

def test_schedule_follows_the_logic():
    window = test_mode.ramp_window(327)
    assert window == math.ceil(327 / 2 * 1.5) + 2 + 20
    plan = test_mode.schedule(window, 2 * window)
    # START at 3.105 ms is taken on the third edge, at 3.13 ms, and HOLD ends 500 cycles later
    assert plan["release_1"] == 313 + 500
    assert plan["hold_2"] == plan["release_1"] + window
    assert plan["release_2"] == plan["hold_2"] + 500
    assert plan["end"] == plan["release_2"] + 2 * window
    assert plan["test"] == 22
    with pytest.raises(ValueError):
        test_mode.schedule(2, window)
    with pytest.raises(ValueError):
        test_mode.ramp_window(0)


def test_pins_switch_on_clock_edges():
    plan = test_mode.schedule(268, 300)
    text = test_mode.logic_pins(plan)
    hold = next(line for line in text.splitlines() if line.startswith("Vhold"))
    assert "200.000u {vddd*0} 200.020u {vddd*1}" in hold
    assert "8130.000u {vddd*1} 8130.020u {vddd*0}" in hold
    assert "10810.000u {vddd*0} 10810.020u {vddd*1}" in hold
    assert "15810.000u {vddd*1} 15810.020u {vddd*0}" in hold
    ph = next(line for line in text.splitlines() if line.startswith("Vph"))
    assert "10810.000u {vddd*0} 10810.020u {vddd*1})" in ph
    assert "Xbuf_tm tm tm_logic vddd 0 sg13g2_buf_1" in text


def test_deck_writes_the_second_code():
    plan = test_mode.schedule(268, 268)
    text = test_mode.deck(FIELDS, 1023, plan, "x.txt", new_code=42)
    # 42 is 101010: B0 falls at the write, B1 stays high
    assert "Vb0 b0_source 0 PWL(0 0 10u 0 110u {vddd*1} 3000u {vddd*1} 3000.1u {vddd*0})" in text
    assert "Vb1 b1_source 0 PWL(0 0 10u 0 110u {vddd*1} 3000u {vddd*1} 3000.1u {vddd*1})" in text
    vin = next(line for line in text.splitlines() if line.startswith("VINS"))
    assert vin.endswith(" 110u 2.4)")
    assert f"tran 20u {(plan['end'] + 1) * T:.6g} 0 20u uic" in text
    assert "Vdiv4 div4_source 0 PWL(0 0 10u 0 110u {vddd*0} 3000u {vddd*0} 3000.1u {vddd*0})" in text
    assert "+ b0 b1 b2 b3 b4 b5 div4 tm ph hold cen cmpo ready anntune" in text


def test_deck_writes_div4_with_the_second_code():
    plan = test_mode.schedule(268, 268)
    text = test_mode.deck(FIELDS, 1023, plan, "x.txt", new_code=168, new_div4=1)
    assert text.startswith("anntune event-light test-mode count at code 1023 with DIV4 low, then 168 with DIV4 high")
    assert "Vdiv4 div4_source 0 PWL(0 0 10u 0 110u {vddd*0} 3000u {vddd*0} 3000.1u {vddd*1})" in text
    # 168 is 0b0010101000: T1 stays high, B3 rises
    assert "Vt1 t1_source 0 PWL(0 0 10u 0 110u {vddd*1} 3000u {vddd*1} 3000.1u {vddd*1})" in text
    assert "Vt2 t2_source 0 PWL(0 0 10u 0 110u {vddd*1} 3000u {vddd*1} 3000.1u {vddd*0})" in text
    assert "Vb3 b3_source 0 PWL(0 0 10u 0 110u {vddd*1} 3000u {vddd*1} 3000.1u {vddd*1})" in text
    assert "Vb0 b0_source 0 PWL(0 0 10u 0 110u {vddd*1} 3000u {vddd*1} 3000.1u {vddd*0})" in text
    with pytest.raises(ValueError):
        test_mode.deck(FIELDS, 1023, plan, "x.txt", new_div4=1)
    with pytest.raises(ValueError):
        test_mode.deck(FIELDS, 1023, plan, "x.txt", new_code=168, new_div4=4)


# RAMPS

def test_crossings_both_ways():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    value = np.array([0.0, 0.0, 1.2, 1.2, 0.0])
    assert test_mode.crossings(time, value, 0.6) == [(1.5, 1), (3.5, -1)]


def test_ramps_known_answer():
    plan = test_mode.schedule(300, 400)
    table = record(plan, trips_at(plan, 1.2345e-3, 2.5e-3))
    ramp_1, ramp_2 = test_mode.ramps(table, plan)
    assert ramp_1 == pytest.approx(1.2345e-3 + 25e-9, abs=1e-9)
    assert ramp_2 == pytest.approx(2.5e-3 + 25e-9, abs=1e-9)
    assert test_mode.count_of(ramp_1, ramp_2) == 124 + 251 - 1


def test_ramps_unequal_in_either_order():
    plan = test_mode.schedule(400, 400)
    first = test_mode.ramps(record(plan, trips_at(plan, 1.0e-3, 3.0e-3)), plan)
    second = test_mode.ramps(record(plan, trips_at(plan, 3.0e-3, 1.0e-3)), plan)
    assert first == pytest.approx(second[::-1], abs=1e-9)
    assert first[0] < first[1]


def test_swapped_edge_caught():
    # CMPO inverted, as with the comparator's inputs swapped: each ramp starts tripped
    plan = test_mode.schedule(300, 300)
    table = record(plan, trips_at(plan, 1e-3, 1e-3))
    table["v(cmpo)"] = 1.2 - table["v(cmpo)"]
    with pytest.raises(RuntimeError, match="ERR"):
        test_mode.ramps(table, plan)
    recorded = settling.read_table(CASES / "count_top_tt.txt")
    recorded["v(cmpo)"] = recorded["v(vddd)"] - recorded["v(cmpo)"]
    with pytest.raises(RuntimeError, match="ERR"):
        test_mode.ramps(recorded, test_mode.schedule(322, 322))


def test_comparator_tripped_at_release_is_err():
    plan = test_mode.schedule(300, 300)
    table = record(plan, [(plan["release_1"] * T - 1.5 * T, 1), (plan["release_2"] * T + 1e-3, 0)])
    with pytest.raises(RuntimeError, match="ERR"):
        test_mode.ramps(table, plan)


def test_second_ramp_low_at_release_is_err():
    plan = test_mode.schedule(300, 300)
    table = record(plan, [(plan["release_1"] * T + 1e-3, 1), (plan["release_2"] * T - 3 * T, 0)])
    with pytest.raises(RuntimeError, match="ERR"):
        test_mode.ramps(table, plan)


def test_glitch_fails():
    plan = test_mode.schedule(300, 300)
    release = plan["release_1"] * T
    table = record(plan, [(release + 1e-3, 1), (release + 1.2e-3, 0), (release + 1.4e-3, 1),
                          (plan["release_2"] * T + 1e-3, 0)])
    with pytest.raises(ValueError, match="expects one rising"):
        test_mode.ramps(table, plan)


def test_missing_or_late_trip():
    plan = test_mode.schedule(300, 300)
    with pytest.raises(test_mode.NoTrip):
        test_mode.ramps(record(plan, [(plan["release_1"] * T + 1e-3, 1)]), plan)
    # inside the window, but the logic would see it only after the window has ended
    late = record(plan, trips_at(plan, 1e-3, 299.5 * T))
    with pytest.raises(test_mode.NoTrip):
        test_mode.ramps(late, plan)


def test_missing_column_fails():
    plan = test_mode.schedule(300, 300)
    table = record(plan, trips_at(plan, 1e-3, 1e-3))
    del table["v(vddd)"]
    with pytest.raises(ValueError):
        test_mode.ramps(table, plan)


def test_short_record_fails():
    plan = test_mode.schedule(300, 300)
    table = record(plan, trips_at(plan, 1e-3, 1e-3))
    short = {name: values[table["time"] < plan["end"] * T - 1e-3] for name, values in table.items()}
    with pytest.raises(ValueError, match="not inside the record"):
        test_mode.ramps(short, plan)


# RECORDED CASE

def test_recorded_count_at_tt():
    # CMPO, VDDD and HOLD of the count at code 1023, tt, trim bench with 322-cycle windows
    table = settling.read_table(CASES / "count_top_tt.txt")
    plan = test_mode.schedule(322, 322)
    ramp_1, ramp_2 = test_mode.ramps(table, plan)
    assert ramp_1 == pytest.approx(1.6345e-3, abs=1e-6)
    assert ramp_2 == pytest.approx(1.6363e-3, abs=1e-6)
    assert test_mode.count_of(ramp_1, ramp_2) == 327


def test_recorded_count_against_a_wrong_schedule():
    # the same record read with windows of 262 cycles, whose releases HOLD does not show
    table = settling.read_table(CASES / "count_top_tt.txt")
    with pytest.raises(ValueError, match="HOLD does not"):
        test_mode.ramps(table, test_mode.schedule(262, 262))


def test_recorded_count_cut_short():
    with pytest.raises(ValueError):
        settling.read_table(CASES / "count_top_cut.txt")


# RERUN

def fake_records(windows, ramp_1):
    """Stands in for the transient: each call records one START with this first ramp."""
    def read_table(path):
        window = test_mode.ramp_window(400, test_mode.WINDOW_FACTOR * 2 ** len(windows))
        windows.append(window)
        plan = test_mode.schedule(window, window)
        return record(plan, trips_at(plan, ramp_1, 2.0e-3))
    return read_table


def test_count_in_its_window(tmp_path, monkeypatch):
    windows = []
    monkeypatch.setattr(test_mode.spice_run, "run", lambda folder, name, deck: "")
    monkeypatch.setattr(test_mode.settling, "read_table", fake_records(windows, 1.9e-3))
    found = test_mode.measure_count(tmp_path, FIELDS, "count", 400)
    assert windows == [322]
    assert found["count"] == 191 + 201 - 1


def test_rerun_once_with_a_longer_window(tmp_path, monkeypatch):
    # a first ramp of 3.5 ms misses a window of 322 cycles and trips in the second run's 622
    windows = []
    monkeypatch.setattr(test_mode.spice_run, "run", lambda folder, name, deck: "")
    monkeypatch.setattr(test_mode.settling, "read_table", fake_records(windows, 3.5e-3))
    found = test_mode.measure_count(tmp_path, FIELDS, "count", 400)
    assert windows == [322, 622]
    assert found["count"] == 351 + 201 - 1


def test_rerun_that_still_misses_fails(tmp_path, monkeypatch):
    windows = []
    monkeypatch.setattr(test_mode.spice_run, "run", lambda folder, name, deck: "")
    monkeypatch.setattr(test_mode.settling, "read_table", fake_records(windows, 10e-3))
    with pytest.raises(RuntimeError, match="did not trip"):
        test_mode.measure_count(tmp_path, FIELDS, "count", 400)
    assert len(windows) == 2
