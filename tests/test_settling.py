import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches" / "post"))
import settling  # noqa: E402

TIME = np.linspace(0.0, 10e-3, 2001)


def test_settle_of_known_exponential():
    # 1 - exp(-t / tau) enters 2 % of 1 at tau ln 50
    tau = 0.5e-3
    value = 1.0 - np.exp(-TIME / tau)
    assert settling.settle_time(TIME, value, 1.0, 0.02) == pytest.approx(tau * np.log(50), abs=10e-6)
    assert settling.settle_time(TIME, value, 1.0, 0.05) == pytest.approx(tau * np.log(20), abs=10e-6)


def test_settle_sees_a_late_excursion():
    value = np.ones_like(TIME)
    value[TIME > 7e-3] = 1.2
    value[TIME > 8e-3] = 1.0
    assert settling.settle_time(TIME, value, 1.0, 0.05) == pytest.approx(8e-3, abs=10e-6)


def test_settle_fails_when_never_settled_or_zero():
    value = 1.0 - np.exp(-TIME / 20e-3)
    with pytest.raises(ValueError, match="end of the record"):
        settling.settle_time(TIME, value, 1.0, 0.02)
    with pytest.raises(ValueError, match="zero"):
        settling.settle_time(TIME, value, 0.0, 0.02)


def test_rising_crossing_and_falling_edge():
    ramp = TIME / 1e-3
    assert settling.rising_crossing(TIME, ramp, 0.9) == pytest.approx(0.9e-3, rel=1e-6)
    falling = 3.0 - ramp
    with pytest.raises(ValueError):
        settling.rising_crossing(TIME, falling, 1.5)
    pulse = np.where((TIME > 2e-3) & (TIME < 3e-3), 1.0, 0.0)
    with pytest.raises(ValueError):
        settling.rising_crossing(TIME, pulse, 0.5, after=3e-3)
    assert settling.rising_crossing(TIME, pulse, 0.5) == pytest.approx(2e-3, abs=10e-6)


def test_step_sign_and_size():
    value = np.where(TIME < 4e-3, 2.100, 2.103)
    assert settling.step_across(TIME, value, 4e-3, 50e-6, 200e-6) == pytest.approx(3e-3, abs=1e-9)
    assert settling.step_across(TIME, -value, 4e-3, 50e-6, 200e-6) == pytest.approx(-3e-3, abs=1e-9)
    with pytest.raises(ValueError, match="outside"):
        settling.step_across(TIME, value, 9.9e-3, 50e-6, 200e-6)


def test_read_table(tmp_path):
    good = tmp_path / "good.txt"
    good.write_text(" time v(vdd)\n" + "".join(f" {t:e} {2 * t:e}\n" for t in np.linspace(0, 1, 5)))
    table = settling.read_table(good)
    assert table["v(vdd)"][-1] == pytest.approx(2.0)
    garbled = tmp_path / "garbled.txt"
    garbled.write_text(" time v(vdd)\n 0 1\n 1 x\n 2 3\n 3 4\n")
    with pytest.raises(ValueError, match="not a number"):
        settling.read_table(garbled)
    short = tmp_path / "short.txt"
    short.write_text(" time v(vdd)\n 0 1 5\n")
    with pytest.raises(ValueError):
        settling.read_table(short)
    with pytest.raises(OSError):
        settling.read_table(tmp_path / "missing.txt")


def test_window_mean_and_drift_of_a_ramp():
    time = np.r_[np.linspace(0.0, 1.0, 11), np.linspace(1.001, 2.0, 1000)]
    value = 3.0 + 2.0 * time
    # the mean of the ramp over [0.5, 1.5] is its middle value, whatever the uneven steps
    assert settling.window_mean(time, value, 0.5, 1.5) == pytest.approx(5.0, rel=1e-3)
    # halves of 0.5 s apart differ by 2 x 0.5 = 1, with the sign of the slope
    assert settling.window_drift(time, value, 0.5, 1.5) == pytest.approx(1.0, rel=1e-3)
    assert settling.window_drift(time, -value, 0.5, 1.5) == pytest.approx(-1.0, rel=1e-3)


def test_window_outside_the_record_fails():
    time = np.linspace(0.0, 1.0, 11)
    with pytest.raises(ValueError):
        settling.window_mean(time, time, 0.5, 1.5)
    with pytest.raises(ValueError):
        settling.window_mean(time, time, 0.6, 0.4)
