import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches" / "post"))
import thd  # noqa: E402


def write_wave(path, time, value):
    path.write_text("".join(f" {t:.9e} {v:.9e}\n" for t, v in zip(time, value)))


def sine(third=0.0, second=0.0, frequency=10.0, span=0.2, points=4000, jitter=False):
    time = np.linspace(0.0, span, points)
    if jitter:
        time = time + np.r_[0, np.random.default_rng(1).uniform(0, 0.3, points - 2), 0] * (span / points)
    phase = 2 * np.pi * frequency * time
    value = 2.1 + 0.3 * np.sin(phase) + 0.3 * third * np.sin(3 * phase + 0.4) + 0.3 * second * np.cos(2 * phase)
    return time, value


def test_known_third_harmonic():
    time, value = sine(third=0.01)
    result, fundamental = thd.thd_percent(time, value, 10.0)
    assert result == pytest.approx(1.0, rel=0.01)
    assert fundamental == pytest.approx(0.3, rel=0.01)


def test_two_harmonics_add_in_power():
    time, value = sine(third=0.006, second=0.008, jitter=True)
    assert thd.thd_percent(time, value, 10.0)[0] == pytest.approx(1.0, rel=0.02)


def test_pure_sine_is_clean():
    time, value = sine()
    assert thd.thd_percent(time, value, 10.0)[0] < 0.01


def test_wrong_fundamental_is_not_the_answer():
    # at half the frequency the tone sits on the second harmonic, so the figure must move far away
    time, value = sine(third=0.01)
    assert abs(thd.thd_percent(time, value, 5.0)[0] - 1.0) > 0.5


def test_short_record_fails():
    time, value = sine(span=0.05, points=200)
    with pytest.raises(ValueError):
        thd.thd_percent(time, value, 10.0)


def test_command_prints_figure(tmp_path):
    time, value = sine(third=0.02)
    write_wave(tmp_path / "thd_vout.txt", time, value)
    run = subprocess.run([sys.executable, str(ROOT / "benches/post/thd.py")], cwd=ROOT,
                         env={"SIGNOFF_DIR": str(tmp_path), "PATH": "/usr/bin:/bin"},
                         capture_output=True, text=True)
    assert run.returncode == 0
    figure = float(run.stdout.split("thd_pct = ")[1].split()[0])
    assert figure == pytest.approx(2.0, rel=0.01)


def test_missing_file_fails(tmp_path):
    run = subprocess.run([sys.executable, str(ROOT / "benches/post/thd.py")], cwd=ROOT,
                         env={"SIGNOFF_DIR": str(tmp_path), "PATH": "/usr/bin:/bin"},
                         capture_output=True, text=True)
    assert run.returncode != 0
    assert "thd_pct" not in run.stdout


def test_garbled_file_fails(tmp_path):
    (tmp_path / "thd_vout.txt").write_text(" 0.0 2.1\n 1e-3 nonsense\n")
    with pytest.raises(ValueError):
        thd.read_wrdata(tmp_path / "thd_vout.txt")


def test_time_going_backwards_fails(tmp_path):
    time, value = sine()
    write_wave(tmp_path / "thd_vout.txt", time[::-1], value)
    with pytest.raises(ValueError):
        thd.read_wrdata(tmp_path / "thd_vout.txt")


def test_drift_of_a_rising_mean_has_its_sign_and_size():
    time, value = sine()
    # 10 mV/s of drift moves the mean by 1 mV from one 0.1 s period to the next
    assert thd.period_drift(time, value + 0.01 * time, 10.0) == pytest.approx(1e-3, rel=0.02)
    assert thd.period_drift(time, value - 0.01 * time, 10.0) == pytest.approx(-1e-3, rel=0.02)
    assert abs(thd.period_drift(time, value, 10.0)) < 1e-5


def test_drift_needs_two_periods():
    time, value = sine(span=0.15, points=3000)
    with pytest.raises(ValueError):
        thd.period_drift(time, value, 10.0)
