import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))
import merge_fingers  # noqa: E402

CASES = ROOT / "tests" / "cases" / "merge"


def merged(names=None):
    lines = (CASES / "fingers.spice").read_text().splitlines()
    out, counts = merge_fingers.merge(lines, names=names)
    return out, counts


def words_of(out, name):
    line = next(line for line in out if line.split()[0] == name)
    words = line.split()
    return words, dict(word.split("=") for word in words[6:])


def test_three_fingers_become_one_device():
    out, counts = merged()
    assert counts["mos_in"] == 4 and counts["mos_out"] == 2
    words, values = words_of(out, "X0")
    assert words[1:5] == ["A", "G", "S", "VSS"]
    assert float(values["w"]) == pytest.approx(3e-6)
    assert values["ng"] == "3"


def test_areas_follow_the_drain_of_each_finger():
    out, _ = merged()
    _, values = words_of(out, "X0")
    # X1 is drawn with S as its drain, so its 0.2p drain area belongs to the source side
    assert float(values["ad"]) == pytest.approx(0.3e-12)
    assert float(values["as"]) == pytest.approx(0.6e-12)
    assert float(values["pd"]) == pytest.approx(3e-6)
    assert float(values["ps"]) == pytest.approx(6e-6)


def test_other_width_stays_apart():
    out, _ = merged()
    _, values = words_of(out, "X3")
    assert float(values["w"]) == pytest.approx(2e-6)
    assert values["ng"] == "1"


def test_parallel_couplings_add_and_small_ones_go():
    out, counts = merged()
    caps = [line.split() for line in out if line.startswith("C")]
    assert len(caps) == 1
    assert float(caps[0][3]) == pytest.approx(5e-15)
    assert counts["farad_in"] == pytest.approx(5.05e-15)
    assert any(line.startswith("Rfloat0") for line in out)


def test_schematic_names_both_ways_round():
    names = merge_fingers.schematic_names((CASES / "schematic.sp").read_text().splitlines(), "cell")
    out, _ = merged(names)
    assert [line.split()[0] for line in out if "sg13_hv" in line] == ["XMAIN", "XSIDE"]


def test_garbled_and_missing_inputs_fail(tmp_path):
    script = ROOT / "layout" / "merge_fingers.py"
    for source in (CASES / "garbled.spice", tmp_path / "missing.spice"):
        result = subprocess.run([sys.executable, str(script), str(source), str(tmp_path / "out.spice")],
                                capture_output=True, text=True)
        assert result.returncode != 0
        assert "merge_fingers:" in result.stderr
