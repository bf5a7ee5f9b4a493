#!/usr/bin/env python3
"""Corner frequency and Q of the whole filter at codes 1023 and 16, each from a solved operating point."""
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import code_path  # noqa: E402
import spice_run  # noqa: E402

TOP, BOTTOM = 1023, 16
PATH_STEP = 0.02

BOARD = """.include {header}
.include {netlist}
.include {root}/cells/anntune.sp
.include {root}/benches/lib/board.inc
.include {root}/benches/lib/filter_mode.inc
.option {options}

VDD vdd 0 {{vdd}}
VIN vin_source 0 dc 2.1 ac 1
RIN vin_source vin 10k
"""

# A dead tail generator or a latched loop is a valid operating point too, so the figures
# are printed only when every tail carries current and VOUT follows VIN.
LIVE = """op
let alive = (@n.xdut.xg1.xm29.nsg13_hv_nmos[ids] gt 0.1n) * (@n.xdut.xgq.xm29.nsg13_hv_nmos[ids] gt 0.1n)
let alive = alive * (@n.xdut.xg2.xm29.nsg13_hv_nmos[ids] gt 0.1n) * (abs(v(vout) - v(vin)) lt 0.1)
echo "live = $&alive"
"""

AC_DECK = """anntune corner frequency at code {code}
{board}
.param code={code}
.include {root}/benches/lib/code.inc
{nodesets}

.control
set num_threads=1
{live}
ac dec 40 {start} {stop}
meas ac gain_dc find vdb(vout) at={start}
let level_3db = gain_dc - 3
meas ac corner when vdb(vout)=level_3db fall=1
meas ac peak find vm(vout) when vp(vout)=-1.5707963 fall=1
let q = peak / 10^(gain_dc/20)
echo "f0_{name}_hz = $&corner"
echo "q_{name} = $&q"
.endc
.end
"""

# Newton finds code 16 from the solved point of code 1023 along a DC sweep of the selects,
# and the nodes of the sweep's last point seed the operating point of the .ac.
PATH_DECK = """anntune DC path from code {first} to code {last}
{board}
{selects}
Vpath vpath 0 0

.control
set num_threads=1
dc vpath 0 1 {step}
set filetype=ascii
write {raw}
.endc
.end
"""


def corner(folder, fields, code, name, start, stop, nodesets=""):
    deck = AC_DECK.format(code=code, board=BOARD.format(**fields), nodesets=nodesets, live=LIVE, name=name,
                          start=start, stop=stop, **fields)
    found = spice_run.read_figures(spice_run.run(folder, f"ac_{name}", deck), ["live", f"f0_{name}_hz", f"q_{name}"])
    if found["live"] != 1:
        raise RuntimeError(f"code {code}: the filter is not live at its operating point")
    return found[f"f0_{name}_hz"], found[f"q_{name}"]


def path_table(folder, fields, first, last, step=PATH_STEP):
    """Every variable of a DC path between two codes, each point a solved operating point."""
    raw = folder / f"ac_path_{last}.raw"
    deck = PATH_DECK.format(first=first, last=last, board=BOARD.format(**fields),
                            selects=code_path.select_sources([first, last]), step=step, raw=raw.name, **fields)
    spice_run.run(folder, f"ac_path_{last}", deck)
    return code_path.read_ascii_raw(raw)


def path_nodesets(folder, fields, first, last, step=PATH_STEP):
    """Node voltages at the end of a DC path between two codes, as .nodeset lines."""
    return code_path.nodesets(path_table(folder, fields, first, last, step))


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    fields = spice_run.prepare(folder)
    f0_top, q_top = corner(folder, fields, TOP, "top", 0.1, 2e3)
    seeds = path_nodesets(folder, fields, TOP, BOTTOM)
    # KLU cannot take a nodeset on every node, so this operating point is solved with Sparse.
    f0_bottom, q_bottom = corner(folder, fields, BOTTOM, "bottom", 0.01, 200, nodesets=seeds + "\n.option sparse")
    print(f"f0_top_hz = {f0_top:.5g}")
    print(f"q_top = {q_top:.4g}")
    print(f"f0_bottom_hz = {f0_bottom:.5g}")
    print(f"q_bottom = {q_bottom:.4g}")
    return 0


if __name__ == "__main__":
    spice_run.guard("ac", main)
