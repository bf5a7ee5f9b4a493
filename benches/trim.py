#!/usr/bin/env python3
"""Two-code trim of anntune at one corner as the tester runs it, from event-light test-mode counts."""
import math
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent / "lib"))
import settled  # noqa: E402
import spice_run  # noqa: E402
import test_mode  # noqa: E402
import trim_fit  # noqa: E402

TARGETS = (4, 10, 40)


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    fields = spice_run.prepare(folder)

    # COUNT AT 1023
    planned = test_mode.planned_count(settled.planned_f0(trim_fit.CODE_MAX))
    top = test_mode.measure_count(folder, fields, "count_top", planned)
    code_second = trim_fit.second_code(top["count"])

    # COUNT AT THE SECOND CODE
    # The part sits at code 1023 until the tester writes the second code, and the HOLD after START
    # is all the settling that it gets.
    planned = top["count"] * trim_fit.CODE_MAX / code_second
    second = test_mode.measure_count(folder, fields, "count_second", planned, new_code=code_second)
    for label, found in (("top", top), ("second", second)):
        print(f"count_{label} = {found['count']}")
        print(f"t1_{label}_ms = {found['t1'] * 1e3:.5g}")
        print(f"t2_{label}_ms = {found['t2'] * 1e3:.5g}")
    print(f"code_second = {code_second}")

    # FIT
    intercept, slope = trim_fit.fit([(trim_fit.CODE_MAX, top["count"]), (code_second, second["count"])])
    codes = {target: trim_fit.target_code(intercept, slope, target) for target in TARGETS}

    # CORNERS FROM THE STEP RESPONSE
    steps = {}
    for code in sorted({trim_fit.CODE_MAX, code_second, *codes.values()}):
        steps[code] = settled.corner_frequency(folder, fields, code, f"step_{code}")

    errors = []
    for target, code in codes.items():
        corner = steps[code]["f3db"]
        error = trim_fit.error_pct(corner, target)
        errors.append(abs(error))
        print(f"code_{target}hz = {code}")
        print(f"corner_{target}hz = {corner:.5g}")
        print(f"q_{target}hz = {steps[code]['q']:.4g}")
        print(f"error_{target}hz_pct = {error:.4g}")
    print(f"error_pct = {max(errors):.4g}")

    # COUNT AGAINST THE STEP RESPONSE
    for label, code, found in (("top", trim_fit.CODE_MAX, top), ("second", code_second, second)):
        f0_count = trim_fit.F_CLK / (math.pi * found["count"])
        corner = steps[code]["f3db"]
        print(f"f0_count_{label}_hz = {f0_count:.5g}")
        print(f"corner_{label}_hz = {corner:.5g}")
        print(f"count_error_{label}_pct = {trim_fit.error_pct(f0_count, corner):.4g}")
    return 0


if __name__ == "__main__":
    spice_run.guard("trim", main)
