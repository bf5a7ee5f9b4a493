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


# TRANSIENT OPERATING POINTS ASKED FOR BY THE BENCH

def test_requested_transient_op_passes():
    converged.check_log(CASES / "requested.log")
    text = (CASES / "requested.log").read_text()
    assert converged.requested_lengths(text) == [2e-3, 50e-3]
    assert converged.count_unrequested(text) == 0


def test_stepping_before_requested_op_fails():
    with pytest.raises(ValueError, match="4 fallback"):
        converged.check_log(CASES / "requested_after_gmin.log")


def test_stepping_voids_only_later_ops():
    text = (CASES / "requested.log").read_text()
    third = text.index(converged.FALLBACK, text.index("transient_op_16_s"))
    text = text[:third] + "Warning: source stepping failed\n" + text[third:]
    assert converged.count_unrequested(text) == 2


def test_fallback_without_request_fails(tmp_path):
    text = (CASES / "requested.log").read_text()
    text = "\n".join(line for line in text.splitlines() if not line.startswith("transient_op_"))
    (tmp_path / "run.log").write_text(text)
    with pytest.raises(ValueError, match="4 fallback"):
        converged.check_log(tmp_path / "run.log")


def test_unfinished_requested_op_fails(tmp_path):
    text = (CASES / "requested.log").read_text()
    last = text.rindex(converged.FINISHED)
    (tmp_path / "run.log").write_text(text[:last] + text[last + len(converged.FINISHED):])
    with pytest.raises(ValueError, match="1 fallback"):
        converged.check_log(tmp_path / "run.log")


def test_stop_in_requested_run_fails(tmp_path):
    text = (CASES / "requested.log").read_text() + (CASES / "stopped.log").read_text()
    (tmp_path / "run.log").write_text(text)
    with pytest.raises(ValueError, match="0 fallback operating points, 1 stopped"):
        converged.check_log(tmp_path / "run.log")


@pytest.mark.parametrize("length", ["0", "-2e-3", "2ms", "nan"])
def test_bad_request_length_fails(tmp_path, length):
    text = (CASES / "requested.log").read_text().replace("transient_op_16_s = 50e-3", f"transient_op_16_s = {length}")
    (tmp_path / "run.log").write_text(text)
    with pytest.raises(ValueError, match="transient operating point length"):
        converged.check_log(tmp_path / "run.log")


def test_missing_and_empty_logs_fail(tmp_path):
    with pytest.raises(OSError):
        converged.check_log(tmp_path / "run.log")
    (tmp_path / "run.log").write_text("\n")
    with pytest.raises(ValueError, match="empty"):
        converged.check_log(tmp_path / "run.log")


def test_command_exit_codes(tmp_path):
    script = ROOT / "benches" / "post" / "converged.py"
    cases = (("clean.log", 0), ("requested.log", 0), ("fallback.log", 1),
             ("requested_after_gmin.log", 1), ("missing.log", 1))
    for name, code in cases:
        result = subprocess.run([sys.executable, str(script), "--log", name], cwd=tmp_path,
                                env={"SIGNOFF_DIR": str(CASES)}, capture_output=True, text=True)
        assert result.returncode == code, (name, result.stderr)
