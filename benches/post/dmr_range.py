#!/usr/bin/env python3
"""Differential range, Gm, VDS and tail current of gm_cell from the transient record of benches/dmr.sp."""
import argparse
import os
import sys

import numpy as np

import converged
import settling

RANGE_CODES = (1023, 256, 64, 16)
VDS_CODES = (1023, 256, 64, 16)
TAIL_CODES = (44, 16)
CODES = (1023, 256, 64, 44, 16)
CODE_TOLERANCE = 1e-4      # relative; the schedule's codes differ by at least 36 %
ZERO_INPUT = 1e-6          # V
BAND = 0.1                 # the range ends where Gm leaves Gm0 by 10 %, either way
REPLICA_STEP = 10e-3       # V, gate difference of the two M22 replicas
GRID = 1e-3                # V, each ramp is resampled on this input grid
SLOPE_HALF_WIDTH = 40e-3   # V, each side of a point in the slope fit
IB_SHARE = 7 / 8           # I_B / I_tune, XM3A against the XM13 diode
VDS_FLOOR = 5e-3           # V, VDS errors are read against at least this, so 2 % of it is 0.1 mV
R_SHARE = 1 / 1.5          # R / (RD + R) with RD = R / 2, the bars between tail and tc
VDS_DRIFT_LIMIT = 1e-3     # relative
I0_DRIFT_LIMIT = 1e-3      # relative
IOUT_DRIFT_LIMIT = 0.1e-3  # V, referred to the input through Gm0
LAG_LIMIT = 2e-3           # V, half the difference of a band edge between the two ramps
COLUMNS = ("code_value", "vdiff", "window_flag", "iout", "ioutq", "vds", "i0", "irepa", "irepb",
           "itune_pin", "r_drop", "i_r")


def read_record(path):
    """Columns of the transient record, checked for names and numbers."""
    table = settling.read_table(path)
    missing = [name for name in COLUMNS if name not in table]
    if missing:
        raise ValueError(f"{path}: no column {', '.join(missing)}")
    for name in COLUMNS:
        if not np.all(np.isfinite(table[name])):
            raise ValueError(f"{path}: {name} is not finite everywhere")
    return table


def record_points(log_path):
    """Number of record rows that the deck reported in its log."""
    with open(log_path, errors="replace") as handle:
        for line in handle:
            name, _, value = line.partition("=")
            if name.strip() == "record_points":
                return int(float(value))
    raise ValueError(f"{log_path}: no record_points line")


def segment(table, code):
    """Rows of the record at one code, which must be one unbroken run."""
    rows = np.flatnonzero(np.abs(table["code_value"] / code - 1) < CODE_TOLERANCE)
    if rows.size == 0:
        raise ValueError(f"no record at code {code}")
    if np.any(np.diff(rows) != 1):
        raise ValueError(f"the record visits code {code} more than once")
    return rows


def window(table, code):
    """Rows of the settling window at one code: one run, at zero input, before the sweep."""
    rows = segment(table, code)
    inside = rows[table["window_flag"][rows] > 0.5]
    if inside.size < 2:
        raise ValueError(f"code {code}: no settling window")
    if np.any(np.diff(inside) != 1):
        raise ValueError(f"code {code}: the settling window is broken")
    if np.any(np.abs(table["vdiff"][rows[rows <= inside[-1]]]) > ZERO_INPUT):
        raise ValueError(f"code {code}: the input moves before the end of the settling window")
    return inside


def window_values(table, code, names):
    """Means and drifts over the settling window at one code, by column name."""
    rows = window(table, code)
    time = table["time"]
    start, stop = time[rows[0]], time[rows[-1]]
    means = {name: settling.window_mean(time, table[name], start, stop) for name in names}
    drifts = {name: settling.window_drift(time, table[name], start, stop) for name in names}
    return means, drifts


def check_drift(code, name, drift, limit, unit):
    """Refuse a window in which a value still moves by more than limit."""
    if not abs(drift) <= limit:
        raise ValueError(f"code {code}: {name} moved {drift:.3g} {unit} over the settling window, "
                         f"more than {limit:.3g} {unit}, so the cell has not settled")


def ramps(table, code):
    """Rows of the full ramps after the window: down from the positive peak to the negative one, and back up."""
    rows = segment(table, code)
    rows = rows[rows >= window(table, code)[-1]]
    vdiff = table["vdiff"][rows]
    if np.max(vdiff) <= ZERO_INPUT:
        raise ValueError(f"code {code}: the input never goes positive")
    top = int(np.argmax(vdiff))
    bottom = top + int(np.argmin(vdiff[top:]))
    if vdiff[bottom] >= -ZERO_INPUT:
        raise ValueError(f"code {code}: the input never goes negative after its positive peak")
    second_top = bottom + int(np.argmax(vdiff[bottom:]))
    if vdiff[second_top] <= ZERO_INPUT:
        raise ValueError(f"code {code}: the record ends before the input ramps back up")
    result = []
    for begin, end in ((top, bottom), (bottom, second_top)):
        part = rows[begin:end + 1]
        step = np.diff(table["vdiff"][part])
        if not (np.all(step > 0) or np.all(step < 0)):
            raise ValueError(f"code {code}: a ramp of the input is not monotonic")
        result.append(part)
    return result


def characteristic(table, rows):
    """Input grid, with zero on it, and both output currents along one ramp."""
    vdiff = table["vdiff"][rows]
    order = np.argsort(vdiff)
    low = int(np.ceil(vdiff[order][0] / GRID - 1e-9))
    high = int(np.floor(vdiff[order][-1] / GRID + 1e-9))
    grid = GRID * np.arange(low, high + 1)
    return (grid, np.interp(grid, vdiff[order], table["iout"][rows][order]),
            np.interp(grid, vdiff[order], table["ioutq"][rows][order]), -low)


def slope(vdiff, current):
    """d(current)/d(vdiff), least-squares line over SLOPE_HALF_WIDTH each side, less at the ends.

    The window matches the five 20 mV points of the earlier DC path, and it averages the
    picoamperes that the solver leaves on the output currents at code 16."""
    half = int(round(SLOPE_HALF_WIDTH / GRID))
    x = vdiff - vdiff.mean()
    y = current - current.mean()
    sums = [np.concatenate(([0.0], np.cumsum(values))) for values in (np.ones_like(x), x, y, x * y, x * x)]
    index = np.arange(len(x))
    low = np.maximum(index - half, 0)
    high = np.minimum(index + half + 1, len(x))
    count, sum_x, sum_y, sum_xy, sum_xx = (total[high] - total[low] for total in sums)
    return (count * sum_xy - sum_x * sum_y) / (count * sum_xx - sum_x ** 2)


def band_edge(vdiff, ratio, centre, step, code):
    """Least |vdiff| on one side at which Gm / Gm0 leaves 1 +/- BAND, interpolated."""
    index = centre + step
    while 0 <= index < len(vdiff):
        deviation = abs(ratio[index] - 1)
        if deviation >= BAND:
            previous = abs(ratio[index - step] - 1)
            fraction = (BAND - previous) / (deviation - previous)
            edge = vdiff[index - step] + fraction * (vdiff[index] - vdiff[index - step])
            return abs(edge)
        index += step
    side = "positive" if step > 0 else "negative"
    raise ValueError(f"code {code}: Gm stays within {BAND:.0%} of Gm0 out to the {side} end of the sweep")


def edges(table, code, rows):
    """Gm0, the 5/12 output's Gm0 and the band edges on the positive and negative side, along one ramp."""
    vdiff, iout, ioutq, centre = characteristic(table, rows)
    gm = slope(vdiff, iout)
    gmq = slope(vdiff, ioutq)
    gm0 = gm[centre]
    if not gm0 > 0:
        raise ValueError(f"code {code}: Gm at zero input is {gm0:g} S, not positive")
    ratio = gm / gm0
    return gm0, gmq[centre], band_edge(vdiff, ratio, centre, 1, code), band_edge(vdiff, ratio, centre, -1, code)


def code_range(table, code):
    """Gm0, the 5/12 output's Gm0, the range (smaller side) and the lag, in S and V, at one code.

    A lagging output moves each band edge outward on the ramp that leaves zero towards it and
    inward on the other ramp, so each side's edge is the mean of the two ramps, and half their
    difference is the lag."""
    down, up = ramps(table, code)
    gm_down, gmq_down, back_positive, out_negative = edges(table, code, down)
    gm_up, gmq_up, out_positive, back_negative = edges(table, code, up)
    lag = max(abs(out_positive - back_positive), abs(out_negative - back_negative)) / 2
    if lag > LAG_LIMIT:
        raise ValueError(f"code {code}: the band edges of the two ramps differ by up to "
                         f"{2 * lag * 1e3:.3g} mV, so the sweep is too fast")
    positive = (out_positive + back_positive) / 2
    negative = (out_negative + back_negative) / 2
    return (gm_down + gm_up) / 2, (gmq_down + gmq_up) / 2, min(positive, negative), lag


def tail(means):
    """I0, the expected 2 gm22 VDS and the path error as a share of I22."""
    gm22 = (means["irepb"] - means["irepa"]) / REPLICA_STEP
    expected = 2 * gm22 * means["vds"]
    # I0 / 2 is the difference I21 - I22, so its error is read against the mean replica current I22
    error = (means["i0"] - expected) / (means["irepa"] + means["irepb"])
    return means["i0"], expected, error


def tail_figures(table):
    """I0 against 2 gm22 VDS at the tail codes, VDS at code 16, and the drifts behind them."""
    summary = {}
    for code in TAIL_CODES:
        means, drifts = window_values(table, code, ("vds", "i0", "irepa", "irepb"))
        check_drift(code, "VDS", drifts["vds"], VDS_DRIFT_LIMIT * abs(means["vds"]), "V")
        check_drift(code, "I0", drifts["i0"], I0_DRIFT_LIMIT * abs(means["i0"]), "A")
        measured, expected, error = tail(means)
        if code == 16:
            summary["vds_16_mv"] = means["vds"] * 1e3
        summary[f"i0_{code}_na"] = measured * 1e9
        summary[f"i0_{code}_expected_na"] = expected * 1e9
        summary[f"tail_error_{code}_pct"] = 100 * error
        summary[f"i0_drift_{code}_pct"] = 100 * drifts["i0"] / means["i0"]
    return summary


def vds_figures(table):
    """VDS of the pair against R I_B at every code, with R and I_B read from the record.

    vds_error_pct is the worst over VDS_CODES of |VDS - R I_B| against R I_B or VDS_FLOOR,
    whichever is larger."""
    summary = {}
    worst = []
    for code in CODES:
        means, drifts = window_values(table, code, ("vds", "itune_pin", "r_drop", "i_r"))
        check_drift(code, "VDS", drifts["vds"], VDS_DRIFT_LIMIT * abs(means["vds"]), "V")
        if not (means["i_r"] > 0 and means["itune_pin"] > 0 and means["r_drop"] > 0):
            raise ValueError(f"code {code}: no current in R or in ITUNE")
        resistance = R_SHARE * means["r_drop"] / means["i_r"]
        target = resistance * IB_SHARE * means["itune_pin"]
        summary[f"vds_{code}_mv"] = means["vds"] * 1e3
        summary[f"rib_{code}_mv"] = target * 1e3
        summary[f"vds_error_{code}_pct"] = 100 * (means["vds"] / target - 1)
        summary[f"vds_drift_{code}_pct"] = 100 * drifts["vds"] / means["vds"]
        if code == 1023:
            summary["r_mohm"] = resistance * 1e-6
        if code in VDS_CODES:
            worst.append(100 * abs(means["vds"] - target) / max(target, VDS_FLOOR))
    return {"vds_error_pct": max(worst), **summary}


def figures(table):
    """Every figure of the bench, in print order."""
    results = {}
    ranges = {}
    for code in RANGE_CODES:
        gm0, gmq0, span, lag = code_range(table, code)
        _, drifts = window_values(table, code, ("iout",))
        input_drift = drifts["iout"] / gm0
        check_drift(code, "the output current referred to the input", input_drift, IOUT_DRIFT_LIMIT, "V")
        ranges[code] = span * 1e3
        results[f"dmr_{code}_mv"] = span * 1e3
        results[f"gm_{code}_ns"] = gm0 * 1e9
        results[f"lag_{code}_mv"] = lag * 1e3
        results[f"iout_drift_{code}_uv"] = input_drift * 1e6
        if code == 1023:
            results["outq_ratio"] = gmq0 / gm0
    widest = max(ranges.values())
    least = min(ranges.values())
    summary = {"dmr_min_mv": least, "dmr_spread_pct": 100 * (widest - least) / widest}
    summary.update(vds_figures(table))
    summary.update(tail_figures(table))
    summary.update(results)
    return summary


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--file", default="dmr_record.txt")
    parser.add_argument("--log", default="run.log")
    parser.add_argument("--tail-only", action="store_true", help="a record held at zero input: tail figures only")
    args = parser.parse_args()
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        log = os.path.join(folder, args.log)
        converged.check_log(log)
        table = read_record(os.path.join(folder, args.file))
        expected_points = record_points(log)
        if len(table["vdiff"]) != expected_points:
            raise ValueError(f"{args.file}: {len(table['vdiff'])} rows, the deck wrote {expected_points}")
        values = tail_figures(table) if args.tail_only else figures(table)
    except (OSError, ValueError) as error:
        print(f"dmr_range: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
