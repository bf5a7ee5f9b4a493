#!/usr/bin/env python3
"""Whole circuit with its logic at one corner: test-mode count at code 512 against the .ac corner."""
import math
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import spice_run  # noqa: E402

CODE = 512
F_CLK = 100e3
STOP_MS = 36           # two HOLDs of 5 ms and two ramps of 7.3 ms at the slowest corner, with margin
MAX_STEP = "10u"

COUNT_DECK = """anntune test-mode count at code {code}
.include {header}
.include {netlist}
.include {root}/cells/anntune.sp
.include {root}/benches/lib/board.inc
.include {root}/benches/lib/logic_pins.inc
.model anntune_ctrl_vvp d_cosim simulation="ivlng" sim_args=["{root}/build/cosim/anntune_ctrl_cosim.vvp"]
.option {options}

VDD vdd 0 {{vdd}}

* TESTER
* VIN is held 300 mV above VCM, as the tester does in test mode.
VIN vin_source 0 2.4
RIN vin_source vin 10k
Vrst rst_source 0 PWL(0 0 5u 0 5.1u {{vddd}})
Rrst rst_source rst_n 1k
Vtest test_source 0 PWL(0 0 20u 0 20.1u {{vddd}})
Rtest test_source test 1k
Vstart start_source 0 PWL(0 0 {start}u 0 {start_edge}u {{vddd}} {start_end}u {{vddd}} {start_fall}u 0)
Rstart start_source start 1k
{code_pins}

.control
set num_threads=1
save v(xdut.y) v(hold)
tran {step} {stop}m 0 {step}
{read_status}
.endc
.end
"""

READ_STATUS = """let count = 0
let weight = 1
foreach bit count0 count1 count2 count3 count4 count5 count6 count7 count8 count9 count10 count11 count12 count13
  let trace = $bit
  let count = count + weight * trace[length(trace) - 1]
  let weight = weight * 2
end
let trace = done
let done_flag = trace[length(trace) - 1]
let trace = err
let err_flag = trace[length(trace) - 1]
let trace = ovf
let ovf_flag = trace[length(trace) - 1]
echo "count = $&count"
echo "done = $&done_flag"
echo "err = $&err_flag"
echo "ovf = $&ovf_flag"
"""

AC_DECK = """anntune corner at code {code}
.include {header}
.include {netlist}
.include {root}/cells/anntune.sp
.include {root}/benches/lib/board.inc
.include {root}/benches/lib/filter_mode.inc
.include {root}/benches/lib/code.inc
.param code={code}
.option {options}

VDD vdd 0 {{vdd}}
VIN vin_source 0 dc 2.1 ac 1
RIN vin_source vin 10k

.control
set num_threads=1
save v(vout)
{runs}
.endc
.end
"""

AC_RUN = """alterparam code={code}
reset
ac dec 100 0.3 1k
meas ac gain_{index} find vdb(vout) at=0.3
let level_{index} = gain_{index} - 3
meas ac corner_{index} when vdb(vout)=level_{index} fall=1
echo "corner_{index} = $&corner_{index}"
"""


def code_pins(code, new_code=None, change_us=0):
    """CODE[9:0] at VDDD levels through the tester's pin resistance, optionally rewritten at change_us."""
    lines = []
    for bit in range(10):
        old = code >> bit & 1
        new = old if new_code is None else new_code >> bit & 1
        if old == new:
            lines.append(f"Vcode{bit} code{bit}_source 0 {{vddd*{old}}}")
        else:
            lines.append(f"Vcode{bit} code{bit}_source 0 PWL(0 {{vddd*{old}}} {change_us}u {{vddd*{old}}} "
                         f"{change_us + 0.1}u {{vddd*{new}}})")
        lines.append(f"Rcode{bit} code{bit}_source code{bit} 10k")
    return "\n".join(lines)


def measure_count(folder, fields, name, code, stop_ms, new_code=None, change_us=0.0, start_us=100.0):
    """Run one START in test mode and return COUNT; an unfinished count, ERR or OVF fails."""
    deck = COUNT_DECK.format(code=code, code_pins=code_pins(code, new_code, change_us), step=MAX_STEP,
                             stop=stop_ms, read_status=READ_STATUS, start=start_us,
                             start_edge=start_us + 0.1, start_end=start_us + 50, start_fall=start_us + 50.1,
                             **fields)
    status = spice_run.read_figures(spice_run.run(folder, name, deck), ["count", "done", "err", "ovf"])
    count = int(status["count"])
    if status["done"] != 1 or status["err"] or status["ovf"] or count <= 0:
        raise RuntimeError(f"{name}: no valid count: {status}")
    return count


def ac_corners(folder, fields, name, codes):
    """-3 dB corner of VOUT/VIN at each code, from .ac."""
    runs = "".join(AC_RUN.format(code=code, index=index) for index, code in enumerate(codes))
    log = spice_run.run(folder, name, AC_DECK.format(code=codes[0], runs=runs, **fields))
    found = spice_run.read_figures(log, [f"corner_{index}" for index in range(len(codes))])
    return [found[f"corner_{index}"] for index in range(len(codes))]


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    fields = spice_run.prepare(folder)

    count = measure_count(folder, fields, "function_count", CODE, STOP_MS)
    f0_ac = ac_corners(folder, fields, "function_ac", [CODE])[0]

    f0_count = F_CLK / (math.pi * count)
    print(f"count = {count}")
    print(f"f0_count_hz = {f0_count:.5g}")
    print(f"f0_ac_hz = {f0_ac:.5g}")
    print(f"f0_error_pct = {abs(f0_count / f0_ac - 1) * 100:.4g}")
    return 0


if __name__ == "__main__":
    spice_run.guard("function", main)
