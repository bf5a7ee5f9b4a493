#!/usr/bin/env python3
"""Two-code trim of anntune at one corner, as the production tester runs it, then .ac at the trimmed codes."""
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import function  # noqa: E402
import trim_fit  # noqa: E402

TARGETS = (4, 10, 40)
TOP_STOP_MS = 22       # START at 3 ms, two HOLDs of 5 ms and two ramps of 3.6 ms at the slowest corner
SECOND_STOP_MS = 100   # the same with two ramps of 41.6 ms (4 Hz, 4 % slow), with margin
CHANGE_US = 3000       # the tester writes the second code here, and pulses START 100 us later


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    fields = function.spice_run.prepare(folder)

    # COUNT AT 1023
    count_top = function.measure_count(folder, fields, "trim_top", trim_fit.CODE_MAX, TOP_STOP_MS)
    code_second = trim_fit.second_code(count_top)

    # COUNT AT THE SECOND CODE
    # The part sits at code 1023 until the tester writes the second code, so the HOLD that follows
    # START must cover the settling of the tuning mirrors and the VDS loops after the step.
    count_second = function.measure_count(folder, fields, "trim_second", trim_fit.CODE_MAX, SECOND_STOP_MS,
                                          new_code=code_second, change_us=CHANGE_US,
                                          start_us=CHANGE_US + 100)
    print(f"count_top = {count_top}")
    print(f"code_second = {code_second}")
    print(f"count_second = {count_second}")

    # FIT AND TRIMMED CORNERS
    intercept, slope = trim_fit.fit([(trim_fit.CODE_MAX, count_top), (code_second, count_second)])
    codes = [trim_fit.target_code(intercept, slope, target) for target in TARGETS]
    # A path of 50 points to the 10 Hz code (97) fell back at 23 of them at tt, so these take 200.
    corners = function.ac_corners(folder, fields, "trim_ac", codes, step=0.005)
    errors = []
    for target, code, corner in zip(TARGETS, codes, corners):
        error = trim_fit.error_pct(corner, target)
        errors.append(abs(error))
        print(f"code_{target}hz = {code}")
        print(f"corner_{target}hz = {corner:.5g}")
        print(f"error_{target}hz_pct = {error:.4g}")
    print(f"error_pct = {max(errors):.4g}")
    return 0


if __name__ == "__main__":
    function.spice_run.guard("trim", main)
