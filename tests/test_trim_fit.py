import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches"))
import spice_run  # noqa: E402
import trim_fit  # noqa: E402


def corner(code, div4=0, top=93.0, curvature=0.1, ratio=4.0):
    """A corner frequency law with Gm bending 10% over the code range and DIV4 dividing by ratio."""
    low = top * code / 1023 * (1 - curvature * code / 1023) / (1 - curvature)
    return low / ratio if div4 else low


def count(code, div4=0, **law):
    return round(trim_fit.F_CLK / (math.pi * corner(code, div4, **law)))


def trimmed(**law):
    """Written code, DIV4 level and corner error of each target after the two counts."""
    count_top = count(1023, **law)
    code_2 = trim_fit.second_code(count_top)
    intercept, slope = trim_fit.fit([(1023, count_top, 0), (code_2, count(code_2, 1, **law), 1)])
    found = {}
    for target in (4, 10, 40):
        code, div4 = trim_fit.target_code(intercept, slope, target)
        found[target] = (code, div4, trim_fit.error_pct(corner(code, div4, **law), target))
    return found


# SECOND CODE

def test_second_code_known_answers():
    # 327 counts at code 1023 is 97.3 Hz, so 4 Hz sits near DIV4-low code 42, or 168 with DIV4 high
    assert trim_fit.second_code(327) == 168
    assert trim_fit.second_code(342) == 176
    # the slowest and fastest parts stay inside the usable range
    assert trim_fit.second_code(2000) == 1023
    assert trim_fit.second_code(150) == 77


def test_second_code_rejects_counts_outside_the_window():
    with pytest.raises(ValueError):
        trim_fit.second_code(100)
    with pytest.raises(ValueError):
        trim_fit.second_code(16383)


# FIT

def test_fit_known_answer():
    # 400 with DIV4 high counts as 100: 1/(1000 x 200) = 5e-6 and 1/(100 x 1000) = 1e-5
    intercept, slope = trim_fit.fit([(1000, 200, 0), (400, 1000, 1)])
    assert slope == pytest.approx(-5e-6 / 900, rel=1e-12)
    assert intercept == pytest.approx(1e-5 + 100 * 5e-6 / 900, rel=1e-12)


def test_fit_ignores_point_order():
    points = [(1023, 327, 0), (168, 7958, 1)]
    assert trim_fit.fit(points) == pytest.approx(trim_fit.fit(points[::-1]))


def test_div4_point_counts_a_quarter_of_its_code():
    # the same count read at 400 with DIV4 high and at 100 with DIV4 low is the same point
    assert trim_fit.fit([(1000, 200, 0), (400, 1000, 1)]) == pytest.approx(trim_fit.fit([(1000, 200, 0), (100, 1000, 0)]))
    # taken at face value it lands elsewhere: 1/(400 x 1000) = 2.5e-6 is half of 5e-6
    assert trim_fit.fit([(1000, 200, 0), (400, 1000, 0)])[1] > 0


def test_fit_follows_curvature_sign():
    # counts that rise faster than 1/code at the top mean Gm bends down, so the slope is negative
    bent = trim_fit.fit([(1023, count(1023), 0), (176, count(176, 1), 1)])
    straight = trim_fit.fit([(1023, count(1023, curvature=0.0), 0), (176, count(176, 1, curvature=0.0), 1)])
    assert bent[1] < 0
    assert abs(straight[1]) < abs(bent[1]) / 5


# TARGETS

def test_targets_of_a_linear_part():
    # 100 Hz at code 1023 and an exact ratio of 4: the top of DIV4 high is 25 Hz
    f_clk = trim_fit.F_CLK
    intercept, slope = trim_fit.fit([(1023, f_clk / (math.pi * 100), 0),
                                     (164, f_clk / (math.pi * 100 * 164 / 1023 / 4), 1)])
    assert trim_fit.top_of_div4_high(intercept, slope) == pytest.approx(25.0)
    assert trim_fit.target_code(intercept, slope, 4) == (164, 1)
    assert trim_fit.target_code(intercept, slope, 10) == (409, 1)
    assert trim_fit.target_code(intercept, slope, 40) == (409, 0)
    # either side of the top of DIV4 high
    assert trim_fit.target_code(intercept, slope, 24.9) == (1019, 1)
    assert trim_fit.target_code(intercept, slope, 25.1) == (257, 0)
    assert trim_fit.predicted_f0(intercept, slope, 409, 1) == pytest.approx(10 * 409 / 409.2)


def test_straight_part_trims_to_quantisation():
    for top in (46.7, 99.6, 186.0):
        for target, (code, div4, error) in trimmed(top=top, curvature=0.0).items():
            assert div4 == (target < corner(1023, 1, top=top, curvature=0.0)), (top, target)
            assert abs(error) <= 50.0 / code + 0.1, (top, target, error)


def test_bent_part_known_answers():
    # The fit bends on the DIV4-low scale, while Gm bends with the code actually written, so a
    # target written with DIV4 high far above the measured point takes part of the bend: 40 Hz at
    # code 860 with DIV4 high when the corner at 1023 is 186 Hz and Gm bends 3 % over the range.
    found = trimmed(top=186.0, curvature=0.03)
    assert found[40][:2] == (860, 1)
    assert found[40][2] == pytest.approx(-1.79, abs=0.01)
    assert abs(found[4][2]) < 0.5
    for top in (46.7, 99.6, 123.6):
        for curvature in (-0.03, 0.03):
            assert max(abs(error) for _, _, error in trimmed(top=top, curvature=curvature).values()) < 1.4


def test_ratio_error_moves_the_interpolated_targets():
    exact = trimmed(curvature=0.0)
    off = trimmed(curvature=0.0, ratio=4.04)
    # 4 Hz lies next to the measured DIV4-high point, 10 and 40 Hz take part of the 1 % error
    assert abs(off[4][2]) <= 50.0 / off[4][0] + 0.1
    assert off[40][2] > exact[40][2] + 0.3
    assert max(abs(off[target][2]) for target in (10, 40)) < 1.0


def test_doubled_count_halves_the_corner():
    intercept, slope = trim_fit.fit([(1023, 327, 0), (168, 7958, 1)])
    honest = trim_fit.target_code(intercept, slope, 40)
    intercept, slope = trim_fit.fit([(1023, 654, 0), (168, 15916, 1)])
    doubled = trim_fit.target_code(intercept, slope, 40)
    assert honest[1] == doubled[1] == 0
    assert doubled[0] == pytest.approx(2 * honest[0], rel=0.02)


def test_target_out_of_range():
    # a slow part: 40 Hz needs more than code 1023, and 0.2 Hz less than 16 with DIV4 high
    intercept, slope = trim_fit.fit([(1023, 7000, 0), (1000, 7100, 1)])
    with pytest.raises(ValueError):
        trim_fit.target_code(intercept, slope, 40)
    intercept, slope = trim_fit.fit([(1023, 327, 0), (168, 7958, 1)])
    with pytest.raises(ValueError):
        trim_fit.target_code(intercept, slope, 0.2)
    with pytest.raises(ValueError):
        trim_fit.target_code(intercept, slope, 0)


# GARBLED INPUT

def test_rejected_points():
    with pytest.raises(ValueError):
        trim_fit.fit([(1023, 327, 0), (168, 16383, 1)])
    with pytest.raises(ValueError):
        trim_fit.fit([(1023, 327, 0), (168, 7958)])
    with pytest.raises(ValueError):
        trim_fit.fit([(1023, 327, 0), (168, 7958, 2)])
    with pytest.raises(ValueError):
        trim_fit.fit([(1023, 327, 0), (8, 7958, 1)])
    with pytest.raises(ValueError):
        trim_fit.fit([(1023, 327, 0)])
    # the same code on the DIV4-low scale twice
    with pytest.raises(ValueError):
        trim_fit.fit([(100, 1000, 0), (400, 4000, 1)])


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
