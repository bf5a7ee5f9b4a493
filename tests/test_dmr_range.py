import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "dmr"
SCRIPT = ROOT / "benches" / "post" / "dmr_range.py"
sys.path.insert(0, str(ROOT / "benches" / "post"))
sys.path.insert(0, str(CASES))
import dmr_range  # noqa: E402
import synthetic  # noqa: E402


def record(folder, scales=synthetic.SYMMETRIC, log="clean.log", rows=None, **options):
    folder.mkdir(exist_ok=True)
    time, columns = synthetic.record(scales, **options)
    synthetic.write(folder, time, columns, (CASES / log).read_text(), rows)
    return folder


def figures(folder, **options):
    return dmr_range.figures(dmr_range.read_record(record(folder, **options) / "dmr_record.txt"))


def run(folder, *options):
    return subprocess.run([sys.executable, str(SCRIPT), *options], cwd=ROOT, env={"SIGNOFF_DIR": str(folder)},
                          capture_output=True, text=True)


def printed(output):
    return {name.strip(): float(value) for name, value in (line.split("=") for line in output.splitlines())}


# RANGE AND GM
def test_tanh_range_and_gm(tmp_path):
    values = figures(tmp_path)
    ranges = synthetic.expected_range_mv(synthetic.SYMMETRIC)
    for code, span in ranges.items():
        assert values[f"dmr_{code}_mv"] == pytest.approx(span, abs=1.0)
        assert values[f"gm_{code}_ns"] == pytest.approx(13.0 * code / 1023, rel=1e-3)
        assert values[f"lag_{code}_mv"] == pytest.approx(0.0, abs=0.05)
    assert values["dmr_min_mv"] == pytest.approx(ranges[16], abs=1.0)
    assert values["dmr_spread_pct"] == pytest.approx(100 * (1 - 1.2 / 1.5), abs=0.3)
    assert values["outq_ratio"] == pytest.approx(5 / 12, rel=1e-6)


def test_smaller_side_wins_on_either_side(tmp_path):
    values = figures(tmp_path, scales=synthetic.UNEQUAL)
    ranges = synthetic.expected_range_mv(synthetic.UNEQUAL)
    for code, span in ranges.items():
        assert values[f"dmr_{code}_mv"] == pytest.approx(span, abs=1.0)
    assert values["dmr_min_mv"] == pytest.approx(ranges[256], abs=1.0)
    assert values["dmr_min_mv"] == pytest.approx(1e3 * synthetic.X90 * 1.25, abs=1.0)


@pytest.mark.parametrize("scales", [synthetic.SYMMETRIC, synthetic.UNEQUAL])
def test_lag_is_read_and_cancels(tmp_path, scales):
    # 1.5 mV of lag moves each edge by 1.5 mV, outward on one ramp and inward on the other
    values = figures(tmp_path, scales=scales, lag=1.5e-3)
    ranges = synthetic.expected_range_mv(scales)
    for code, span in ranges.items():
        assert values[f"lag_{code}_mv"] == pytest.approx(1.5, abs=0.1)
        assert values[f"dmr_{code}_mv"] == pytest.approx(span, abs=1.0)
    assert values["gm_16_ns"] == pytest.approx(13.0 * 16 / 1023, rel=1e-3)


def test_lag_over_the_limit_fails(tmp_path):
    table = dmr_range.read_record(record(tmp_path, lag=3e-3) / "dmr_record.txt")
    with pytest.raises(ValueError, match="code 1023: the band edges of the two ramps differ by up to 6"):
        dmr_range.figures(table)


def test_inverted_gm_fails(tmp_path):
    table = dmr_range.read_record(record(tmp_path, sign=-1.0) / "dmr_record.txt")
    with pytest.raises(ValueError, match="not positive"):
        dmr_range.figures(table)


def test_gm_that_stays_flat_fails(tmp_path):
    flat = {**synthetic.SYMMETRIC, 64: (1.3, 40.0)}
    table = dmr_range.read_record(record(tmp_path, flat) / "dmr_record.txt")
    with pytest.raises(ValueError, match="code 64: Gm stays within 10% of Gm0 out to the negative end"):
        dmr_range.figures(table)


# VDS AGAINST R I_B
def test_vds_error_against_r_ib(tmp_path):
    values = figures(tmp_path)
    assert values["r_mohm"] == pytest.approx(synthetic.R * 1e-6, rel=1e-6)
    for code, error in synthetic.VDS_ERROR.items():
        assert values[f"rib_{code}_mv"] == pytest.approx(synthetic.rib(code) * 1e3, rel=1e-6)
        assert values[f"vds_{code}_mv"] == pytest.approx(synthetic.vds(code) * 1e3, rel=1e-6)
        assert values[f"vds_error_{code}_pct"] == pytest.approx(100 * error, rel=1e-6)
    # 2.9 Mohm times 7/8 of 1.76 nA
    assert values["rib_16_mv"] == pytest.approx(4.466, abs=0.001)


def test_vds_below_r_ib_gives_a_negative_error(tmp_path, monkeypatch):
    monkeypatch.setitem(synthetic.VDS_ERROR, 64, -0.25)
    values = figures(tmp_path)
    assert values["vds_error_64_pct"] == pytest.approx(-25.0, rel=1e-6)
    assert values["vds_error_16_pct"] == pytest.approx(79.0, rel=1e-6)


def test_worst_vds_error_floors_at_5_mv(tmp_path):
    # code 16 is 79 % of 4.466 mV, read against 5 mV, above 32 % at code 64
    values = figures(tmp_path)
    assert values["vds_error_pct"] == pytest.approx(70.56, abs=0.01)


@pytest.mark.parametrize("errors, worst", [
    ({1023: 0.015, 256: -0.004, 64: 0.002, 44: 0.3, 16: 0.01}, 1.5),
    ({1023: 0.004, 256: -0.015, 64: 0.002, 44: 0.3, 16: 0.01}, 1.5),
    ({1023: 0.004, 256: 0.002, 64: -0.004, 44: -0.3, 16: -0.02}, 100 * 0.02 * 4.466e-3 / 5e-3),
])
def test_worst_vds_error_in_either_order_and_sign(tmp_path, monkeypatch, errors, worst):
    for code, error in errors.items():
        monkeypatch.setitem(synthetic.VDS_ERROR, code, error)
    values = figures(tmp_path)
    assert values["vds_error_pct"] == pytest.approx(worst, rel=1e-3)


def test_worst_vds_error_needs_r_drop(tmp_path):
    time, columns = synthetic.record(synthetic.SYMMETRIC)
    del columns["r_drop"]
    tmp_path.mkdir(exist_ok=True)
    synthetic.write(tmp_path, time, columns)
    with pytest.raises(ValueError, match="no column r_drop"):
        dmr_range.read_record(tmp_path / "dmr_record.txt")


def test_no_current_in_r_fails(tmp_path):
    time, columns = synthetic.record(synthetic.SYMMETRIC)
    columns["i_r"][:] = 0.0
    tmp_path.mkdir(exist_ok=True)
    synthetic.write(tmp_path, time, columns)
    table = dmr_range.read_record(tmp_path / "dmr_record.txt")
    with pytest.raises(ValueError, match="code 1023: no current in R or in ITUNE"):
        dmr_range.figures(table)


# TAIL CURRENT
def test_tail_current_against_replicas(tmp_path):
    values = figures(tmp_path)
    for code, share in synthetic.TAIL_ERROR.items():
        expected = 2 * synthetic.GM22 * synthetic.vds(code)
        assert values[f"i0_{code}_expected_na"] == pytest.approx(expected * 1e9, rel=1e-6)
        assert values[f"i0_{code}_na"] == pytest.approx((expected + 2 * synthetic.I22 * share) * 1e9, rel=1e-6)
        assert values[f"tail_error_{code}_pct"] == pytest.approx(100 * share, rel=1e-6)
    assert values["vds_16_mv"] == pytest.approx(synthetic.vds(16) * 1e3, rel=1e-6)


# SETTLING WINDOWS
@pytest.mark.parametrize("name, code, change, message", [
    ("vds", 16, 0.016, "code 16: VDS moved"),
    ("vds", 256, -0.016, "code 256: VDS moved"),
    ("i0", 44, 0.016, "code 44: I0 moved"),
    ("iout", 64, 1.6e-3, "code 64: the output current referred to the input moved"),
])
def test_unsettled_window_fails(tmp_path, name, code, change, message):
    table = dmr_range.read_record(record(tmp_path, drift={name: (code, change)}) / "dmr_record.txt")
    with pytest.raises(ValueError, match=message):
        dmr_range.figures(table)


def test_drift_under_the_limit_is_printed(tmp_path):
    # a linear change over the hold moves the window's halves apart by an eighth of it
    values = figures(tmp_path, drift={"vds": (16, 0.006), "i0": (44, -0.006), "iout": (1023, -0.6e-3)})
    assert values["vds_drift_16_pct"] == pytest.approx(100 * 0.006 / 8, rel=0.02)
    assert values["i0_drift_44_pct"] == pytest.approx(-100 * 0.006 / 8, rel=0.02)
    assert values["iout_drift_1023_uv"] == pytest.approx(-0.6e3 / 8, rel=0.02)
    assert values["vds_drift_256_pct"] == pytest.approx(0.0, abs=1e-9)


def test_window_faults_fail(tmp_path):
    time, columns = synthetic.record(synthetic.SYMMETRIC)
    code, flag = columns["code_value"], columns["window_flag"]
    cases = {}
    cases["no settling window"] = flag * (code != 64)
    broken = flag.copy()
    broken[np.flatnonzero((code == 256) & (flag > 0.5))[5]] = 0.0
    cases["the settling window is broken"] = broken
    late = flag.copy()
    late[np.flatnonzero((code == 16) & (columns["vdiff"] > 0.1))[:3]] = 1.0
    cases["the settling window is broken|the input moves before the end"] = late
    for number, (message, window) in enumerate(cases.items()):
        folder = tmp_path / str(number)
        folder.mkdir()
        synthetic.write(folder, time, {**columns, "window_flag": window})
        table = dmr_range.read_record(folder / "dmr_record.txt")
        with pytest.raises(ValueError, match=message):
            dmr_range.figures(table)


def test_input_moving_in_the_window_fails(tmp_path):
    time, columns = synthetic.record(synthetic.SYMMETRIC)
    vdiff = columns["vdiff"].copy()
    vdiff[np.flatnonzero((columns["code_value"] == 1023) & (columns["window_flag"] > 0.5))[3]] = 0.01
    synthetic.write(tmp_path, time, {**columns, "vdiff": vdiff})
    with pytest.raises(ValueError, match="code 1023: the input moves before the end of the settling window"):
        dmr_range.figures(dmr_range.read_record(tmp_path / "dmr_record.txt"))


# RECORD FAULTS
def test_missing_code_segment_fails(tmp_path):
    # the record ends on the step from code 44 to code 16
    end = int(np.flatnonzero(np.diff(synthetic.schedule()[:, 1]) != 0)[-1]) + 1
    table = dmr_range.read_record(record(tmp_path, rows=slice(0, end)) / "dmr_record.txt")
    with pytest.raises(ValueError, match="no record at code 16"):
        dmr_range.figures(table)


def test_record_that_stops_on_a_ramp_fails(tmp_path):
    _, columns = synthetic.record(synthetic.SYMMETRIC)
    # the last ramp at code 16 stops at -0.5 V on its way up
    stop = int(np.flatnonzero((columns["code_value"] == 16) & (np.abs(columns["vdiff"] + 0.5) < 1e-9))[-1])
    table = dmr_range.read_record(record(tmp_path, rows=slice(0, stop + 1)) / "dmr_record.txt")
    with pytest.raises(ValueError, match="code 16: the record ends before the input ramps back up"):
        dmr_range.figures(table)


def test_code_visited_twice_fails(tmp_path):
    time, columns = synthetic.record(synthetic.SYMMETRIC)
    code = columns["code_value"].copy()
    code[np.flatnonzero(code == 44)[:5]] = 64
    synthetic.write(tmp_path, time, {**columns, "code_value": code})
    with pytest.raises(ValueError, match="the record visits code 64 more than once"):
        dmr_range.figures(dmr_range.read_record(tmp_path / "dmr_record.txt"))


def test_garbled_and_missing_records_fail(tmp_path):
    with pytest.raises(ValueError, match="garbled_record.txt:5: not a number"):
        dmr_range.read_record(CASES / "garbled_record.txt")
    with pytest.raises(ValueError, match="garbled_path.txt:4"):
        dmr_range.read_record(CASES / "garbled_path.txt")
    with pytest.raises(OSError):
        dmr_range.read_record(tmp_path / "dmr_record.txt")
    time, columns = synthetic.record(synthetic.SYMMETRIC)
    del columns["r_drop"]
    synthetic.write(tmp_path, time, columns)
    with pytest.raises(ValueError, match="no column r_drop"):
        dmr_range.read_record(tmp_path / "dmr_record.txt")


# COMMAND
def test_command(tmp_path):
    result = run(record(tmp_path))
    assert result.returncode == 0, result.stderr
    values = printed(result.stdout)
    assert values["dmr_min_mv"] == pytest.approx(synthetic.expected_range_mv(synthetic.SYMMETRIC)[16], abs=1.0)
    assert len(values) == 49


def test_command_refuses(tmp_path):
    cases = {"fallback": record(tmp_path / "fallback", log="fallback.log"),
             "garbled": tmp_path / "garbled", "missing": tmp_path / "missing", "short": tmp_path / "short"}
    cases["garbled"].mkdir()
    shutil.copy(CASES / "garbled_record.txt", cases["garbled"] / "dmr_record.txt")
    shutil.copy(CASES / "clean.log", cases["garbled"] / "run.log")
    cases["missing"].mkdir()
    shutil.copy(CASES / "clean.log", cases["missing"] / "run.log")
    # a record one row shorter than the deck's
    record(cases["short"])
    lines = (cases["short"] / "dmr_record.txt").read_text().splitlines(keepends=True)
    (cases["short"] / "dmr_record.txt").write_text("".join(lines[:-1]))
    for name, folder in cases.items():
        result = run(folder)
        assert result.returncode == 1, name
        assert result.stdout == "", name


def test_held_input_gives_tail_figures_only(tmp_path):
    folder = record(tmp_path, held=True)
    result = run(folder, "--tail-only")
    assert result.returncode == 0, result.stderr
    values = printed(result.stdout)
    assert sorted(values) == sorted(["vds_16_mv"] + [f"{kind}_{code}_{unit}" for code in (44, 16) for kind, unit in
                                                     (("i0", "na"), ("i0", "expected_na"), ("tail_error", "pct"),
                                                      ("i0_drift", "pct"))])
    assert values["tail_error_16_pct"] == pytest.approx(1.0, rel=1e-6)
    assert values["tail_error_44_pct"] == pytest.approx(-2.0, rel=1e-6)
    # the range needs the input ramps
    result = run(folder)
    assert result.returncode == 1
    assert "never goes positive" in result.stderr
