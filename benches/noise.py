#!/usr/bin/env python3
"""Output noise of the whole filter from 1 to 100 Hz at code 1023 with DIV4 low, from .noise at a solved operating point."""
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent / "post"))
import ac  # noqa: E402
import seeds  # noqa: E402
import noise_top  # noqa: E402
import spice_run  # noqa: E402

CODE = 1023

# KLU breaks .noise and Sparse does not find this operating point from scratch, so KLU solves
# it first and its nodes seed the Sparse run.
SEED_DECK = """anntune operating point at code {code} for the noise seed
{board}
.param code={code}
.include {root}/benches/lib/code.inc

.control
set num_threads=1
op
set filetype=ascii
write {raw}
.endc
.end
"""

NOISE_DECK = """anntune output noise from 1 to 100 Hz at code {code}
{board}
.param code={code}
.include {root}/benches/lib/code.inc
{nodesets}
.option sparse

.control
set num_threads=1
{live}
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
    raw = folder / "noise_seed.raw"
    spice_run.run(folder, "noise_seed", SEED_DECK.format(code=CODE, board=board, raw=raw.name, **fields))
    nodesets = seeds.nodesets(seeds.read_ascii_raw(raw))
    deck = NOISE_DECK.format(code=CODE, board=board, nodesets=nodesets, live=ac.LIVE, **fields)
    found = spice_run.read_figures(spice_run.run(folder, "noise", deck), ["live", "vn_uv"])
    if found["live"] != 1:
        raise RuntimeError("the filter is not live at its operating point")
    parts = noise_top.read_parts(folder / "noise_parts.txt")
    print(f"vn_uv = {found['vn_uv']:.5g}")
    for name, value in noise_top.largest(parts, 6):
        print(f"  {name:<48s} {value * 1e6:8.2f} uV")
    return 0


if __name__ == "__main__":
    spice_run.guard("noise", main)
