"""Synthetic transient records of benches/dmr.sp with a tanh output current, whose range is known."""
import math

import numpy as np

CODES = (1023, 256, 64, 44, 16)
SWEPT = (1023, 256, 64, 16)
HOLD = 4e-3                # s at each code, read over its last quarter
LEG = 0.5                  # s for 0.8 V of ramp
INPUT_STEP = 2e-3          # V between rows on a ramp
HOLD_ROWS = 80
CODE_STEP = 100e-6         # s

GM_1023 = 13e-9            # S at zero input, in proportion to the code
LSB = 110e-12              # A of ITUNE a code
R = 2.9e6                  # ohm
I_R_SHARE = 1.05           # current in R against I_B, which the figures must not use as I_B
VDS_ERROR = {1023: 0.17, 256: 0.22, 64: 0.32, 44: 0.39, 16: 0.79}   # VDS / (R I_B) - 1
I22 = 76.7e-9              # A
GM22 = 350e-9              # S
TAIL_ERROR = {44: -0.02, 16: 0.01}   # (I0 - 2 gm22 VDS) / (2 I22)

# tanh(v / V) has Gm / Gm0 = 1 / cosh(v / V)^2, which is 0.9 at v = X90 V
X90 = math.acosh(1 / math.sqrt(0.9))

SYMMETRIC = {1023: (1.5, 1.5), 256: (1.4, 1.4), 64: (1.3, 1.3), 16: (1.2, 1.2)}
# positive side smaller at 1023 and 16, negative side smaller at 256, which is the least range
UNEQUAL = {1023: (1.5, 1.8), 256: (1.8, 1.25), 64: (1.6, 1.6), 16: (1.3, 2.0)}


def expected_range_mv(scales):
    """Range at each code in mV: the smaller of the two sides."""
    return {code: 1e3 * X90 * min(scales[code]) for code in scales}


def rib(code):
    """R I_B at one code, in V."""
    return R * 7 / 8 * LSB * code


def vds(code):
    """VDS of the pair at one code, in V."""
    return rib(code) * (1 + VDS_ERROR[code])


def ramp(start, stop):
    """Inputs from start to stop in INPUT_STEP, stop included and start left out."""
    count = int(round(abs(stop - start) / INPUT_STEP))
    return start + (stop - start) * np.arange(1, count + 1) / count


def schedule(held=False):
    """Time, code, input, window flag and input direction of every row.

    At each code the input holds at zero for HOLD, the last quarter being the window, then goes
    to +0.8 V, down to -0.8 V, up to +0.8 V and back to zero, as the deck does. Code 44 holds only.
    With held set, the input stays at zero, as in the mismatch run."""
    rows = []
    now = 0.0
    for index, code in enumerate(CODES):
        if index:
            rows.append((now + CODE_STEP / 2, (CODES[index - 1] + code) / 2, 0.0, 0.0, 0.0))
            now += CODE_STEP
        for time in now + HOLD * np.arange(HOLD_ROWS + 1) / HOLD_ROWS:
            rows.append((time, code, 0.0, float(time - now >= 0.75 * HOLD - 1e-12), 0.0))
        now += HOLD
        if code not in SWEPT:
            continue
        position = 0.0
        for target in (0.8, -0.8, 0.8, 0.0):
            direction = math.copysign(1.0, target - position)
            for value in ramp(position, target):
                rows.append((now + LEG * abs(value - position) / 0.8, code, value, 0.0, direction))
            now += LEG * abs(target - position) / 0.8
            position = target
    table = np.array(rows)
    if held:
        table[:, 2] = 0.0
        table[:, 4] = 0.0
    return table


def record(scales, sign=1.0, held=False, lag=0.0, drift=None):
    """Columns of a record; scales gives the (positive, negative) tanh scale in V at each swept code.

    lag (V) shifts the output against the input along each ramp, as a lagging cell would. drift
    maps a column name to (code, change) and moves that column linearly by change (relative, or
    V at the input for iout) across the hold at that code."""
    table = schedule(held)
    time, code, vdiff, window, direction = table.T
    scale = np.ones_like(time)
    for row, value in enumerate(code):
        for level, (positive, negative) in scales.items():
            if value == level:
                scale[row] = positive if vdiff[row] >= 0 else negative
    gm0 = GM_1023 * code / 1023
    iout = sign * gm0 * scale * np.tanh((vdiff - lag * direction) / scale)
    itune = LSB * code
    ib = 7 / 8 * itune
    pair_vds = np.array([vds(value) if value in VDS_ERROR else rib(value) for value in code])
    error = np.array([TAIL_ERROR.get(value, 0.0) for value in code])
    i0 = 2 * GM22 * pair_vds + 2 * I22 * error
    columns = {"code_value": code, "vdiff": vdiff, "window_flag": window, "iout": iout, "ioutq": iout * 5 / 12,
               "vds": pair_vds, "i0": i0,
               "irepa": np.full_like(time, I22 - GM22 * 5e-3), "irepb": np.full_like(time, I22 + GM22 * 5e-3),
               "itune_pin": itune, "r_drop": 1.5 * R * I_R_SHARE * ib, "i_r": I_R_SHARE * ib}
    for name, (level, change) in (drift or {}).items():
        rows = np.flatnonzero(code == level)
        hold = rows[vdiff[rows] == 0]
        hold = hold[time[hold] <= time[rows[0]] + HOLD]
        share = (time[hold] - time[hold[0]]) / HOLD
        if name == "iout":
            columns[name][hold] += GM_1023 * level / 1023 * change * share
        else:
            columns[name][hold] *= 1 + change * share
    return time, columns


def write(folder, time, columns, log_text="", rows=None):
    """dmr_record.txt as wrdata writes it (time first, names in the header) and a run.log."""
    names = list(columns)
    table = np.column_stack([time] + [columns[name] for name in names])
    if rows is not None:
        table = table[rows]
    with open(folder / "dmr_record.txt", "w") as handle:
        handle.write(" ".join(["time"] + names) + "\n")
        for line in table:
            handle.write(" ".join(f"{value:.10e}" for value in line) + "\n")
    (folder / "run.log").write_text(log_text + f"\nNo. of Data Rows : {len(table)}\nrecord_points = {len(table)}\n")
