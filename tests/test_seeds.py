import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import seeds  # noqa: E402

CASES = ROOT / "tests" / "cases" / "seeds"


def test_raw_reading_and_nodesets():
    table = seeds.read_ascii_raw(CASES / "divider_sweep.txt")
    assert table["v(x1.n)"] == [0.0, 0.25, 0.5]
    lines = seeds.nodesets(table, prefix="v(x1.")
    assert lines == ".nodeset v(x1.n)=0.5"
    assert seeds.nodesets(table, point=1, prefix="v(x1.") == ".nodeset v(x1.n)=0.25"
    with pytest.raises(ValueError):
        seeds.nodesets(table)


def test_garbled_raw_fails(tmp_path):
    text = (CASES / "divider_sweep.txt").read_text()
    short = tmp_path / "short.raw"
    short.write_text(text.rsplit("5.000000000000000e-01", 1)[0])
    with pytest.raises(ValueError):
        seeds.read_ascii_raw(short)
    binary = tmp_path / "binary.raw"
    binary.write_text(text.replace("Values:", "Binary:"))
    with pytest.raises(ValueError):
        seeds.read_ascii_raw(binary)
    with pytest.raises(OSError):
        seeds.read_ascii_raw(tmp_path / "missing.raw")
