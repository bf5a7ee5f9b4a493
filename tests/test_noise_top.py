import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches" / "post"))
import noise_top  # noqa: E402

SAMPLE = """onoise_total = 2.000000e-04
inoise_total = 2.100000e-04
onoise_xdut.xg1.xm1.nsg13_hv_nmos = 5.000000e-05
onoise_xdut.xg2.xm5.nsg13_hv_pmos = 1.200000e-04
onoise_rin = 1.000000e-07
"""


def test_order_largest_first(tmp_path):
    path = tmp_path / "noise_parts.txt"
    path.write_text(SAMPLE)
    ranked = noise_top.largest(noise_top.read_parts(path), 2)
    assert [name for name, _ in ranked] == ["xdut.xg2.xm5.nsg13_hv_pmos", "xdut.xg1.xm1.nsg13_hv_nmos"]


def test_order_does_not_follow_file_order(tmp_path):
    lines = SAMPLE.splitlines()
    path = tmp_path / "noise_parts.txt"
    path.write_text("\n".join([lines[0], lines[1], lines[3], lines[2], lines[4]]) + "\n")
    ranked = noise_top.largest(noise_top.read_parts(path), 1)
    assert ranked[0] == ("xdut.xg2.xm5.nsg13_hv_pmos", pytest.approx(1.2e-4))


def test_total_is_not_a_part(tmp_path):
    path = tmp_path / "noise_parts.txt"
    path.write_text(SAMPLE)
    assert "total" not in noise_top.read_parts(path)


def test_garbled_line_fails(tmp_path):
    path = tmp_path / "noise_parts.txt"
    path.write_text(SAMPLE + "onoise_xdut.xbuf.xm1 = nan\n")
    with pytest.raises(ValueError):
        noise_top.read_parts(path)


def test_missing_file_fails(tmp_path):
    run = subprocess.run([sys.executable, str(ROOT / "benches/post/noise_top.py")],
                         env={"SIGNOFF_DIR": str(tmp_path), "PATH": "/usr/bin:/bin"},
                         capture_output=True, text=True)
    assert run.returncode != 0


def test_names_with_spaces_are_read(tmp_path):
    path = tmp_path / "noise_parts.txt"
    path.write_text(SAMPLE + "inoise_total_n.xdut.xg1.xr1_1.nr1_body 1/f noise = 2.97e-05\n"
                    + "onoise_n.xdut.xg1.xr1_1.nr1_body 1/f noise = 3.0e-04\n")
    ranked = noise_top.largest(noise_top.read_parts(path), 1)
    assert ranked[0] == ("n.xdut.xg1.xr1_1.nr1_body 1/f noise", pytest.approx(3.0e-4))
