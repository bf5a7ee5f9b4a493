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


def record(folder, scales=synthetic.SYMMETRIC, sign=1.0, log="clean.log", rows=None, held=False):
    folder.mkdir(exist_ok=True)
    synthetic.write(folder, synthetic.path(scales, sign, held), (CASES / log).read_text(), rows)
    return folder


def run(folder, *options):
    return subprocess.run([sys.executable, str(SCRIPT), *options], cwd=ROOT, env={"SIGNOFF_DIR": str(folder)},
                          capture_output=True, text=True)


def printed(output):
    return {name.strip(): float(value) for name, value in (line.split("=") for line in output.splitlines())}


def test_tanh_range_and_gm(tmp_path):
    values = dmr_range.figures(dmr_range.read_path(record(tmp_path) / "dmr_path.txt"))
    ranges = synthetic.expected_range_mv(synthetic.SYMMETRIC)
    for code, span in ranges.items():
        assert values[f"dmr_{code}_mv"] == pytest.approx(span, abs=1.0)
        assert values[f"gm_{code}_ns"] == pytest.approx(13.0 * code / 1023, rel=1e-3)
    assert values["dmr_min_mv"] == pytest.approx(ranges[16], abs=1.0)
    assert values["dmr_spread_pct"] == pytest.approx(100 * (1 - 1.2 / 1.5), abs=0.3)
    assert values["outq_ratio"] == pytest.approx(5 / 12, rel=1e-6)
    assert values["vds_1023_mv"] == pytest.approx(342.0, rel=1e-6)
    assert values["vds_16_mv"] == pytest.approx(342.0 * 16 / 1023, rel=1e-6)


def test_tail_current_against_replicas(tmp_path):
    values = dmr_range.figures(dmr_range.read_path(record(tmp_path) / "dmr_path.txt"))
    for code, share in synthetic.TAIL_ERROR.items():
        expected = 2 * synthetic.GM22 * synthetic.VDS_1023 * code / 1023
        assert values[f"i0_{code}_expected_na"] == pytest.approx(expected * 1e9, rel=1e-6)
        assert values[f"i0_{code}_na"] == pytest.approx((expected + 2 * synthetic.I22 * share) * 1e9, rel=1e-6)
        assert values[f"tail_error_{code}_pct"] == pytest.approx(100 * share, rel=1e-6)


def test_smaller_side_wins_on_either_side(tmp_path):
    values = dmr_range.figures(dmr_range.read_path(record(tmp_path, synthetic.UNEQUAL) / "dmr_path.txt"))
    ranges = synthetic.expected_range_mv(synthetic.UNEQUAL)
    for code, span in ranges.items():
        assert values[f"dmr_{code}_mv"] == pytest.approx(span, abs=1.0)
    assert values["dmr_min_mv"] == pytest.approx(ranges[256], abs=1.0)
    assert values["dmr_min_mv"] == pytest.approx(1e3 * synthetic.X90 * 1.25, abs=1.0)


def test_inverted_gm_fails(tmp_path):
    table = dmr_range.read_path(record(tmp_path, sign=-1.0) / "dmr_path.txt")
    with pytest.raises(ValueError, match="not positive"):
        dmr_range.figures(table)


def test_gm_that_stays_flat_fails(tmp_path):
    flat = {**synthetic.SYMMETRIC, 64: (1.3, 40.0)}
    table = dmr_range.read_path(record(tmp_path, flat) / "dmr_path.txt")
    with pytest.raises(ValueError, match="code 64: Gm stays within 10% of Gm0 out to the negative end"):
        dmr_range.figures(table)


def test_missing_code_segment_fails(tmp_path):
    # the record ends on the ramp from code 44 to code 16
    table = dmr_range.read_path(record(tmp_path, rows=slice(0, 620)) / "dmr_path.txt")
    with pytest.raises(ValueError, match="no path segment at code 16"):
        dmr_range.figures(table)


def test_garbled_and_missing_records_fail(tmp_path):
    with pytest.raises(ValueError, match="garbled_path.txt:4"):
        dmr_range.read_path(CASES / "garbled_path.txt")
    with pytest.raises(OSError):
        dmr_range.read_path(tmp_path / "dmr_path.txt")


def test_command(tmp_path):
    result = run(record(tmp_path))
    assert result.returncode == 0, result.stderr
    values = printed(result.stdout)
    assert values["dmr_min_mv"] == pytest.approx(synthetic.expected_range_mv(synthetic.SYMMETRIC)[16], abs=1.0)
    assert len(values) == 19


def test_command_refuses(tmp_path):
    cases = {"fallback": record(tmp_path / "fallback", log="fallback.log"),
             "garbled": tmp_path / "garbled", "missing": tmp_path / "missing", "short": tmp_path / "short"}
    cases["garbled"].mkdir()
    shutil.copy(CASES / "garbled_path.txt", cases["garbled"] / "dmr_path.txt")
    shutil.copy(CASES / "clean.log", cases["garbled"] / "run.log")
    cases["missing"].mkdir()
    shutil.copy(CASES / "clean.log", cases["missing"] / "run.log")
    # a record one row shorter than the deck's path
    record(cases["short"])
    lines = (cases["short"] / "dmr_path.txt").read_text().splitlines(keepends=True)
    (cases["short"] / "dmr_path.txt").write_text("".join(lines[:-1]))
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
                                                     (("i0", "na"), ("i0", "expected_na"), ("tail_error", "pct"))])
    assert values["tail_error_16_pct"] == pytest.approx(1.0, rel=1e-6)
    assert values["tail_error_44_pct"] == pytest.approx(-2.0, rel=1e-6)
    # the range needs the input legs
    result = run(folder)
    assert result.returncode == 1
    assert "never goes positive" in result.stderr
