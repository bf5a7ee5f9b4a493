#!/usr/bin/env python3
"""Two-count trim of anntune at one corner as the tester runs it, from event-light test-mode counts."""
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


def state_name(code, div4):
    return f"{code}_div4" if div4 else f"{code}"


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    fields = spice_run.prepare(folder)

    # COUNT AT 1023, DIV4 LOW
    planned = test_mode.planned_count(settled.planned_f0(trim_fit.CODE_MAX))
    top = test_mode.measure_count(folder, fields, "count_top", planned)
    code_second = trim_fit.second_code(top["count"])

    # COUNT AT THE SECOND CODE, DIV4 HIGH
    # The part sits at code 1023 with DIV4 low until the tester writes the second code and DIV4,
    # and the HOLD after START is all the settling that it gets.
    planned = top["count"] * trim_fit.CODE_MAX / trim_fit.scaled_code(code_second, 1)
    second = test_mode.measure_count(folder, fields, "count_second", planned, new_code=code_second, new_div4=1)
    for label, found in (("top", top), ("second", second)):
        print(f"count_{label} = {found['count']}")
        print(f"t1_{label}_ms = {found['t1'] * 1e3:.5g}")
        print(f"t2_{label}_ms = {found['t2'] * 1e3:.5g}")
    print(f"code_second = {code_second}")

    # FIT ON THE DIV4-LOW SCALE
    points = [(trim_fit.CODE_MAX, top["count"], 0), (code_second, second["count"], 1)]
    intercept, slope = trim_fit.fit(points)
    written = {target: trim_fit.target_code(intercept, slope, target) for target in TARGETS}
    print(f"f0_top_div4_line_hz = {trim_fit.top_of_div4_high(intercept, slope):.5g}")

    # CORNERS FROM THE STEP RESPONSE
    # Each wait is planned from the corner that the line predicts, since the linear plan of settled.py
    # knows nothing of the fit.
    steps = {}
    for code, div4 in sorted({(trim_fit.CODE_MAX, 0), (code_second, 1), *written.values()}):
        guess = settled.PLAN_MARGIN * trim_fit.predicted_f0(intercept, slope, code, div4)
        steps[(code, div4)] = settled.corner_frequency(folder, fields, code, f"step_{state_name(code, div4)}",
                                                       f0_guess=guess, div4=div4)

    errors = []
    for target, (code, div4) in written.items():
        corner = steps[(code, div4)]["f3db"]
        error = trim_fit.error_pct(corner, target)
        errors.append(abs(error))
        print(f"code_{target}hz = {code}")
        print(f"div4_{target}hz = {div4}")
        print(f"corner_{target}hz = {corner:.5g}")
        print(f"q_{target}hz = {steps[(code, div4)]['q']:.4g}")
        print(f"error_{target}hz_pct = {error:.4g}")
    print(f"error_pct = {max(errors):.4g}")

    # CORNER AGAINST THE COUNT'S LINE AT THE WRITTEN CODES
    for target, (code, div4) in written.items():
        f0_line = trim_fit.predicted_f0(intercept, slope, code, div4)
        corner = steps[(code, div4)]["f3db"]
        print(f"f0_line_{target}hz = {f0_line:.5g}")
        print(f"corner_line_error_{target}hz_pct = {trim_fit.error_pct(corner, f0_line):.4g}")

    # COUNT AGAINST THE STEP RESPONSE
    for label, state, found in (("top", (trim_fit.CODE_MAX, 0), top), ("second", (code_second, 1), second)):
        f0_count = trim_fit.F_CLK / (math.pi * found["count"])
        corner = steps[state]["f3db"]
        print(f"f0_count_{label}_hz = {f0_count:.5g}")
        print(f"corner_{label}_hz = {corner:.5g}")
        print(f"count_error_{label}_pct = {trim_fit.error_pct(f0_count, corner):.4g}")
    return 0


if __name__ == "__main__":
    spice_run.guard("trim", main)
