import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "benches" / "post"))
import hold_settle  # noqa: E402


def table(tau_itune, tau_vds):
    time = np.linspace(0.0, 4e-3, 4001)
    after = np.clip(time - hold_settle.STEP_S, 0.0, None)
    itune = 5e-9 + 107e-9 * np.exp(-after / tau_itune)
    vds = 0.0129 + 0.3 * np.exp(-after / tau_vds)
    return {"time": time, "v(xdut.xg2.a)": 1.0 + vds, "v(xdut.xg2.s)": np.full_like(time, 1.0),
            hold_settle.SIGNALS["itune2"]: itune, hold_settle.SIGNALS["itune1"]: itune,
            hold_settle.SIGNALS["tail2"]: np.full_like(time, 10e-9)}


def test_slowest_signal_sets_the_hold():
    # 0.2 % of the final value: exp(-t / tau) times the step equals 0.002 times the final value
    times = hold_settle.settle_times(table(20e-6, 100e-6))
    assert times["itune2"] == pytest.approx(20e-6 * np.log(107 / 5 / 0.002), abs=2e-6)
    assert times["vds2"] == pytest.approx(100e-6 * np.log(0.3 / 0.0129 / 0.002), abs=2e-6)
    assert max(times.values()) == times["vds2"]
    swapped = hold_settle.settle_times(table(100e-6, 20e-6))
    assert max(swapped.values()) == swapped["itune2"]


def test_unsettled_record_fails():
    with pytest.raises(ValueError):
        hold_settle.settle_times(table(2e-3, 20e-6))
