#!/usr/bin/env python3
"""THD of a periodic waveform written by ngspice's wrdata (time, value columns)."""
import argparse
import os
import sys

import numpy as np


def read_wrdata(path):
    """Return time and value arrays, failing on anything that is not two numeric columns."""
    times, values = [], []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            fields = line.split()
            if not fields:
                continue
            if len(fields) < 2:
                raise ValueError(f"{path}:{number}: expected time and value, got {line.strip()!r}")
            try:
                times.append(float(fields[0]))
                values.append(float(fields[1]))
            except ValueError:
                raise ValueError(f"{path}:{number}: not a number: {line.strip()!r}") from None
    if len(times) < 16:
        raise ValueError(f"{path}: only {len(times)} samples")
    time = np.array(times)
    if np.any(np.diff(time) <= 0):
        raise ValueError(f"{path}: time does not increase")
    return time, np.array(values)


def thd_percent(time, value, frequency, harmonics=9, points_per_period=256):
    """THD over the last whole periods, harmonics 2 to N against the fundamental."""
    period = 1.0 / frequency
    periods = int(np.floor((time[-1] - time[0]) / period + 1e-9))
    if periods < 1:
        raise ValueError("record shorter than one period")
    start = time[-1] - periods * period
    samples = periods * points_per_period
    grid = start + np.arange(samples) * (periods * period / samples)
    uniform = np.interp(grid, time, value)
    spectrum = np.abs(np.fft.rfft(uniform - uniform.mean())) / samples * 2
    fundamental = spectrum[periods]
    if fundamental <= 0:
        raise ValueError("no fundamental")
    distortion = spectrum[[periods * k for k in range(2, harmonics + 1)]]
    return 100.0 * np.sqrt(np.sum(distortion ** 2)) / fundamental, fundamental


def period_drift(time, value, frequency, points_per_period=256):
    """Mean over the last whole period minus the mean over the one before it."""
    period = 1.0 / frequency
    if time[-1] - time[0] < 2 * period * (1 - 1e-9):
        raise ValueError("record shorter than two periods")
    means = []
    for end in (time[-1] - period, time[-1]):
        grid = end - period + np.arange(points_per_period) * (period / points_per_period)
        means.append(np.interp(grid, time, value).mean())
    return means[1] - means[0]


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--file", default="thd_vout.txt")
    parser.add_argument("--frequency", type=float, default=10.0)
    args = parser.parse_args()
    path = os.path.join(os.environ.get("SIGNOFF_DIR", "."), args.file)
    try:
        time, value = read_wrdata(path)
        thd, fundamental = thd_percent(time, value, args.frequency)
    except (OSError, ValueError) as error:
        print(f"thd: {error}", file=sys.stderr)
        return 1
    print(f"thd_pct = {thd:.5g}")
    print(f"thd_fundamental_mv = {fundamental * 1e3:.5g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
