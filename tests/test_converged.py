import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches" / "post"))
import converged  # noqa: E402

CASES = ROOT / "tests" / "cases" / "converged"


def test_clean_log_passes():
    converged.check_log(CASES / "clean.log")


def test_fallback_fails():
    with pytest.raises(ValueError, match="1 fallback"):
        converged.check_log(CASES / "fallback.log")


def test_stopped_transient_fails():
    with pytest.raises(ValueError, match="1 stopped"):
        converged.check_log(CASES / "stopped.log")


def test_counts_each_fallback():
    text = (CASES / "fallback.log").read_text() * 3
    assert converged.count_failures(text) == (3, 0)


def test_missing_and_empty_logs_fail(tmp_path):
    with pytest.raises(OSError):
        converged.check_log(tmp_path / "run.log")
    (tmp_path / "run.log").write_text("\n")
    with pytest.raises(ValueError, match="empty"):
        converged.check_log(tmp_path / "run.log")


def test_command_exit_codes(tmp_path):
    script = ROOT / "benches" / "post" / "converged.py"
    for name, code in (("clean.log", 0), ("fallback.log", 1), ("missing.log", 1)):
        result = subprocess.run([sys.executable, str(script), "--log", name], cwd=tmp_path,
                                env={"SIGNOFF_DIR": str(CASES)}, capture_output=True, text=True)
        assert result.returncode == code, (name, result.stderr)
