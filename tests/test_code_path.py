import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import code_path  # noqa: E402

CASES = ROOT / "tests" / "cases" / "code_path"


def evaluate(lines, control, vddd=1.2):
    """Select levels that the B sources give at one control voltage."""
    result = {}
    for line in lines.splitlines():
        match = re.match(r"^B(\w+) \w+ 0 V = \{vddd\} \* \((.*)\)$", line)
        if match:
            expression = match.group(2).replace("v(vpath)", repr(control))
            result[match.group(1)] = vddd * eval(expression, {"min": min, "max": max})
    return result


def code_of(levels, vddd=1.2):
    thermometer = sum(round(levels[f"t{k}"] / vddd) for k in range(15))
    binary = sum(round(levels[f"b{k}"] / vddd) << k for k in range(6))
    return 64 * thermometer + binary


def test_levels_of_known_codes():
    assert code_path.levels(1023) == [1] * 21
    assert code_path.levels(16) == [0] * 15 + [0, 0, 0, 0, 1, 0]
    assert code_path.levels(440)[:7] == [1, 1, 1, 1, 1, 1, 0]
    with pytest.raises(ValueError):
        code_path.levels(1024)


def test_path_reads_each_code_at_whole_steps():
    lines = code_path.select_sources([1023, 440, 44])
    assert code_of(evaluate(lines, 0.0)) == 1023
    assert code_of(evaluate(lines, 1.0)) == 440
    assert code_of(evaluate(lines, 2.0)) == 44
    # half way from 440 to 44, B2 rises while B4 and the thermometer fall
    middle = evaluate(lines, 1.5)
    assert middle["b2"] == pytest.approx(0.6)
    assert middle["b4"] == pytest.approx(0.6)
    assert middle["t0"] == pytest.approx(0.6)
    assert middle["b3"] == pytest.approx(1.2)


def test_path_the_other_way_round():
    lines = code_path.select_sources([16, 1023])
    assert code_of(evaluate(lines, 0.0)) == 16
    assert code_of(evaluate(lines, 1.0)) == 1023


def test_raw_reading_and_nodesets():
    table = code_path.read_ascii_raw(CASES / "divider_sweep.txt")
    assert table["v(x1.n)"] == [0.0, 0.25, 0.5]
    lines = code_path.nodesets(table, prefix="v(x1.")
    assert lines == ".nodeset v(x1.n)=0.5"
    assert code_path.nodesets(table, point=1, prefix="v(x1.") == ".nodeset v(x1.n)=0.25"
    with pytest.raises(ValueError):
        code_path.nodesets(table)


def test_garbled_raw_fails(tmp_path):
    text = (CASES / "divider_sweep.txt").read_text()
    short = tmp_path / "short.raw"
    short.write_text(text.rsplit("5.000000000000000e-01", 1)[0])
    with pytest.raises(ValueError):
        code_path.read_ascii_raw(short)
    binary = tmp_path / "binary.raw"
    binary.write_text(text.replace("Values:", "Binary:"))
    with pytest.raises(ValueError):
        code_path.read_ascii_raw(binary)
    with pytest.raises(OSError):
        code_path.read_ascii_raw(tmp_path / "missing.raw")
