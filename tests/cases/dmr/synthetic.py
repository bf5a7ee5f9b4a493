"""Synthetic path records of benches/dmr.sp with a tanh output current, whose range is known."""
import math

import numpy as np

# the path of benches/dmr.sp: VPATH from 0 to 20 in steps of 0.025
PATH = np.linspace(0.0, 20.0, 801)
CODE_KNOTS = ((0, 1023), (4, 1023), (5, 256), (9, 256), (10, 64), (14, 64), (15, 44), (16, 16), (20, 16))
INPUT_KNOTS = ((0, 0), (1, 0.8), (2, 0), (3, -0.8), (4, 0),
               (5, 0), (6, 0.8), (7, 0), (8, -0.8), (9, 0),
               (10, 0), (11, 0.8), (12, 0), (13, -0.8), (14, 0),
               (16, 0), (17, 0.8), (18, 0), (19, -0.8), (20, 0))

GM_1023 = 13e-9            # S at zero input, in proportion to the code
VDS_1023 = 0.342           # V, in proportion to the code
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


def path(scales, sign=1.0, held=False):
    """Columns of a path record; scales gives (positive, negative) tanh scale in V at each code.

    With held set, the input stays at zero, as in the mismatch run."""
    log_code = np.interp(PATH, [knot[0] for knot in CODE_KNOTS], [math.log(knot[1]) for knot in CODE_KNOTS])
    code = np.exp(log_code)
    vdiff = np.interp(PATH, [knot[0] for knot in INPUT_KNOTS], [knot[1] for knot in INPUT_KNOTS])
    if held:
        vdiff = np.zeros_like(PATH)
    scale = np.ones_like(PATH)
    for row, value in enumerate(code):
        for level, (positive, negative) in scales.items():
            if abs(value / level - 1) < 1e-6:
                scale[row] = positive if vdiff[row] >= 0 else negative
    gm0 = GM_1023 * code / 1023
    iout = sign * gm0 * scale * np.tanh(vdiff / scale)
    vds = VDS_1023 * code / 1023
    error = np.zeros_like(PATH)
    for level, share in TAIL_ERROR.items():
        error[np.abs(code / level - 1) < 1e-6] = share
    i0 = 2 * GM22 * vds + 2 * I22 * error
    return {"code_value": code, "vdiff": vdiff, "iout": iout, "ioutq": iout * 5 / 12, "vds": vds, "i0": i0,
            "irepa": np.full_like(PATH, I22 - GM22 * 5e-3), "irepb": np.full_like(PATH, I22 + GM22 * 5e-3)}


def write(folder, columns, log_text="", rows=None):
    """dmr_path.txt as wrdata writes it (scale first, names in the header) and a run.log."""
    names = list(columns)
    table = np.column_stack([PATH] + [columns[name] for name in names])
    if rows is not None:
        table = table[rows]
    with open(folder / "dmr_path.txt", "w") as handle:
        handle.write(" ".join(["v-sweep"] + names) + "\n")
        for line in table:
            handle.write(" ".join(f"{value:.10e}" for value in line) + "\n")
    (folder / "run.log").write_text(log_text + f"\nNo. of Data Rows : {len(table)}\npath_points = {len(table)}\n")
