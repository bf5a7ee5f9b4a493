#!/usr/bin/env python3
"""Power-up of the whole filter from all nodes at 0 V, against converged operating points."""
import argparse
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent / "post"))
import code_path  # noqa: E402
import settling  # noqa: E402
import spice_run  # noqa: E402

CELLS = ("xg1", "xgq", "xg2")
TOP_CODE = 1023
PATH_POINTS = 50
RAMP_START_US = 10
RAMP_US = 100
STOP_MS = 12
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
)

SUPPLIES = """* SUPPLIES
VDD vdd 0 {vdd}
VDDD vddd 0 {vddd}

* REFERENCE CURRENT FROM ITS OWN BENCH SUPPLY
VREFS iref_supply 0 3.3
IREF iref_supply iref {iref}
RREF iref 0 1G
CREF iref 0 1p
DREF iref iref_supply reference_clamp
.model reference_clamp D(is=1e-15)

* COMMON MODE AND INPUT THROUGH THEIR SOURCE IMPEDANCES
VCMS vcm_source 0 {vcm}
RCM vcm_source vcm 10k
CCM vcm 0 10p
VINS vin_source 0 {vin}
RIN vin_source vin 10k
CL vout 0 10p
"""

BOARD = """.include {header}
.include {netlist}
.include {root}/cells/anntune.sp
.option {options}
.option klu

{supplies}
* FILTER MODE
VTM tm 0 0
VPH ph 0 0
VHO hold 0 0
VCE cen 0 0
CCMPO cmpo 0 5f
CREADY ready 0 5f

* CODE PINS
{code_pins}

XDUT vdd vddd 0 vin vcm vout iref t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14
+ b0 b1 b2 b3 b4 b5 tm ph hold cen cmpo ready anntune
"""


def rising(level):
    """A supply or pin that comes up with VDD."""
    return f"PWL(0 0 {RAMP_START_US}u 0 {RAMP_START_US + RAMP_US}u {level})"


def supplies(vin="2.1", steady=False):
    """Supplies, reference and input pins, steady or ramped together from 0 V."""
    if steady:
        return SUPPLIES.format(vdd="{vdd}", vddd="{vddd}", iref="100n", vcm="2.1", vin=vin)
    return SUPPLIES.format(vdd=rising("{vdd}"), vddd=rising("{vddd}"), iref=rising("100n"),
                           vcm=rising("2.1"), vin=rising(vin))


REFERENCE_DECK = """anntune operating point at code {code}
{board}
.control
set num_threads=1
save {saves}
dc vpath 0 1 {step}
{prints}
.endc
.end
"""

RAMP_DECK = """anntune power-up, code {code}, {case}
{board}
* The ramp passes through a region where every device is in weak inversion, and the default
* truncation tolerance or a 10 us step takes steps there that Newton cannot follow.
.option trtol=1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save {saves}
tran 2u {stop}m 0 2u uic
wrdata {table} {saves}
.endc
.end
"""


def selects(code):
    """DAC select levels (T0..T14, B0..B5) of a code, as 0 or 1."""
    levels = {f"t{k}": int(code // 64 > k) for k in range(15)}
    levels.update({f"b{k}": code >> k & 1 for k in range(6)})
    return levels


def code_pins(code, write_us, rise_us):
    """Select pins at VDDD levels, written at write_us through the logic's output resistance."""
    lines = []
    for name, level in selects(code).items():
        if level and write_us is None:
            lines.append(f"V{name} {name}_source 0 {{vddd}}")
        elif level:
            lines.append(f"V{name} {name}_source 0 PWL(0 0 {write_us}u 0 {write_us + rise_us}u {{vddd}})")
        else:
            lines.append(f"V{name} {name}_source 0 0")
        lines.append(f"R{name} {name}_source {name} 1k")
    return "\n".join(lines)


def code_sequence(writes, first=1023):
    """Selects at VDDD levels: code first as VDDD comes up, then each (ms, code) of writes in turn."""
    lines = []
    ramp_end = RAMP_START_US + RAMP_US
    for name, level in selects(first).items():
        points = [f"0 0 {RAMP_START_US}u 0 {ramp_end}u {{vddd*{level}}}"]
        for written_ms, code in writes:
            new = selects(code)[name]
            points.append(f"{written_ms * 1e3:g}u {{vddd*{level}}} {written_ms * 1e3 + 0.1:g}u {{vddd*{new}}}")
            level = new
        lines.append(f"V{name} {name}_source 0 PWL({' '.join(points)})")
        lines.append(f"R{name} {name}_source {name} 1k")
    return "\n".join(lines)


def board(fields, code, case):
    """The bench around the filter; case None gives steady sources for the operating point."""
    ramp_end = RAMP_START_US + RAMP_US
    write_us, rise_us = RAMP_START_US, RAMP_US
    hold_us = HOLD_INPUT_MS * 1000
    text = supplies(steady=case is None)
    if case is None:
        write_us = None
    elif case == "vddd_late":
        late = ramp_end + VDDD_LATE_MS * 1000
        text = text.replace(f"VDDD vddd 0 {rising('{vddd}')}", f"VDDD vddd 0 PWL(0 0 {late}u 0 {late + RAMP_US}u {{vddd}})")
        write_us = late
    elif case == "code_late":
        write_us, rise_us = ramp_end + LATE_MS * 1000, 0.1
    elif case == "vin_low":
        text = text.replace(f"VINS vin_source 0 {rising('2.1')}", f"VINS vin_source 0 PWL(0 0 {hold_us}u 0 {hold_us + 10}u 2.1)")
    elif case == "vin_high":
        text = text.replace(f"VINS vin_source 0 {rising('2.1')}",
                            f"VINS vin_source 0 PWL(0 0 {RAMP_START_US}u 0 {ramp_end}u {{vdd}} {hold_us}u {{vdd}} "
                            f"{hold_us + 10}u 2.1)")
    deck = BOARD.format(supplies=text, code_pins=code_pins(code, write_us, rise_us), **fields)
    start_s = write_us * 1e-6 if case == "code_late" else None
    return deck, start_s


def reference(folder, fields, code):
    """VDS and tail current of each cell at the solved full-supply operating point of a code.

    Codes below the top are reached along a DC path of the selects from code 1023, because
    Newton does not find them from scratch; every sweep point is a solved operating point.
    """
    text, _ = board(fields, TOP_CODE, None)
    saves, prints = [], []
    for cell in CELLS:
        saves += [f"v(xdut.{cell}.a)", f"v(xdut.{cell}.s)", f"@n.xdut.{cell}.xm29.nsg13_hv_nmos[ids]"]
        prints.append(f"let vds = v(xdut.{cell}.a)[{PATH_POINTS}] - v(xdut.{cell}.s)[{PATH_POINTS}]")
        prints.append(f'echo "vds_{cell} = $&vds"')
        prints.append(f"let i0 = @n.xdut.{cell}.xm29.nsg13_hv_nmos[ids][{PATH_POINTS}]")
        prints.append(f'echo "i0_{cell} = $&i0"')
    lines = text.splitlines()
    pins = [line for line in lines if line.startswith(("Vt", "Vb", "Rt", "Rb"))]
    text = "\n".join(line for line in lines if line not in pins)
    text = text.replace("* CODE PINS", "* CODE PATH\n" + code_path.select_sources([TOP_CODE, code]) + "\nVpath vpath 0 0")
    names = [f"{kind}_{cell}" for cell in CELLS for kind in ("vds", "i0")]
    deck = REFERENCE_DECK.format(code=code, board=text, saves=" ".join(saves), step=1 / PATH_POINTS,
                                 prints="\n".join(prints))
    found = spice_run.read_figures(spice_run.run(folder, f"startup_op_{code}", deck), names)
    for cell in CELLS:
        if found[f"vds_{cell}"] < 1e-3 or found[f"i0_{cell}"] < 0.1e-9:
            raise RuntimeError(f"code {code}: {cell} is dead at the full-supply operating point: {found}")
    return found


def ramp(folder, fields, code, case, ref):
    """One power-up case; returns its settling times and the disturbance at release."""
    text, write_s = board(fields, code, case)
    saves = ["v(vdd)", "v(xdut.x)", "v(xdut.y)", "v(xdut.rdyh)"]
    for cell in CELLS:
        saves += [f"v(xdut.{cell}.a)", f"v(xdut.{cell}.s)", f"@n.xdut.{cell}.xm13.nsg13_hv_pmos[ids]"]
    stop = {"code_late": STOP_MS + LATE_MS, "powerup": POWERUP_MS}.get(case, STOP_MS)
    name = f"startup_{code}_{case}"
    deck = RAMP_DECK.format(code=code, case=case, board=text, saves=" ".join(saves), stop=stop,
                            table=f"{name}.txt")
    spice_run.run(folder, name, deck)
    table = settling.read_table(folder / f"{name}.txt")
    time = table["time"]
    if time[-1] < stop * 1e-3 * (1 - 1e-6):
        raise RuntimeError(f"{name}: the transient ended at {time[-1]:g} s")
    vdd = table["v(vdd)"][-1]
    t90 = settling.rising_crossing(time, table["v(vdd)"], 0.9 * vdd)
    start = t90 if write_s is None else write_s

    vds_settle = start
    itune_settle = start
    for cell in CELLS:
        vds = table[f"v(xdut.{cell}.a)"] - table[f"v(xdut.{cell}.s)"]
        vds_settle = max(vds_settle, settling.settle_time(time, vds, ref[f"vds_{cell}"], VDS_BAND))
        itune = table[f"@n.xdut.{cell}.xm13.nsg13_hv_pmos[ids]"]
        itune_settle = max(itune_settle, settling.settle_time(time, itune, itune[-1], ITUNE_BAND))

    release = settling.rising_crossing(time, table["v(xdut.rdyh)"], vdd / 2, after=start)
    disturbance = max(abs(settling.step_across(time, table[f"v(xdut.{node})"], release, 20e-6, 500e-6))
                      for node in ("x", "y"))
    return {"settle": vds_settle - start, "itune": itune_settle - start, "ready": release - start,
            "disturbance": disturbance}


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--powerup", action="store_true",
                        help="one power-up at code 1023 to POWERUP_MS, the long record kept outside CI")
    args = parser.parse_args()
    folder = Path(os.environ["SIGNOFF_DIR"])
    fields = spice_run.prepare(folder)
    cases = ((1023, "powerup"),) if args.powerup else CASES
    references = {code: reference(folder, fields, code) for code in sorted({code for code, _ in cases})}

    worst = {"settle": 0.0, "itune": 0.0, "ready": 0.0, "disturbance": 0.0}
    for code, case in cases:
        result = ramp(folder, fields, code, case, references[code])
        print(f"settle_{code}_{case}_ms = {result['settle'] * 1e3:.4g}")
        print(f"itune_settle_{code}_{case}_ms = {result['itune'] * 1e3:.4g}")
        print(f"ready_{code}_{case}_ms = {result['ready'] * 1e3:.4g}")
        print(f"release_step_{code}_{case}_mv = {result['disturbance'] * 1e3:.4g}")
        for key in worst:
            # With VIN held at a rail past the release, G1 moves X as it should, so that step is
            # printed for its case but is no disturbance of the preset.
            if key != "disturbance" or case not in HELD_INPUT:
                worst[key] = max(worst[key], result[key])
    print(f"settle_ms = {worst['settle'] * 1e3:.4g}")
    print(f"itune_settle_ms = {worst['itune'] * 1e3:.4g}")
    print(f"ready_ms = {worst['ready'] * 1e3:.4g}")
    print(f"release_step_mv = {worst['disturbance'] * 1e3:.4g}")
    return 0


if __name__ == "__main__":
    spice_run.guard("startup", main)
