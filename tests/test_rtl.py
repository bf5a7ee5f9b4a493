import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SOURCES = [ROOT / "rtl" / "anntune_ctrl.sv", ROOT / "tests" / "rtl" / "anntune_ctrl_tb.sv"]

CASES = [
    "ramps_long_short",
    "ramps_short_long",
    "ramps_4hz",
    "error_vin_at_vcm",
    "overflow",
    "filter_mode_no_clock",
    "div4_no_clock",
    "test_falls_clock_stopped",
    "start_before_ready",
]


@pytest.fixture(scope="session")
def bench(tmp_path_factory):
    # A missing simulator fails the tests rather than skipping them.
    for tool in ("iverilog", "vvp"):
        assert shutil.which(tool), f"{tool} not found"
    image = tmp_path_factory.mktemp("rtl") / "anntune_ctrl_tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-o", str(image), *map(str, SOURCES)],
                   check=True, capture_output=True, text=True)
    return image


def run_case(image, name):
    result = subprocess.run(["vvp", "-n", str(image), f"+case={name}"],
                            capture_output=True, text=True, timeout=300)
    return result.stdout


@pytest.mark.parametrize("name", CASES)
def test_case(bench, name):
    log = run_case(bench, name)
    assert f"RESULT PASS {name}" in log, log
    assert "FAIL" not in log, log


def test_unknown_case_fails(bench):
    log = run_case(bench, "no_such_case")
    assert "RESULT FAIL no_such_case" in log, log
