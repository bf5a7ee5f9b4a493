import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import spice_run  # noqa: E402
import trim_fit  # noqa: E402


def corner(code, top=93.0, curvature=0.1):
    """A corner frequency law with Gm bending 10% over the code range."""
    return top * code / 1023 * (1 - curvature * code / 1023) / (1 - curvature)


def count(code, **law):
    return round(trim_fit.F_CLK / (math.pi * corner(code, **law)))


def trimmed_errors(**law):
    count_top = count(1023, **law)
    code_2 = trim_fit.second_code(count_top)
    intercept, slope = trim_fit.fit([(1023, count_top), (code_2, count(code_2, **law))])
    return {target: trim_fit.error_pct(corner(trim_fit.target_code(intercept, slope, target), **law), target)
            for target in (4, 10, 40)}


def test_second_code_at_typical():
    # 93 Hz at 1023 gives 342 counts, and 4 Hz sits near code 44
    assert trim_fit.second_code(342) == 44


def test_trim_lands_within_quantisation():
    for law in ({}, {"top": 168.0}, {"top": 44.0, "curvature": 0.15}):
        errors = trimmed_errors(**law)
        for target, error in errors.items():
            step = 100.0 / trim_fit.target_code(*trim_fit.fit(
                [(1023, count(1023, **law)), (trim_fit.second_code(count(1023, **law)),
                                               count(trim_fit.second_code(count(1023, **law)), **law))]), target)
            assert abs(error) <= step + 0.3, (law, target, error)


def test_fit_ignores_point_order():
    points = [(1023, 342), (44, 7950)]
    assert trim_fit.fit(points) == pytest.approx(trim_fit.fit(points[::-1]))


def test_fit_follows_curvature_sign():
    # counts that rise faster than 1/code at the top mean Gm bends down, so the slope is negative
    bent = trim_fit.fit([(1023, count(1023, curvature=0.1)), (44, count(44, curvature=0.1))])
    straight = trim_fit.fit([(1023, count(1023, curvature=0.0)), (44, count(44, curvature=0.0))])
    assert bent[1] < 0
    assert abs(straight[1]) < abs(bent[1]) / 5


def test_doubled_count_halves_the_corner():
    intercept, slope = trim_fit.fit([(1023, 342), (44, 7958)])
    honest = trim_fit.target_code(intercept, slope, 10)
    intercept, slope = trim_fit.fit([(1023, 684), (44, 15916)])
    assert trim_fit.target_code(intercept, slope, 10) == pytest.approx(2 * honest, rel=0.02)


def test_rejected_counts():
    with pytest.raises(ValueError):
        trim_fit.second_code(100)
    with pytest.raises(ValueError):
        trim_fit.fit([(1023, 342), (44, 16383)])
    with pytest.raises(ValueError):
        trim_fit.fit([(44, 342), (44, 7958)])


def test_target_out_of_range():
    intercept, slope = trim_fit.fit([(1023, 7000), (1000, 7100)])
    with pytest.raises(ValueError):
        trim_fit.target_code(intercept, slope, 40)


def test_read_figures():
    text = "junk line\ncount_top = 342\n  count_second = 7.958e3\n"
    assert spice_run.read_figures(text, ["count_top", "count_second"]) == {"count_top": 342, "count_second": 7958}


def test_read_figures_missing_or_garbled():
    with pytest.raises(ValueError):
        spice_run.read_figures("count_top = 342\n", ["count_top", "count_second"])
    with pytest.raises(ValueError):
        spice_run.read_figures("count_top = 3x2\ncount_second = 1\n", ["count_top", "count_second"])
    with pytest.raises(ValueError):
        spice_run.read_figures("count_top = 342\ncount_top = 343\n", ["count_top"])
