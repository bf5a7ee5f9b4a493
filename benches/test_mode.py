"""Test-mode count of the whole filter with the logic's pins driven from the bench on a fixed schedule."""
import math
import sys
from pathlib import Path

import numpy as np

BENCHES = Path(__file__).resolve().parent
sys.path.insert(0, str(BENCHES))
sys.path.insert(0, str(BENCHES / "lib"))
sys.path.insert(0, str(BENCHES / "post"))
import settled  # noqa: E402
import settling  # noqa: E402
import spice_run  # noqa: E402
import trim_fit  # noqa: E402

F_CLK = trim_fit.F_CLK
PERIOD = 1 / F_CLK
HOLD_CYCLES = 500          # anntune_ctrl's HOLD
LATENCY = 3                # cycles that the logic takes off the sum of both ramps
TEST_US = 200
WRITE_US = 3000            # the tester writes the second code and DIV4 here
START_US = 3105            # and pulses START here, between two clock edges
START_EDGES = 3            # START is taken on the third edge: two synchroniser flops and the edge detector
TEST_EDGES = 2             # TM and CEN follow TEST through its synchroniser
SEEN_EDGES = 2             # a trip reaches the sequencer two edges after the first edge that samples it
EDGE_S = 20e-9             # rise and fall time of the logic's outputs
HOLD_DELAY_S = 1e-6        # from a clock edge to HOLD at the analog top
WINDOW_FACTOR = 1.5        # window of each ramp against the planned ramp
WINDOW_SPARE = 20          # cycles
MAX_STEP = "20u"
TOP_CODE = 1023

DECK = """anntune event-light test-mode count at code {code}{written}
.include {header}
.include {netlist}
.include {root}/cells/anntune.sp
.include {pdk}/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.option {options}
.option klu
* The run starts at power-up from 0 V, and the ramp passes through weak inversion everywhere, where
* the default truncation tolerance takes steps that Newton cannot follow.
.option trtol=1

{supplies}
* CODE PINS
{code_pins}

* TEST-MODE PINS
* Each output of the logic switches on its clock edge and reaches the analog top through a kit buffer.
{logic_pins}
CCMPO cmpo 0 5f
CREADY ready 0 5f

XDUT vdd vddd 0 vin vcm vout iref t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14
+ b0 b1 b2 b3 b4 b5 div4 tm ph hold cen cmpo ready anntune

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save {saves}
tran {step} {stop} 0 {step} uic
wrdata {table} {saves}
.endc
.end
"""

SAVES = ("v(cmpo)", "v(vddd)", "v(hold)", "v(ph)", "v(xdut.y)")


class NoTrip(RuntimeError):
    """A ramp that did not trip inside its window."""


# SCHEDULE

def edge_after(time_s):
    """Index of the first clock edge after a time; edges sit at whole periods."""
    return math.floor(time_s / PERIOD + 1e-9) + 1


def ramp_window(planned_count, factor=WINDOW_FACTOR):
    """Cycles given to each ramp for a planned count, which both ramps share about equally."""
    if planned_count <= 0 or factor <= 0:
        raise ValueError(f"planned count {planned_count:g} and factor {factor:g} must be positive")
    return math.ceil(planned_count / 2 * factor) + SEEN_EDGES + WINDOW_SPARE


def schedule(window_1, window_2):
    """Clock edges of the sequence: TM and CEN on, each HOLD release, HOLD 2 and the end."""
    if min(window_1, window_2) <= SEEN_EDGES:
        raise ValueError(f"windows of {window_1} and {window_2} cycles leave no ramp")
    plan = {"test": edge_after(TEST_US * 1e-6) + TEST_EDGES - 1}
    plan["release_1"] = edge_after(START_US * 1e-6) + START_EDGES - 1 + HOLD_CYCLES
    plan["hold_2"] = plan["release_1"] + window_1
    plan["release_2"] = plan["hold_2"] + HOLD_CYCLES
    plan["end"] = plan["release_2"] + window_2
    return plan


def pin_source(name, transitions):
    """PWL source at VDDD levels, low at power-up, switching at each (clock edge, level)."""
    points = ["0 0"]
    level = 0
    for edge, new in transitions:
        when = edge * PERIOD
        points.append(f"{when * 1e6:.3f}u {{vddd*{level}}} {(when + EDGE_S) * 1e6:.3f}u {{vddd*{new}}}")
        level = new
    return (f"V{name} {name}_logic 0 PWL({' '.join(points)})\n"
            f"Xbuf_{name} {name} {name}_logic vddd 0 sg13g2_buf_1\n"
            f"Cw_{name} {name} 0 5f")


def logic_pins(plan):
    """TM, PH, HOLD and CEN as the logic drives them through one START."""
    # HOLD follows TEST directly, and HOLD 2 and PH come on the same edge.
    test_edge = TEST_US * 1e-6 / PERIOD
    return "\n".join([
        pin_source("tm", [(plan["test"], 1)]),
        pin_source("cen", [(plan["test"], 1)]),
        pin_source("hold", [(test_edge, 1), (plan["release_1"], 0), (plan["hold_2"], 1), (plan["release_2"], 0)]),
        pin_source("ph", [(plan["hold_2"], 1)]),
    ])


def range_name(div4):
    return "DIV4 high" if div4 else "DIV4 low"


def deck(fields, code, plan, table, new_code=None, step=MAX_STEP, div4=False, new_div4=None):
    """The count's transient from power-up at code and div4, with new_code and new_div4 written at WRITE_US.

    DIV4 is written only with a code, and keeps its level when new_div4 is not given.
    """
    if new_code is None and new_div4 is not None:
        raise ValueError("DIV4 is written only with a code")
    writes, written = [], ""
    if new_code is not None:
        new_div4 = div4 if new_div4 is None else new_div4
        writes = [(WRITE_US * 1e-3, new_code, new_div4)]
        written = f", then {new_code} with {range_name(new_div4)}"
    stop = (plan["end"] + 1) * PERIOD
    return DECK.format(code=f"{code} with {range_name(div4)}", written=written,
                       supplies=settled.supplies(vin="2.4"),
                       code_pins=settled.code_sequence(writes, first=code, div4=div4), logic_pins=logic_pins(plan),
                       saves=" ".join(SAVES), step=step, stop=f"{stop:.6g}", table=table, **fields)


# RAMPS

def crossings(time, value, level):
    """Times at which value passes through level, interpolated, each with +1 rising or -1 falling."""
    time = np.asarray(time, dtype=float)
    value = np.asarray(value, dtype=float)
    above = value > level
    found = []
    for index in np.nonzero(above[1:] != above[:-1])[0]:
        fraction = (level - value[index]) / (value[index + 1] - value[index])
        direction = 1 if value[index + 1] > value[index] else -1
        found.append((float(time[index] + fraction * (time[index + 1] - time[index])), direction))
    return found


def ramp_time(time, cmpo, threshold, release_edge, window, rising):
    """Time from a HOLD release to the comparator's trip, read from CMPO as the logic samples it.

    The comparator must sit untripped at the last two edges of the HOLD and at the release, as the
    logic's ERR check asks, and must trip exactly once, in the ramp's own direction, early enough
    that the logic would see it inside the window.
    """
    release = release_edge * PERIOD
    end = (release_edge + window) * PERIOD
    if not (time[0] <= release - 2 * PERIOD and end <= time[-1]):
        raise ValueError(f"ramp from {release:g} to {end:g} s is not inside the record")
    sign = 1 if rising else -1
    for edge in range(release_edge - 2, release_edge + 1):
        level = settling.value_at(time, cmpo, edge * PERIOD)
        if sign * (level - threshold) >= 0:
            raise RuntimeError(f"ERR: the comparator has already tripped at {edge * PERIOD * 1e3:.5g} ms, "
                               f"before the HOLD released at {release * 1e3:.5g} ms")
    inside = [(when, direction) for when, direction in crossings(time, cmpo, threshold) if release < when < end]
    if not inside:
        raise NoTrip(f"no trip between {release * 1e3:.5g} and {end * 1e3:.5g} ms")
    if len(inside) > 1 or inside[0][1] != sign:
        edges = ", ".join(f"{'rising' if direction > 0 else 'falling'} at {when * 1e3:.5g} ms"
                          for when, direction in inside)
        raise ValueError(f"the ramp from {release * 1e3:.5g} ms expects one {'rising' if rising else 'falling'} "
                         f"trip, CMPO shows {edges}")
    elapsed = inside[0][0] - release
    if math.ceil(elapsed / PERIOD) + SEEN_EDGES > window:
        raise NoTrip(f"the trip at {inside[0][0] * 1e3:.5g} ms comes too late for the logic to see it "
                     f"inside the window")
    return elapsed


def count_of(ramp_1, ramp_2):
    """The logic's COUNT for two ramp times, ceil(t1 / T) + ceil(t2 / T) - 1."""
    if ramp_1 <= 0 or ramp_2 <= 0:
        raise ValueError(f"ramp times {ramp_1:g} and {ramp_2:g} s must be positive")
    # The counter ticks on every edge of a ramp up to the one before its synchronised trip.
    ticks = sum(math.ceil(ramp / PERIOD) + 1 for ramp in (ramp_1, ramp_2))
    return ticks - LATENCY


def check_hold(time, hold, threshold, plan):
    """HOLD must switch at the planned edges, so that the ramps are timed from the record's own releases."""
    found = crossings(time, hold, threshold)
    for edge, direction in ((plan["release_1"], -1), (plan["hold_2"], 1), (plan["release_2"], -1)):
        start = edge * PERIOD
        if not any(start < when < start + HOLD_DELAY_S and sign == direction for when, sign in found):
            raise ValueError(f"HOLD does not {'rise' if direction > 0 else 'fall'} at {start * 1e3:.5g} ms "
                             "as planned")


def ramps(table, plan):
    """Both ramp times of one record, with CMPO read at VDDD / 2 as the logic's input bridge does."""
    for name in ("time", "v(cmpo)", "v(vddd)", "v(hold)"):
        if name not in table:
            raise ValueError(f"the record has no {name}")
    time, cmpo = table["time"], table["v(cmpo)"]
    threshold = 0.5 * settling.value_at(time, table["v(vddd)"], plan["release_1"] * PERIOD)
    if threshold <= 0.2:
        raise RuntimeError(f"VDDD is {2 * threshold:.3g} V at the first release")
    check_hold(time, table["v(hold)"], threshold, plan)
    ramp_1 = ramp_time(time, cmpo, threshold, plan["release_1"], plan["hold_2"] - plan["release_1"], True)
    ramp_2 = ramp_time(time, cmpo, threshold, plan["release_2"], plan["end"] - plan["release_2"], False)
    return ramp_1, ramp_2


# MEASUREMENT

def planned_count(f0_hz):
    return F_CLK / (math.pi * f0_hz)


def measure_count(folder, fields, name, planned, code=TOP_CODE, new_code=None, step=MAX_STEP, div4=False,
                  new_div4=None):
    """COUNT from one START, with both ramp times; a ramp outside its window is run once more, longer."""
    factor = WINDOW_FACTOR
    for attempt in range(2):
        window = ramp_window(planned, factor)
        plan = schedule(window, window)
        run_name = f"{name}_{attempt}" if attempt else name
        table_name = f"{run_name}.txt"
        spice_run.run(folder, run_name, deck(fields, code, plan, table_name, new_code, step, div4, new_div4))
        table = settling.read_table(folder / table_name)
        if table["time"][-1] < plan["end"] * PERIOD:
            raise RuntimeError(f"{run_name}: the transient ended at {table['time'][-1]:g} s")
        try:
            ramp_1, ramp_2 = ramps(table, plan)
        except NoTrip as failure:
            print(f"{run_name}: {failure}, window of {window} cycles", file=sys.stderr)
            factor *= 2
            continue
        count = count_of(ramp_1, ramp_2)
        trim_fit.check_count(count)
        return {"count": count, "t1": ramp_1, "t2": ramp_2}
    raise RuntimeError(f"{name}: a ramp did not trip in a window of {window} cycles either")
