#!/usr/bin/env python3
"""Supply current of the whole filter in filter mode at code 1023 with DIV4 low, from a settled power-up."""
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent / "lib"))
sys.path.insert(0, str(Path(__file__).resolve().parent / "post"))
import settled  # noqa: E402
import settling  # noqa: E402
import spice_run  # noqa: E402

CODE = 1023


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    fields = spice_run.prepare(folder)
    f0 = settled.planned_f0(CODE)
    stop = settled.CELLS_UP_MS * 1e-3 + settled.settle_s(f0)
    window = settled.settle_s(f0) / settled.SETTLE_TIME_CONSTANTS
    text = settled.board(fields, settled.code_sequence([], first=CODE))
    table = settled.transient(folder, fields, "supply", text, settled.state_saves() + ["i(VDD)", "i(VDDD)"],
                              stop, settled.max_step_s(f0), title=f"supply current at code {CODE}")
    settled.check_live(table, settled.CELLS_UP_MS * 1e-3, stop)
    found = settled.check_settled(table, stop - window, stop)
    time = table["time"]
    names = {name.lower(): name for name in table}
    idd = -settling.window_mean(time, table[names["i(vdd)"]], stop - window, stop)
    iddd = -settling.window_mean(time, table[names["i(vddd)"]], stop - window, stop)
    if idd <= 0:
        raise RuntimeError(f"VDD delivers {idd:g} A, the filter draws nothing")
    print(f"idd_ua = {idd * 1e6:.4g}")
    print(f"iddd_na = {iddd * 1e9:.4g}")
    print(f"window_ms = {window * 1e3:.4g}")
    print(f"vout_drift_uv = {found['vout'] * 1e6:.3g}")
    return 0


if __name__ == "__main__":
    spice_run.guard("supply", main)
