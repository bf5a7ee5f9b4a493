#!/usr/bin/env python3
"""Output noise of the whole filter from 1 to 100 Hz at code 1023 with DIV4 low, from .noise at an operating point seeded by a settled power-up."""
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent / "post"))
sys.path.insert(0, str(Path(__file__).resolve().parent / "lib"))
import ac  # noqa: E402
import seeds  # noqa: E402
import settled  # noqa: E402
import noise_top  # noqa: E402
import spice_run  # noqa: E402

CODE = 1023

# KLU breaks .noise, and Sparse does not find this operating point from scratch, so a settled
# power-up seeds it and the point must land on that state.
NOISE_DECK = """anntune output noise from 1 to 100 Hz at code {code}
{board}
.param code={code}
.include {root}/benches/lib/code.inc
{nodesets}
.option sparse

.control
set num_threads=1
{live}
{seed_figures}
* The last argument asks for one summary point, so noise2 holds each device's integrated share.
noise v(vout) VIN dec 20 1 100 1
setplot noise2
let vn_uv = onoise_total * 1e6
echo "vn_uv = $&vn_uv"
print all > noise_parts.txt
.endc
.end
"""


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    fields = spice_run.prepare(folder)
    board = ac.BOARD.format(**fields)
    state = settled.settled_state(folder, fields, CODE, "noise_seed")
    deck = NOISE_DECK.format(code=CODE, board=board, nodesets=seeds.nodesets(state), live=ac.LIVE,
                             seed_figures=settled.seed_figures(), **fields)
    found = spice_run.read_figures(spice_run.run(folder, "noise", deck), ["live", "vn_uv"] + settled.seed_names())
    if found["live"] != 1:
        raise RuntimeError("the filter is not live at its operating point")
    vout_move, vds_move = settled.check_seeded(state, found)
    print(f"seed_vout_move_uv = {vout_move * 1e6:.3g}")
    print(f"seed_vds_move_pct = {vds_move * 100:.3g}")
    parts = noise_top.read_parts(folder / "noise_parts.txt")
    print(f"vn_uv = {found['vn_uv']:.5g}")
    for name, value in noise_top.largest(parts, 6):
        print(f"  {name:<48s} {value * 1e6:8.2f} uV")
    return 0


if __name__ == "__main__":
    spice_run.guard("noise", main)
