#!/usr/bin/env python3
"""Two-count trim of anntune at one corner with the logic in d_cosim, the long record of the trim bench."""
import math
import os
import sys
from pathlib import Path

BENCHES = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(BENCHES))
sys.path.insert(0, str(BENCHES / "lib"))
import function  # noqa: E402
import settled  # noqa: E402
import trim_fit  # noqa: E402

TARGETS = (4, 10, 40)
TOP_STOP_MS = 22       # START at 3 ms, two HOLDs of 5 ms and two ramps of 3.6 ms at the slowest corner
SECOND_STOP_MS = 100   # the same with two ramps of 41.6 ms (4 Hz, 4 % slow), with margin
CHANGE_US = 3000       # the tester writes the second code here, and pulses START 100 us later


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    fields = function.spice_run.prepare(folder)

    # COUNT AT 1023, DIV4 LOW
    count_top = function.measure_count(folder, fields, "trim_top", trim_fit.CODE_MAX, TOP_STOP_MS)
    code_second = trim_fit.second_code(count_top)

    # COUNT AT THE SECOND CODE, DIV4 HIGH
    # The part sits at code 1023 with DIV4 low until the tester writes the second code and DIV4, so
    # the HOLD that follows START must cover the settling of the tuning mirrors and the VDS loops.
    count_second = function.measure_count(folder, fields, "trim_second", trim_fit.CODE_MAX, SECOND_STOP_MS,
                                          new_code=code_second, change_us=CHANGE_US,
                                          start_us=CHANGE_US + 100, new_div4=1)
    print(f"count_top = {count_top}")
    print(f"code_second = {code_second}")
    print(f"count_second = {count_second}")

    # FIT ON THE DIV4-LOW SCALE
    intercept, slope = trim_fit.fit([(trim_fit.CODE_MAX, count_top, 0), (code_second, count_second, 1)])
    written = {target: trim_fit.target_code(intercept, slope, target) for target in TARGETS}

    # CORNERS FROM THE STEP RESPONSE
    steps = {}
    for code, div4 in sorted({(trim_fit.CODE_MAX, 0), (code_second, 1), *written.values()}):
        guess = settled.PLAN_MARGIN * trim_fit.predicted_f0(intercept, slope, code, div4)
        steps[(code, div4)] = settled.corner_frequency(folder, fields, code, f"step_{code}_{div4}",
                                                       f0_guess=guess, div4=div4)
    errors = []
    for target, (code, div4) in written.items():
        corner = steps[(code, div4)]["f3db"]
        error = trim_fit.error_pct(corner, target)
        errors.append(abs(error))
        print(f"code_{target}hz = {code}")
        print(f"div4_{target}hz = {div4}")
        print(f"corner_{target}hz = {corner:.5g}")
        print(f"error_{target}hz_pct = {error:.4g}")
    print(f"error_pct = {max(errors):.4g}")

    # COUNT AGAINST THE STEP RESPONSE
    measured = (("top", (trim_fit.CODE_MAX, 0), count_top), ("second", (code_second, 1), count_second))
    for label, state, count in measured:
        f0_count = trim_fit.F_CLK / (math.pi * count)
        print(f"f0_count_{label}_hz = {f0_count:.5g}")
        print(f"corner_{label}_hz = {steps[state]['f3db']:.5g}")
        print(f"count_error_{label}_pct = {trim_fit.error_pct(f0_count, steps[state]['f3db']):.4g}")
    return 0


if __name__ == "__main__":
    function.spice_run.guard("trim", main)
