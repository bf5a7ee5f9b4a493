#!/usr/bin/env python3
"""Settling of G2 after the code step of the HOLD bench, to 0.2 % of the final values."""
import argparse
import os
import sys

import numpy as np

import converged
import settling

STEP_S = 100e-6       # the code step of benches/long/hold.sp
BAND = 0.002
SIGNALS = {
    "itune2": "@n.xdut.xg2.xm13.nsg13_hv_pmos[ids]",
    "itune1": "@n.xdut.xg1.xm13.nsg13_hv_pmos[ids]",
    "tail2": "@n.xdut.xg2.xm29.nsg13_hv_nmos[ids]",
}


def settle_times(table):
    """Time after the step at which each signal, and G2's VDS, stays within BAND of its last value."""
    time = table["time"]
    traces = {name: table[column] for name, column in SIGNALS.items()}
    traces["vds2"] = table["v(xdut.xg2.a)"] - table["v(xdut.xg2.s)"]
    for name, trace in traces.items():
        # the last value stands for the final one only if the last tenth of the record is flat
        tail = trace[time >= 0.9 * time[-1]]
        if np.ptp(tail) > BAND / 2 * abs(trace[-1]):
            raise ValueError(f"{name} still moves at the end of the record")
    return {name: settling.settle_time(time, trace, trace[-1], BAND) - STEP_S for name, trace in traces.items()}


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--file", default="hold_settle.txt")
    args = parser.parse_args()
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        converged.check_log(os.path.join(folder, "run.log"))
        times = settle_times(settling.read_table(os.path.join(folder, args.file)))
    except (OSError, ValueError) as error:
        print(f"hold_settle: {error}", file=sys.stderr)
        return 1
    for name, value in times.items():
        print(f"settle_{name}_us = {value * 1e6:.4g}")
    print(f"hold_settle_us = {max(times.values()) * 1e6:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
