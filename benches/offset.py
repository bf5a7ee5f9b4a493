#!/usr/bin/env python3
"""Untrimmed input offset at the 40 Hz and 4 Hz codes of the typical corner, one mismatch sample a run."""
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import ac  # noqa: E402
import code_path  # noqa: E402
import spice_run  # noqa: E402

CODES = (1023, 440, 44)     # the 40 Hz and 4 Hz codes of the typical corner, reached from the top
POINTS = 50                 # sweep points between two codes

# The filter has unity gain at DC, so VOUT - VIN is the input-referred offset. Each sweep point is
# a solved operating point that starts from the one before it.
DECK = """anntune offset along a DC path through codes {codes}
{board}
{selects}
Vpath vpath 0 0

.control
set num_threads=1
save v(vout) v(vin) @n.xdut.xg1.xm29.nsg13_hv_nmos[ids] @n.xdut.xgq.xm29.nsg13_hv_nmos[ids] @n.xdut.xg2.xm29.nsg13_hv_nmos[ids]
dc vpath 0 {last} {step}
let tails = (@n.xdut.xg1.xm29.nsg13_hv_nmos[ids] gt 0.1n) * (@n.xdut.xgq.xm29.nsg13_hv_nmos[ids] gt 0.1n)
let alive = tails * (@n.xdut.xg2.xm29.nsg13_hv_nmos[ids] gt 0.1n) * (abs(v(vout) - v(vin)) lt 0.1)
let vos = (v(vout) - v(vin)) * 1e3
{prints}
.endc
.end
"""


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    fields = spice_run.prepare(folder)
    names = {440: "40hz", 44: "4hz"}
    prints = []
    for index, code in enumerate(CODES[1:], 1):
        point = index * POINTS
        prints.append(f"let live_{names[code]} = alive[{point}]")
        prints.append(f"let vos_{names[code]} = vos[{point}]")
        prints.append(f'echo "live_{names[code]} = $&live_{names[code]}"')
        prints.append(f'echo "vos_{names[code]}_mv = $&vos_{names[code]}"')
    deck = DECK.format(codes=", ".join(map(str, CODES)), board=ac.BOARD.format(**fields),
                       selects=code_path.select_sources(list(CODES)), last=len(CODES) - 1, step=1 / POINTS,
                       prints="\n".join(prints), **fields)
    wanted = [f"{kind}_{name}" for name in names.values() for kind in ("live", "vos")]
    wanted = [name if name.startswith("live") else name + "_mv" for name in wanted]
    found = spice_run.read_figures(spice_run.run(folder, "offset_path", deck), wanted)
    for name in names.values():
        if found[f"live_{name}"] != 1:
            raise RuntimeError(f"the filter is not live at the {name} code")
        print(f"vos_{name}_mv = {found[f'vos_{name}_mv']:.5g}")
    return 0


if __name__ == "__main__":
    spice_run.guard("offset", main)
