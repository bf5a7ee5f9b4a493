#!/usr/bin/env python3
"""THD of VOUT at 300 mV peak and 10 Hz, with the corner set to the code nearest 40 Hz (DIV4 low).

The sine runs at the end of a transient that powers up at code 1023 and then writes the 40 Hz code.
With --swing it runs at 400 mV peak and half the corner at code 1023 instead, the widest input
against the common-mode floor.
"""
import argparse
import math
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent / "lib"))
sys.path.insert(0, str(Path(__file__).resolve().parent / "post"))
import settled  # noqa: E402
import spice_run  # noqa: E402
import thd  # noqa: E402

TARGET_HZ = 40
FREQUENCY = 10
AMPLITUDE = 0.3
WRITE_MS = 3          # the code nearest 40 Hz, after READY and the VDS loops at code 1023
# The sine starts 5 / (zeta omega0) at 40 Hz after the write, and the record starts 100 ms later,
# 3.5 times that settling time again for the sine's own start.
SINE_MS = WRITE_MS + math.ceil(5 / (2 * math.pi * TARGET_HZ / math.sqrt(2)) * 1e3)
RECORD_START_MS = SINE_MS + 100
RECORD_MS = 220       # two whole periods, with the first saved step inside
DRIFT_MV = 1          # VOUT's mean may move this much from the first period to the second

SWING_AMPLITUDE = 0.4

DECK = """anntune distortion at {amplitude_mv:g} mV peak and {frequency:.4g} Hz, code {code}
{board}
* The ramp passes through weak inversion everywhere, where the default truncation tolerance takes
* steps that Newton cannot follow.
.option trtol=1

.control
set num_threads=1
save v(vout) {tails}
tran 20u {stop}m {record}m 50u uic
let alive = (minimum(@n.xdut.xg1.xm29.nsg13_hv_nmos[ids]) gt 0.1n) * (minimum(@n.xdut.xgq.xm29.nsg13_hv_nmos[ids]) gt 0.1n)
let alive = alive * (minimum(@n.xdut.xg2.xm29.nsg13_hv_nmos[ids]) gt 0.1n)
echo "live = $&alive"
wrdata thd_vout.txt v(vout)
.endc
.end
"""

TAILS = " ".join(settled.tail(cell) for cell in settled.CELLS)


def board(fields, code, amplitude=AMPLITUDE, frequency=FREQUENCY, sine_ms=SINE_MS):
    """The power-up board with the code written at WRITE_MS and the sine added to VIN at sine_ms."""
    ramp = f"VINS vin_source 0 {settled.rising('2.1')}"
    supplies = settled.supplies().replace(
        ramp, ramp.replace("vin_source", "vin_ramp") +
        f"\nVSIN vin_source vin_ramp sin(0 {amplitude} {frequency:.6g} {sine_ms}m)")
    if "VSIN" not in supplies:
        raise RuntimeError("the input source of the power-up board has changed")
    return settled.board(fields, settled.code_sequence([(WRITE_MS, code)]), supplies)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--swing", action="store_true",
                        help="400 mV peak at half the corner of code 1023, a record kept outside CI")
    args = parser.parse_args()
    folder = Path(os.environ["SIGNOFF_DIR"])
    fields = spice_run.prepare(folder)

    # CODE NEAREST 40 HZ
    # Gm is close to linear in code (the dac bench's steps), so the code scales from the top corner.
    f_top = settled.corner_frequency(folder, fields, settled.TOP_CODE, "thd_top")["f3db"]
    code = min(settled.TOP_CODE, round(settled.TOP_CODE * TARGET_HZ / f_top))
    amplitude, frequency, sine_ms = AMPLITUDE, FREQUENCY, SINE_MS
    record_start, record = RECORD_START_MS, RECORD_MS
    if args.swing:
        code, amplitude, frequency = settled.TOP_CODE, SWING_AMPLITUDE, f_top / 2
        settle_ms = math.ceil(settled.settle_s(f_top) * 1e3)
        sine_ms = WRITE_MS + settle_ms
        record_start = sine_ms + 4 * settle_ms
        record = 2.2e3 / frequency

    # SINE RECORD
    deck = DECK.format(code=code, board=board(fields, code, amplitude, frequency, sine_ms), tails=TAILS,
                       record=record_start, stop=f"{record_start + record:.6g}", amplitude_mv=amplitude * 1e3,
                       frequency=frequency)
    found = spice_run.read_figures(spice_run.run(folder, "thd_sine", deck), ["live"])
    if found["live"] != 1:
        raise RuntimeError(f"code {code}: a tail current fell below 0.1 nA during the record")
    time, value = thd.read_wrdata(folder / "thd_vout.txt")
    drift = thd.period_drift(time, value, frequency)
    if abs(drift) > DRIFT_MV * 1e-3:
        raise RuntimeError(f"code {code}: VOUT's mean moved {drift * 1e3:.3g} mV between the two periods")
    distortion, fundamental = thd.thd_percent(time, value, frequency)
    label = "swing" if args.swing else "thd"
    print(f"{label}_code = {code}")
    print(f"{label}_top_hz = {f_top:.5g}")
    print(f"{label}_frequency_hz = {frequency:.5g}")
    print(f"{label}_drift_mv = {drift * 1e3:.4g}")
    print(f"{label}_fundamental_mv = {fundamental * 1e3:.5g}")
    print(f"{label}_vout_min_v = {min(value):.5g}")
    print(f"{label}_pct = {distortion:.5g}")
    return 0


if __name__ == "__main__":
    spice_run.guard("thd", main)
