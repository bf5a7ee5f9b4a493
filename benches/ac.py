#!/usr/bin/env python3
"""Corner frequency and Q of the whole filter at codes 1023 and 16 with DIV4 low, from settled step responses."""
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent / "lib"))
import seeds  # noqa: E402
import settled  # noqa: E402
import spice_run  # noqa: E402

TOP, BOTTOM = 1023, 16
NEWTON_CORNERS = ("tt",)   # where the step response and .ac are compared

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
* KLU refuses nodesets on nodes without their own matrix element
.option sparse

.control
set num_threads=1
{live}
{seed_figures}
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

def corner(folder, fields, code, name, start, stop, state):
    """f0 and Q from .ac at an operating point seeded by a settled state, which it must land on."""
    deck = AC_DECK.format(code=code, board=BOARD.format(**fields), nodesets=seeds.nodesets(state), live=LIVE,
                          seed_figures=settled.seed_figures(), name=name, start=start, stop=stop, **fields)
    found = spice_run.read_figures(spice_run.run(folder, f"ac_{name}", deck),
                                   ["live", f"f0_{name}_hz", f"q_{name}"] + settled.seed_names())
    if found["live"] != 1:
        raise RuntimeError(f"code {code}: the filter is not live at its operating point")
    settled.check_seeded(state, found)
    return found[f"f0_{name}_hz"], found[f"q_{name}"]

def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    fields = spice_run.prepare(folder)

    # STEP RESPONSES FROM POWER-UP
    top = settled.corner_frequency(folder, fields, TOP, "ac_top")
    bottom = settled.corner_frequency(folder, fields, BOTTOM, "ac_bottom",
                                      f0_guess=settled.planned_f0(BOTTOM, f0_top=top["f0"]))
    for name, found in (("top", top), ("bottom", bottom)):
        print(f"f0_{name}_hz = {found['f3db']:.5g}")
        print(f"q_{name} = {found['q']:.4g}")
        print(f"wait_{name}_ms = {found['wait'] * 1e3:.4g}")
        print(f"vout_drift_{name}_uv = {found['vout_drift'] * 1e6:.3g}")
        print(f"vds_drift_{name}_pct = {found['vds_drift'] * 100:.3g}")
        print(f"fit_residual_{name}_pct = {found['residual'] * 100:.3g}")

    # .AC AT A SEEDED OPERATING POINT
    if os.environ.get("SIGNOFF_CORNER") in NEWTON_CORNERS:
        state = settled.settled_state(folder, fields, TOP, "ac_seed_top")
        f0_newton, q_newton = corner(folder, fields, TOP, "newton_top", 0.1, 2e3, state)
        print(f"f0_top_newton_hz = {f0_newton:.5g}")
        print(f"q_top_newton = {q_newton:.4g}")
        print(f"method_error_pct = {abs(top['f3db'] / f0_newton - 1) * 100:.3g}")
    return 0


if __name__ == "__main__":
    spice_run.guard("ac", main)
