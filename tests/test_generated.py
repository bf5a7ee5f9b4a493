import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def test_gm_cell_matches_its_generator(tmp_path):
    written = tmp_path / "gm_cell.sp"
    subprocess.run([sys.executable, str(ROOT / "cells" / "gm_cell_gen.py"), str(written)], check=True)
    assert written.read_text() == (ROOT / "cells" / "gm_cell.sp").read_text()
