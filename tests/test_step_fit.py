import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches" / "post"))
import step_fit  # noqa: E402

STEP_TIME = 0.01


def record(f0, q, size=0.02, level=2.1, stop=0.06, seed=1):
    """A step response sampled at uneven times, as a transient writes it."""
    rng = np.random.default_rng(seed)
    time = np.unique(np.concatenate([np.linspace(0, stop, 2000), rng.uniform(0, stop, 2000)]))
    return time, level + size * step_fit.unit_step(time - STEP_TIME, f0, q)


def duration(f0, q):
    return 5 * 2 * q / (2 * math.pi * f0)


@pytest.mark.parametrize("f0, q", [(37.0, 0.71), (99.6, 0.713), (180.0, 0.5), (60.0, 1.1)])
def test_known_response_read_within_a_tenth_of_a_percent(f0, q):
    time, value = record(f0, q)
    fit = step_fit.fit_step(time, value, STEP_TIME, duration(f0, q), f0)
    assert fit["f0"] == pytest.approx(f0, rel=1e-3)
    assert fit["q"] == pytest.approx(q, rel=1e-3)
    assert fit["size"] == pytest.approx(0.02, rel=1e-3)
    assert fit["level"] == pytest.approx(2.1, abs=1e-5)


@pytest.mark.parametrize("factor", [0.5, 2.0])
def test_guess_off_by_two_still_finds_the_corner(factor):
    time, value = record(37.0, 0.71)
    fit = step_fit.fit_step(time, value, STEP_TIME, duration(37.0, 0.71), 37.0 * factor)
    assert fit["f0"] == pytest.approx(37.0, rel=1e-3)


def test_twice_the_corner_reads_twice():
    slow_time, slow = record(30.0, 0.71)
    fast_time, fast = record(60.0, 0.71)
    slow_fit = step_fit.fit_step(slow_time, slow, STEP_TIME, duration(30.0, 0.71), 40.0)
    fast_fit = step_fit.fit_step(fast_time, fast, STEP_TIME, duration(30.0, 0.71), 40.0)
    assert fast_fit["f0"] / slow_fit["f0"] == pytest.approx(2.0, rel=2e-3)


def test_twice_the_q_reads_twice():
    low = step_fit.fit_step(*record(50.0, 0.5), STEP_TIME, duration(50.0, 1.0), 50.0)
    high = step_fit.fit_step(*record(50.0, 1.0), STEP_TIME, duration(50.0, 1.0), 50.0)
    assert high["q"] / low["q"] == pytest.approx(2.0, rel=2e-3)


def test_falling_step_keeps_its_sign():
    time, value = record(37.0, 0.71, size=-0.02)
    fit = step_fit.fit_step(time, value, STEP_TIME, duration(37.0, 0.71), 37.0)
    assert fit["size"] == pytest.approx(-0.02, rel=1e-3)
    assert fit["f0"] == pytest.approx(37.0, rel=1e-3)


def test_corner_of_known_filters():
    assert step_fit.corner_3db(10.0, 1 / math.sqrt(2)) == pytest.approx(10.0)
    assert step_fit.corner_3db(10.0, 0.5) == pytest.approx(10.0 * math.sqrt(math.sqrt(2) - 1))
    assert step_fit.corner_3db(10.0, 0.8) > step_fit.corner_3db(10.0, 0.7)


def test_first_order_record_is_refused():
    time = np.linspace(0, 0.06, 3000)
    value = 2.1 + 0.02 * np.where(time > STEP_TIME, 1 - np.exp(-(time - STEP_TIME) / 2e-3), 0)
    value += 0.004 * np.sin(2 * math.pi * 900 * time)
    with pytest.raises(ValueError, match="not a second-order"):
        step_fit.fit_step(time, value, STEP_TIME, 0.04, 80.0)


def test_garbled_and_short_records_fail():
    time, value = record(37.0, 0.71)
    broken = value.copy()
    broken[500] = np.nan
    with pytest.raises(ValueError, match="not finite"):
        step_fit.fit_step(time, broken, STEP_TIME, 0.03, 37.0)
    with pytest.raises(ValueError, match="not inside"):
        step_fit.fit_step(time, value, STEP_TIME, 1.0, 37.0)
    with pytest.raises(ValueError, match="too short"):
        step_fit.fit_step(time[:4], value[:4], 0.0, 1e-6, 37.0)
    with pytest.raises(ValueError, match="does not step|not a second-order"):
        step_fit.fit_step(time, np.full_like(time, 2.1), STEP_TIME, 0.03, 37.0)
