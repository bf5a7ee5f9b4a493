#!/usr/bin/env python3
"""Untrimmed input offset at the 40 Hz and 4 Hz points of the typical corner, one mismatch sample a run.

Each offset is read from a transient that powers up at code 1023 with DIV4 low and then writes the
40 Hz code (DIV4 low) and the 4 Hz code (DIV4 high), after 5 / (zeta omega0) at each, because under
mismatch the DC operating point at code 1023 often did not converge.
"""
import math
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent / "lib"))
sys.path.insert(0, str(Path(__file__).resolve().parent / "post"))
import settled  # noqa: E402
import settling  # noqa: E402
import spice_run  # noqa: E402

ZETA = 1 / math.sqrt(2)
# code, DIV4, its corner in Hz at tt, time written in ms, label; the filter is at code 1023 with
# DIV4 low from the ramp
STEPS = ((410, 0, 40, 3, "40hz"), (164, 1, 4, None, "4hz"))
WINDOW_MS = 10          # the offset is VOUT - VIN averaged over the last 10 ms before the next write
DRIFT_LIMIT_MV = 1      # mean of the window's second half against its first
MAX_STEP = 200e-6       # the ramp ran clean at tt with this step; the records are slow

def schedule():
    """Write time and read window of each code, in ms: each code is read after 5 / (zeta omega0)."""
    plan, now = [], None
    for code, div4, corner_hz, written_ms, label in STEPS:
        start = written_ms if written_ms is not None else now
        settle_ms = 5 / (ZETA * 2 * math.pi * corner_hz) * 1e3
        end = start + settle_ms + WINDOW_MS
        plan.append((code, div4, label, start, end - WINDOW_MS, end))
        now = math.ceil(end)
    return plan


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    fields = spice_run.prepare(folder)
    plan = schedule()
    writes = [(written_ms, code, div4) for code, div4, _, written_ms, _, _ in plan]
    board = settled.board(fields, settled.code_sequence(writes))
    saves = settled.state_saves()
    table = settled.transient(folder, fields, "offset_tran", board, saves, plan[-1][5] * 1e-3, MAX_STEP,
                              title="offset through codes 1023 and 410, then 164 with DIV4 high")
    time = table["time"]
    vos = table["v(vout)"] - table["v(vin)"]
    for code, div4, label, _, start_ms, end_ms in plan:
        state = f"code {code} with DIV4 {'high' if div4 else 'low'}"
        start, end = start_ms * 1e-3, end_ms * 1e-3
        try:
            settled.check_live(table, start, end)
            found = settled.check_settled(table, start, end, vout_limit=float("inf"))
        except RuntimeError as failure:
            raise RuntimeError(f"{state}: {failure}") from None
        offset = settling.window_mean(time, vos, start, end)
        drift = settling.window_drift(time, vos, start, end)
        # Every settled sample with live tails is counted, however large: samples at tt settled
        # up to 0.7 V from VIN, some with VOUT at the rail, and those are offsets of the circuit.
        if abs(drift) > DRIFT_LIMIT_MV * 1e-3:
            raise RuntimeError(f"{state}: VOUT - VIN is {offset * 1e3:.4g} mV and still moved {drift * 1e3:.3g} mV "
                               f"over the window, so it has not settled")
        print(f"vos_{label}_mv = {offset * 1e3:.5g}")
        print(f"drift_{label}_mv = {drift * 1e3:.4g}")
        print(f"vds_drift_{label}_pct = {max(abs(found[cell]) for cell in settled.CELLS) * 100:.3g}")
    return 0


if __name__ == "__main__":
    spice_run.guard("offset", main)
