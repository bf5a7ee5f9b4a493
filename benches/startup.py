#!/usr/bin/env python3
"""Power-up of the whole filter from all nodes at 0 V, each VDS against its settled value at the end of the same run."""
import argparse
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent / "lib"))
sys.path.insert(0, str(Path(__file__).resolve().parent / "post"))
import settled  # noqa: E402
import settling  # noqa: E402
import spice_run  # noqa: E402

CELLS = settled.CELLS
RAMP_START_US = settled.RAMP_START_US
RAMP_US = settled.RAMP_US
# Record length after VDD by code. At code 16 VDS overshoots and rings back over tens of
# milliseconds at ss_70c_3v0, and the reference must come from a settled end.
STOP_MS = {1023: 15, 16: 45}
REFERENCE_MS = 4       # the settled value is the mean of each VDS over the record's last 4 ms
MAX_STEP = 20e-6
POWERUP_MS = 20
LATE_MS = 5            # the code written late, after VDD at 90 %
VDDD_LATE_MS = 2
HOLD_INPUT_MS = 1      # VIN held at a rail while the supply and the bias come up
VDS_BAND = 0.05
ITUNE_BAND = 0.02

# cases whose VIN is still held at a rail when READY releases X and Y
HELD_INPUT = ("vin_low", "vin_high")

# code, case: the cases of the start-up plan
CASES = (
    (1023, "normal"),
    (16, "normal"),
    (16, "vin_low"),
    (1023, "vin_high"),
    (16, "vddd_late"),
    (16, "code_late"),
    (16, "div4_high"),
    (1023, "div4_high"),
)

selects = settled.selects


def code_pins(code, write_us, rise_us, div4=False):
    """Select and DIV4 pins at VDDD levels, written at write_us through the logic's output resistance."""
    lines = []
    for name, level in settled.pin_levels(code, div4).items():
        if level:
            lines.append(f"V{name} {name}_source 0 PWL(0 0 {write_us}u 0 {write_us + rise_us}u {{vddd}})")
        else:
            lines.append(f"V{name} {name}_source 0 0")
        lines.append(f"R{name} {name}_source {name} 1k")
    return "\n".join(lines)


def board(fields, code, case):
    """The bench around the filter for one power-up case, and the time the code is written."""
    ramp_end = RAMP_START_US + RAMP_US
    write_us, rise_us = RAMP_START_US, RAMP_US
    hold_us = HOLD_INPUT_MS * 1000
    rising = settled.rising
    text = settled.supplies()
    if case == "vddd_late":
        late = ramp_end + VDDD_LATE_MS * 1000
        text = text.replace(f"VDDD vddd 0 {rising('{vddd}')}",
                            f"VDDD vddd 0 PWL(0 0 {settled.ramp_points(late, RAMP_US, '{vddd}')})")
        write_us = late
    elif case == "code_late":
        write_us, rise_us = ramp_end + LATE_MS * 1000, 0.1
    elif case == "vin_low":
        text = text.replace(f"VINS vin_source 0 {rising('2.1')}",
                            f"VINS vin_source 0 PWL(0 0 {settled.ramp_points(hold_us, 10, '2.1')})")
    elif case == "vin_high":
        text = text.replace(f"VINS vin_source 0 {rising('2.1')}",
                            f"VINS vin_source 0 PWL(0 0 {settled.ramp_points(RAMP_START_US, RAMP_US, '{vdd}')} {hold_us}u {{vdd}} "
                            f"{hold_us + 10}u 2.1)")
    deck = settled.board(fields, code_pins(code, write_us, rise_us, div4=case == "div4_high"), text)
    start_s = write_us * 1e-6 if case == "code_late" else None
    return deck, start_s


def ramp(folder, fields, code, case):
    """One power-up case; returns its settling times, the disturbance at release and the end's drift."""
    text, write_s = board(fields, code, case)
    saves = ["v(vdd)", "v(xdut.x)", "v(xdut.y)", "v(xdut.rdyh)"]
    for cell in CELLS:
        saves += [f"v(xdut.{cell}.a)", f"v(xdut.{cell}.s)", f"@n.xdut.{cell}.xm13.nsg13_hv_pmos[ids]",
                  settled.tail(cell)]
    stop = STOP_MS[code] + {"code_late": LATE_MS, "vddd_late": VDDD_LATE_MS}.get(case, 0)
    if case == "powerup":
        stop = POWERUP_MS
    name = f"startup_{code}_{case}"
    table = settled.transient(folder, fields, name, text, saves, stop * 1e-3, MAX_STEP,
                              title=f"power-up, code {code}, {case}")
    time = table["time"]
    vdd = table["v(vdd)"][-1]
    t90 = settling.rising_crossing(time, table["v(vdd)"], 0.9 * vdd)
    start = t90 if write_s is None else write_s

    # SETTLED REFERENCE
    end = time[-1]
    window = (end - REFERENCE_MS * 1e-3, end)
    settled.check_live(table, *window)
    drift = 0.0
    vds_settle = start
    itune_settle = start
    for cell in CELLS:
        vds = table[f"v(xdut.{cell}.a)"] - table[f"v(xdut.{cell}.s)"]
        try:
            reference, cell_drift = settled.settled_value(time, vds, *window, settled.VDS_DRIFT)
        except RuntimeError as failure:
            raise RuntimeError(f"{name}: VDS of {cell} {failure}") from None
        drift = max(drift, abs(cell_drift))
        vds_settle = max(vds_settle, settling.settle_time(time, vds, reference, VDS_BAND))
        itune = table[f"@n.xdut.{cell}.xm13.nsg13_hv_pmos[ids]"]
        itune_settle = max(itune_settle, settling.settle_time(time, itune, itune[-1], ITUNE_BAND))

    release = settling.rising_crossing(time, table["v(xdut.rdyh)"], vdd / 2, after=start)
    disturbance = max(abs(settling.step_across(time, table[f"v(xdut.{node})"], release, 20e-6, 500e-6))
                      for node in ("x", "y"))
    return {"settle": vds_settle - start, "itune": itune_settle - start, "ready": release - start,
            "disturbance": disturbance, "drift": drift}


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--powerup", action="store_true",
                        help="one power-up at code 1023 to POWERUP_MS, the long record kept outside CI")
    args = parser.parse_args()
    folder = Path(os.environ["SIGNOFF_DIR"])
    fields = spice_run.prepare(folder)
    cases = ((1023, "powerup"),) if args.powerup else CASES

    worst = {"settle": 0.0, "itune": 0.0, "ready": 0.0, "disturbance": 0.0, "drift": 0.0}
    for code, case in cases:
        result = ramp(folder, fields, code, case)
        print(f"settle_{code}_{case}_ms = {result['settle'] * 1e3:.4g}")
        print(f"itune_settle_{code}_{case}_ms = {result['itune'] * 1e3:.4g}")
        print(f"ready_{code}_{case}_ms = {result['ready'] * 1e3:.4g}")
        print(f"release_step_{code}_{case}_mv = {result['disturbance'] * 1e3:.4g}")
        print(f"end_drift_{code}_{case}_pct = {result['drift'] * 100:.3g}")
        for key in worst:
            # With VIN held at a rail past the release, G1 moves X as it should, so that step is
            # printed for its case but is no disturbance of the preset.
            if key != "disturbance" or case not in HELD_INPUT:
                worst[key] = max(worst[key], result[key])
    print(f"settle_ms = {worst['settle'] * 1e3:.4g}")
    print(f"itune_settle_ms = {worst['itune'] * 1e3:.4g}")
    print(f"ready_ms = {worst['ready'] * 1e3:.4g}")
    print(f"release_step_mv = {worst['disturbance'] * 1e3:.4g}")
    print(f"end_drift_pct = {worst['drift'] * 100:.3g}")
    return 0


if __name__ == "__main__":
    spice_run.guard("startup", main)
