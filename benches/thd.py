#!/usr/bin/env python3
"""THD of VOUT at 300 mV peak and 10 Hz, with the corner set to the code nearest 40 Hz."""
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent / "post"))
import ac  # noqa: E402
import spice_run  # noqa: E402
import thd  # noqa: E402

TARGET_HZ = 40
FREQUENCY = 10
PATH_STEP = 0.005     # a path of 50 points to code 411 fell back at three of them at tt

# The first 200 ms let the 40 Hz corner and the input coupling settle, and two periods are kept.
SINE_DECK = """anntune distortion at 300 mV peak and 10 Hz, code {code}
.include {header}
.include {netlist}
.include {root}/cells/anntune.sp
.include {root}/benches/lib/board.inc
.include {root}/benches/lib/filter_mode.inc
.option {options}
.param code={code}
.include {root}/benches/lib/code.inc
{nodesets}
.option sparse

VDD vdd 0 {{vdd}}
VIN vin_source 0 dc 2.1 sin(2.1 0.3 {frequency})
RIN vin_source vin 10k

.control
set num_threads=1
{live}
tran 50u 400m 200m 50u
wrdata thd_vout.txt v(vout)
.endc
.end
"""


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    fields = spice_run.prepare(folder)

    # CODE NEAREST 40 HZ
    # Gm is close to linear in code, so one proportional step and one correction land on the nearest code.
    f_top, _ = ac.corner(folder, fields, ac.TOP, "thd_top", 0.1, 2e3)
    code = min(ac.TOP, round(ac.TOP * TARGET_HZ / f_top))
    seeds = ac.path_nodesets(folder, fields, ac.TOP, code, PATH_STEP) + "\n.option sparse"
    f_first, _ = ac.corner(folder, fields, code, "thd_first", 0.1, 2e3, nodesets=seeds)
    code = min(ac.TOP, round(code * TARGET_HZ / f_first))
    seeds = ac.path_nodesets(folder, fields, ac.TOP, code, PATH_STEP)
    corner, _ = ac.corner(folder, fields, code, "thd_code", 0.1, 2e3, nodesets=seeds + "\n.option sparse")

    # SINE RECORD
    deck = SINE_DECK.format(code=code, nodesets=seeds, live=ac.LIVE, frequency=FREQUENCY, **fields)
    found = spice_run.read_figures(spice_run.run(folder, "thd_sine", deck), ["live"])
    if found["live"] != 1:
        raise RuntimeError(f"code {code}: the filter is not live at its operating point")
    time, value = thd.read_wrdata(folder / "thd_vout.txt")
    distortion, fundamental = thd.thd_percent(time, value, FREQUENCY)
    print(f"thd_code = {code}")
    print(f"thd_corner_hz = {corner:.5g}")
    print(f"thd_fundamental_mv = {fundamental * 1e3:.5g}")
    print(f"thd_pct = {distortion:.5g}")
    return 0


if __name__ == "__main__":
    spice_run.guard("thd", main)
