"""The whole filter on its board, powered up from 0 V and settled at its code, as every filter bench starts."""
import math
import os
import sys
from pathlib import Path

import numpy as np

BENCHES = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(BENCHES))
sys.path.insert(0, str(BENCHES / "post"))
import seeds  # noqa: E402
import settling  # noqa: E402
import spice_run  # noqa: E402
import step_fit  # noqa: E402

CELLS = ("xg1", "xgq", "xg2")
TOP_CODE = 1023
DIV4_RATIO = 4         # Gm at a code with DIV4 high against DIV4 low, nominal
RAMP_START_US = 10
RAMP_US = 100
RAMP_POINT_US = 2
GUIDE_POINT_US = 20    # corners of VCM's source while the bias and the cells come up
CELLS_UP_MS = 10       # bias, VDS loops and output mirrors, the startup row's own limit
Q_PLAN = 1 / math.sqrt(2)
PLAN_MARGIN = 0.8      # planned corner against the expected one
SETTLE_TIME_CONSTANTS = 5
STEP_MV = 20           # small against the 400 mV range: Gm moves by well under 0.1 %
VOUT_DRIFT_MV = 0.1    # over the last time constant before a reading
VDS_DRIFT = 0.005      # relative, over the same window
LIVE_TAIL = 0.1e-9
GAIN_RANGE = (0.8, 1.2)  # DC gain of VOUT against VIN that a live filter gives

# Corner frequency at code 1023 of each locked corner in the clean-clone sign-off run of commit
# 6aeaab3. It only plans how long a bench waits, and every wait is checked against the corner
# frequency that the bench then measures. An unknown corner takes the lowest.
F0_TOP_PLAN_HZ = {"tt": 99.6, "ss_0c_3v0": 123.6, "ss_70c_3v0": 46.7, "ff_0c_3v6": 185.9}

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
+ b0 b1 b2 b3 b4 b5 div4 tm ph hold cen cmpo ready anntune
"""

TRANSIENT_DECK = """anntune {title}
{board}
* The ramp passes through a region where every device is in weak inversion, and the default
* truncation tolerance takes steps there that Newton cannot follow.
.option trtol=1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save {saves}
tran {print_step} {stop} 0 {max_step} uic
wrdata {table} {saves}
.endc
.end
"""

STATE_DECK = """anntune {title}
{board}
.option trtol=1

.control
set num_threads=1
tran {max_step} {stop} {start} {max_step} uic
set filetype=ascii
write {raw}
.endc
.end
"""

# A Newton point seeded by the settled state must land on it: VOUT within 0.1 mV, each VDS within
# 0.5 %, as the settled checks ask over the last time constant.
SEED_VOUT_V = VOUT_DRIFT_MV * 1e-3
SEED_VDS = VDS_DRIFT


# BOARD

def scaled(level, fraction):
    """A share of a level given as a number with a SPICE suffix or as a {parameter expression}."""
    if fraction == 1:
        return level
    if level.startswith("{") and level.endswith("}"):
        return f"{{{level[1:-1]}*{fraction:g}}}"
    suffixes = {"p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
    number = float(level[:-1]) * suffixes[level[-1]] if level[-1] in suffixes else float(level)
    return f"{number * fraction:.6g}"


def ramp_points(start_us, duration_us, level):
    """PWL points of a ramp from 0 to level, with a corner every RAMP_POINT_US.

    Each corner is a breakpoint, so the time step stays short while the supplies come up and can
    grow afterwards. Larger steps during a ramp stopped on "timestep too small".
    """
    count = max(1, round(duration_us / RAMP_POINT_US))
    points = [f"{start_us:g}u 0"]
    for k in range(1, count + 1):
        points.append(f"{start_us + duration_us * k / count:g}u {scaled(level, k / count)}")
    return " ".join(points)


def rising(level):
    """A supply or pin that comes up with VDD."""
    return f"PWL(0 0 {ramp_points(RAMP_START_US, RAMP_US, level)})"


def guided(level):
    """A pin that comes up with VDD and then holds, with a corner every GUIDE_POINT_US until CELLS_UP_MS.

    The corners change nothing on the pin, but each is a breakpoint, so the time step stays short
    while the bias and the cells come up. A 1 ms step there stopped on "timestep too small" at
    1.08 ms at ss_0c_3v0, code 16.
    """
    ramp_end = RAMP_START_US + RAMP_US
    holds = [f"{time:g}u {level}" for time in range(ramp_end + GUIDE_POINT_US, CELLS_UP_MS * 1000 + 1,
                                                      GUIDE_POINT_US)]
    lines = [" ".join(holds[k:k + 20]) for k in range(0, len(holds), 20)]
    return f"PWL(0 0 {ramp_points(RAMP_START_US, RAMP_US, level)}\n+ " + "\n+ ".join(lines) + ")"


def supplies(vin="2.1", steady=False):
    """Supplies, reference and input pins, steady or ramped together from 0 V."""
    if steady:
        return SUPPLIES.format(vdd="{vdd}", vddd="{vddd}", iref="100n", vcm="2.1", vin=vin)
    return SUPPLIES.format(vdd=rising("{vdd}"), vddd=rising("{vddd}"), iref=rising("100n"),
                           vcm=guided("2.1"), vin=rising(vin))


def input_step(vin, step_ms, step_mv):
    """VIN ramped up with VDD, then stepped by step_mv in 1 us at step_ms."""
    start = step_ms * 1e3
    level = f"{float(vin) + step_mv * 1e-3:.6g}"
    return (f"PWL(0 0 {ramp_points(RAMP_START_US, RAMP_US, vin)} "
            f"{start:.6g}u {vin} {start + 1:.6g}u {level})")


def selects(code):
    """DAC select levels (T0..T14, B0..B5) of a code, as 0 or 1."""
    if not 0 <= code <= TOP_CODE:
        raise ValueError(f"code {code} outside 0 to {TOP_CODE}")
    levels = {f"t{k}": int(code // 64 > k) for k in range(15)}
    levels.update({f"b{k}": code >> k & 1 for k in range(6)})
    return levels


def pin_levels(code, div4=False):
    """Levels of every pin that a write sets, the DAC selects of a code and DIV4, as 0 or 1."""
    if div4 not in (0, 1):
        raise ValueError(f"DIV4 level {div4!r} is neither low nor high")
    levels = selects(code)
    levels["div4"] = int(div4)
    return levels


def code_sequence(writes, first=TOP_CODE, div4=False):
    """Selects and DIV4 at VDDD levels: first and div4 as VDDD comes up, then each write in turn.

    A write is (ms, code) or (ms, code, div4). DIV4 is written with the code, and a write without it
    leaves DIV4 as it was.
    """
    states = [(first, div4)]
    for write in writes:
        if len(write) not in (2, 3):
            raise ValueError(f"write {write} is neither (ms, code) nor (ms, code, div4)")
        states.append((write[1], write[2] if len(write) == 3 else states[-1][1]))
    levels = [pin_levels(code, range_high) for code, range_high in states]
    lines = []
    ramp_end = RAMP_START_US + RAMP_US
    for name, level in levels[0].items():
        points = [f"0 0 {RAMP_START_US}u 0 {ramp_end}u {{vddd*{level}}}"]
        for write, written in zip(writes, levels[1:]):
            written_ms, new = write[0], written[name]
            points.append(f"{written_ms * 1e3:.10g}u {{vddd*{level}}} {written_ms * 1e3 + 0.1:.10g}u {{vddd*{new}}}")
            level = new
        lines.append(f"V{name} {name}_source 0 PWL({' '.join(points)})")
        lines.append(f"R{name} {name}_source {name} 1k")
    return "\n".join(lines)


def board(fields, code_pins, supplies_text=None):
    """The power-up board around the filter, in filter mode."""
    return BOARD.format(supplies=supplies_text or supplies(), code_pins=code_pins, **fields)


# SETTLING PLAN

def settle_s(f0_hz, q=Q_PLAN):
    """SETTLE_TIME_CONSTANTS / (zeta omega0) of a low-pass with this f0 and Q."""
    if f0_hz <= 0 or q <= 0:
        raise ValueError(f"f0 {f0_hz:g} Hz and Q {q:g} must be positive")
    return SETTLE_TIME_CONSTANTS * 2 * q / (2 * math.pi * f0_hz)


def planned_f0(code, corner=None, f0_top=None, div4=False):
    """A low estimate of the corner frequency at a code and DIV4 level, for planning a wait.

    The top code's corner (DIV4 low) is scaled linearly with the code. Where that overestimates the
    corner, the bench finds the filter unsettled at its step and waits twice as long.
    """
    if f0_top is None:
        corner = corner if corner is not None else os.environ.get("SIGNOFF_CORNER")
        f0_top = F0_TOP_PLAN_HZ.get(corner, min(F0_TOP_PLAN_HZ.values()))
    return PLAN_MARGIN * f0_top * code / TOP_CODE / (DIV4_RATIO if div4 else 1)


def max_step_s(f0_hz):
    """Largest time step: a hundredth of a time constant, within 20 us and 1 ms."""
    return min(1e-3, max(20e-6, settle_s(f0_hz) / SETTLE_TIME_CONSTANTS / 100))


# RECORDS

def tail(cell):
    return f"@n.xdut.{cell}.xm29.nsg13_hv_nmos[ids]"


def state_saves():
    """Vectors that the settled and live checks read."""
    saves = ["v(vout)", "v(vin)"]
    for cell in CELLS:
        saves += [f"v(xdut.{cell}.a)", f"v(xdut.{cell}.s)", tail(cell)]
    return saves


def vds(table, cell):
    return table[f"v(xdut.{cell}.a)"] - table[f"v(xdut.{cell}.s)"]


def transient(folder, fields, name, board_text, saves, stop_s, max_step, title=None):
    """Run one transient from all nodes at 0 V and return its record, which must reach stop_s."""
    table_name = f"{name}.txt"
    # The run goes half a step past stop_s. A stop at a whole number of maximum steps left a last
    # step of 2.5e-17 s from rounding, which ngspice refused as "timestep too small" (startup, tt).
    deck = TRANSIENT_DECK.format(title=title or name, board=board_text, saves=" ".join(saves),
                                 print_step=f"{max_step:.4g}", stop=f"{stop_s + max_step / 2:.9g}",
                                 max_step=f"{max_step:.4g}", table=table_name)
    spice_run.run(folder, name, deck)
    table = settling.read_table(folder / table_name)
    if table["time"][-1] < stop_s * (1 - 1e-6):
        raise RuntimeError(f"{name}: the transient ended at {table['time'][-1]:g} s of {stop_s:g} s")
    return table


# CHECKS

def check_live(table, start, stop):
    """Every tail carries current over the window, so the figures come from a live filter."""
    for cell in CELLS:
        current = settling.window_mean(table["time"], table[tail(cell)], start, stop)
        if current < LIVE_TAIL:
            raise RuntimeError(f"{cell} carries {current:g} A of tail current from {start:g} to {stop:g} s, "
                               "the filter is not live")


def drifts(table, start, stop):
    """Drift of VOUT (V) and of each cell's VDS (relative) over a window, second half against first."""
    time = table["time"]
    found = {"vout": settling.window_drift(time, table["v(vout)"], start, stop)}
    for cell in CELLS:
        value = vds(table, cell)
        found[cell] = settling.window_drift(time, value, start, stop) / settling.window_mean(time, value, start, stop)
    return found


def settled_value(time, value, start, stop, limit):
    """Mean of a record over a window whose relative drift stays within limit."""
    mean = settling.window_mean(time, value, start, stop)
    drift = settling.window_drift(time, value, start, stop) / mean
    if abs(drift) > limit:
        raise RuntimeError(f"moved {drift * 100:.3g} % from {start:g} to {stop:g} s, more than {limit * 100:g} %: "
                           "not settled")
    return mean, drift


def check_settled(table, start, stop, vout_limit=VOUT_DRIFT_MV * 1e-3, vds_limit=VDS_DRIFT):
    """Raise unless VOUT and every VDS held still over the window; return the drifts."""
    found = drifts(table, start, stop)
    if abs(found["vout"]) > vout_limit:
        raise RuntimeError(f"VOUT moved {found['vout'] * 1e3:.3g} mV from {start:g} to {stop:g} s, "
                           f"more than {vout_limit * 1e3:g} mV: not settled")
    for cell in CELLS:
        if abs(found[cell]) > vds_limit:
            raise RuntimeError(f"VDS of {cell} moved {found[cell] * 100:.3g} % from {start:g} to {stop:g} s, "
                               f"more than {vds_limit * 100:g} %: not settled")
    return found


# CORNER FREQUENCY

def step_plan(f0_guess):
    """Step time, record length and largest time step, in s, for a low estimate of f0."""
    settle = round(settle_s(f0_guess), 6)
    return round(CELLS_UP_MS * 1e-3 + settle, 6), settle, max_step_s(f0_guess)


def corner_frequency(folder, fields, code, name, f0_guess=None, vin="2.1", div4=False):
    """-3 dB corner, f0 and Q at one code and DIV4 level from the response to a small step of VIN.

    The filter powers up at its code and DIV4 level, waits CELLS_UP_MS and then 5 / (zeta omega0) of
    the estimate, is checked settled and live over the last time constant, and VIN steps by STEP_MV.
    A filter still moving at the step, or a wait shorter than 5 / (zeta omega0) of the measured f0
    and Q, is run once more, longer.
    """
    state = f"code {code} with DIV4 high" if div4 else f"code {code}"
    guess = f0_guess if f0_guess is not None else planned_f0(code, div4=div4)
    for attempt in range(2):
        step_time, record, max_step = step_plan(guess)
        supplies_text = supplies().replace(f"VINS vin_source 0 {rising('2.1')}",
                                           f"VINS vin_source 0 {input_step(vin, step_time * 1e3, STEP_MV)}")
        if f"110u {vin} " not in supplies_text:
            raise RuntimeError("the input source of the board has changed")
        text = board(fields, code_sequence([], first=code, div4=div4), supplies_text)
        run_name = f"{name}_{attempt}" if attempt else name
        table = transient(folder, fields, run_name, text, state_saves(), step_time + record, max_step,
                          title=f"step response at {state}")
        window = settle_s(guess) / SETTLE_TIME_CONSTANTS
        end = table["time"][-1]
        check_live(table, CELLS_UP_MS * 1e-3, end)
        try:
            found = check_settled(table, step_time - window, step_time)
        except RuntimeError:
            # The estimate was high, so the wait fell short before the step: wait twice as long.
            if attempt:
                raise
            guess /= 2
            continue
        fit = step_fit.fit_step(table["time"], table["v(vout)"], step_time, end - step_time, guess)
        gain = fit["size"] / (STEP_MV * 1e-3)
        if not GAIN_RANGE[0] <= gain <= GAIN_RANGE[1]:
            raise RuntimeError(f"{state}: VOUT stepped by {gain:.3g} times the input step, so VOUT does "
                               "not follow VIN")
        needed = settle_s(fit["f0"], fit["q"])
        if needed <= settle_s(guess) and needed <= record:
            return {"f3db": step_fit.corner_3db(fit["f0"], fit["q"]), "f0": fit["f0"], "q": fit["q"],
                    "gain": gain, "residual": fit["residual"], "vout_drift": found["vout"],
                    "vds_drift": max(abs(found[cell]) for cell in CELLS), "wait": step_time,
                    "table": table}
        guess = PLAN_MARGIN * fit["f0"] * Q_PLAN / fit["q"]
    raise RuntimeError(f"{state}: the wait still falls short of 5 / (zeta omega0) after a second run")


# SETTLED STATE AS A SEED

def settled_state(folder, fields, code, name, div4=False):
    """Every node of the filter after a power-up and the wait of CELLS_UP_MS and 5 / (zeta omega0).

    Only the last steps are kept, so the whole netlist's nodes fit in a small record.
    """
    f0 = planned_f0(code, div4=div4)
    max_step = max_step_s(f0)
    stop = CELLS_UP_MS * 1e-3 + settle_s(f0)
    raw = f"{name}.raw"
    text = board(fields, code_sequence([], first=code, div4=div4))
    spice_run.run(folder, name, STATE_DECK.format(title=f"settled state at code {code}", board=text,
                                                  max_step=f"{max_step:.4g}", stop=f"{stop + max_step / 2:.9g}",
                                                  start=f"{stop - 3 * max_step:.9g}", raw=raw))
    table = seeds.read_ascii_raw(folder / raw)
    if table["time"][-1] < stop * (1 - 1e-6):
        raise RuntimeError(f"{name}: the transient ended at {table['time'][-1]:g} s of {stop:g} s")
    return table


def seed_figures():
    """Lines of a .control section that print VOUT and each VDS at the operating point."""
    lines = ['let vout_at_op = v(vout)', 'echo "vout_op = $&vout_at_op"']
    for cell in CELLS:
        lines.append(f"let vds_{cell}_at_op = v(xdut.{cell}.a) - v(xdut.{cell}.s)")
        lines.append(f'echo "vds_{cell}_op = $&vds_{cell}_at_op"')
    return "\n".join(lines)


def seed_names():
    return ["vout_op"] + [f"vds_{cell}_op" for cell in CELLS]


def check_seeded(state, found):
    """Raise unless the seeded operating point sits on the settled state; return the largest moves."""
    vout_move = found["vout_op"] - state["v(vout)"][-1]
    if abs(vout_move) > SEED_VOUT_V:
        raise RuntimeError(f"the operating point has VOUT {vout_move * 1e3:.3g} mV from the settled state, "
                           f"more than {SEED_VOUT_V * 1e3:g} mV")
    worst = 0.0
    for cell in CELLS:
        settled_vds = state[f"v(xdut.{cell}.a)"][-1] - state[f"v(xdut.{cell}.s)"][-1]
        move = found[f"vds_{cell}_op"] / settled_vds - 1
        if abs(move) > SEED_VDS:
            raise RuntimeError(f"the operating point has VDS of {cell} {move * 100:.3g} % from the settled "
                               f"state, more than {SEED_VDS * 100:g} %")
        worst = max(worst, abs(move))
    return vout_move, worst
