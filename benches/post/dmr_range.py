#!/usr/bin/env python3
"""Differential range, Gm and tail current of gm_cell from the DC path record of benches/dmr.sp."""
import argparse
import os
import sys

import numpy as np

import converged
import settling

RANGE_CODES = (1023, 256, 64, 16)
TAIL_CODES = (44, 16)
CODE_TOLERANCE = 1e-4      # relative; neighbouring path points differ by at least 0.9 %
ZERO_INPUT = 1e-6          # V
BAND = 0.1                 # the range ends where Gm leaves Gm0 by 10 %, either way
REPLICA_STEP = 10e-3       # V, gate difference of the two M22 replicas
SLOPE_POINTS = 2           # each side of a point in the slope fit
COLUMNS = ("code_value", "vdiff", "iout", "ioutq", "vds", "i0", "irepa", "irepb")


def read_path(path):
    """Columns of the path record, checked for names, numbers and length."""
    table = settling.read_table(path)
    missing = [name for name in COLUMNS if name not in table]
    if missing:
        raise ValueError(f"{path}: no column {', '.join(missing)}")
    for name in COLUMNS:
        if not np.all(np.isfinite(table[name])):
            raise ValueError(f"{path}: {name} is not finite everywhere")
    return table


def path_points(log_path):
    """Number of path points that the deck reported in its log."""
    with open(log_path, errors="replace") as handle:
        for line in handle:
            name, _, value = line.partition("=")
            if name.strip() == "path_points":
                return int(float(value))
    raise ValueError(f"{log_path}: no path_points line")


def segment(table, code):
    """Rows of the path at one code, which must be one unbroken run."""
    rows = np.flatnonzero(np.abs(table["code_value"] / code - 1) < CODE_TOLERANCE)
    if rows.size == 0:
        raise ValueError(f"no path segment at code {code}")
    if np.any(np.diff(rows) != 1):
        raise ValueError(f"the path visits code {code} more than once")
    return rows


def zero_row(table, rows, code):
    """First row of a segment with zero differential input."""
    zeros = rows[np.abs(table["vdiff"][rows]) < ZERO_INPUT]
    if zeros.size == 0:
        raise ValueError(f"no zero-input point at code {code}")
    return zeros[0]


def outward_leg(vdiff, rows, sign, code):
    """Rows from zero input out to the peak of one sign, in the order the path ran them."""
    values = sign * vdiff[rows]
    peak = int(np.argmax(values))
    if values[peak] <= ZERO_INPUT:
        raise ValueError(f"code {code}: the input never goes {'positive' if sign > 0 else 'negative'}")
    start = peak
    while start > 0 and values[start - 1] < values[start] and values[start - 1] > -ZERO_INPUT:
        start -= 1
    if abs(values[start]) > ZERO_INPUT:
        raise ValueError(f"code {code}: the {'positive' if sign > 0 else 'negative'} leg does not start at zero input")
    return rows[start:peak + 1]


def sweep(table, code):
    """Input and output currents from the negative peak to the positive peak, outward legs only."""
    rows = segment(table, code)
    vdiff = table["vdiff"]
    positive = outward_leg(vdiff, rows, 1, code)
    negative = outward_leg(vdiff, rows, -1, code)
    order = np.concatenate((negative[:0:-1], positive))
    return vdiff[order], table["iout"][order], table["ioutq"][order], negative.size - 1


def slope(vdiff, current):
    """d(current)/d(vdiff), least-squares line over SLOPE_POINTS points each side, fewer at the ends.

    The solver leaves about a picoampere of noise on the output currents, which a two-point difference
    over 20 mV turns into 1 % of Gm at code 256."""
    result = np.empty_like(current)
    for index in range(len(vdiff)):
        window = slice(max(0, index - SLOPE_POINTS), index + SLOPE_POINTS + 1)
        result[index] = np.polyfit(vdiff[window], current[window], 1)[0]
    return result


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


def code_range(table, code):
    """Gm0, the 5/12 output's Gm0 and the range in V at one code, the smaller side."""
    vdiff, iout, ioutq, centre = sweep(table, code)
    gm = slope(vdiff, iout)
    gmq = slope(vdiff, ioutq)
    gm0 = gm[centre]
    if not gm0 > 0:
        raise ValueError(f"code {code}: Gm at zero input is {gm0:g} S, not positive")
    ratio = gm / gm0
    positive = band_edge(vdiff, ratio, centre, 1, code)
    negative = band_edge(vdiff, ratio, centre, -1, code)
    return gm0, gmq[centre], min(positive, negative)


def tail(table, code):
    """I0, the expected 2 gm22 VDS and the path error as a share of I22, at zero input."""
    row = zero_row(table, segment(table, code), code)
    irepa, irepb = table["irepa"][row], table["irepb"][row]
    gm22 = (irepb - irepa) / REPLICA_STEP
    expected = 2 * gm22 * table["vds"][row]
    measured = table["i0"][row]
    # I0 / 2 is the difference I21 - I22, so its error is read against the mean replica current I22
    error = (measured - expected) / (irepa + irepb)
    return measured, expected, error


def tail_figures(table):
    """I0 against 2 gm22 VDS at the tail codes, and VDS at code 16."""
    row = zero_row(table, segment(table, 16), 16)
    summary = {"vds_16_mv": table["vds"][row] * 1e3}
    for code in TAIL_CODES:
        measured, expected, error = tail(table, code)
        summary[f"i0_{code}_na"] = measured * 1e9
        summary[f"i0_{code}_expected_na"] = expected * 1e9
        summary[f"tail_error_{code}_pct"] = 100 * error
    return summary


def figures(table):
    """Every figure of the bench, in print order."""
    results = {}
    ranges = {}
    for code in RANGE_CODES:
        gm0, gmq0, span = code_range(table, code)
        ranges[code] = span * 1e3
        results[f"dmr_{code}_mv"] = span * 1e3
        results[f"gm_{code}_ns"] = gm0 * 1e9
        if code == 1023:
            results["outq_ratio"] = gmq0 / gm0
    widest = max(ranges.values())
    least = min(ranges.values())
    row = zero_row(table, segment(table, 1023), 1023)
    summary = {"dmr_min_mv": least, "dmr_spread_pct": 100 * (widest - least) / widest,
               "vds_1023_mv": table["vds"][row] * 1e3}
    summary.update(tail_figures(table))
    summary.update(results)
    return summary


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--file", default="dmr_path.txt")
    parser.add_argument("--log", default="run.log")
    parser.add_argument("--tail-only", action="store_true", help="a path held at zero input: tail figures only")
    args = parser.parse_args()
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        log = os.path.join(folder, args.log)
        converged.check_log(log)
        table = read_path(os.path.join(folder, args.file))
        expected_points = path_points(log)
        if len(table["vdiff"]) != expected_points:
            raise ValueError(f"{args.file}: {len(table['vdiff'])} rows, the deck ran {expected_points} points")
        values = tail_figures(table) if args.tail_only else figures(table)
    except (OSError, ValueError) as error:
        print(f"dmr_range: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
