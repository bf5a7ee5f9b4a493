#!/usr/bin/env python3
"""Whole circuit with its logic: test-mode count at code 512 (DIV4 low) against the step-response corner."""
import math
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent / "lib"))
import settled  # noqa: E402
import spice_run  # noqa: E402

CODE = 512
F_CLK = 100e3
START_US = 2000        # after READY; the HOLD that follows covers the VDS loops
STOP_MS = 29           # START, two HOLDs of 5 ms and two ramps of 7.3 ms at the slowest corner, with margin
MAX_STEP = "2u"         # well under the clock period, so the Icarus shim never sees time go back

COUNT_DECK = """anntune test-mode count at code {code}
.include {header}
.include {netlist}
.include {root}/cells/anntune.sp
.include {root}/benches/lib/logic_pins.inc
.model anntune_ctrl_vvp d_cosim simulation="ivlng" sim_args=["{root}/build/cosim/anntune_ctrl_cosim.vvp"]
* DONE is bridged out only to end the run when the count is complete.
Adone [done] [done_level] done_bridge
.model done_bridge dac_bridge(out_low=0 out_high=1 out_undef=0.5 t_rise=20n t_fall=20n)
.option {options}
.option klu
* The run starts at power-up from 0 V, because the logic's outputs read as code 0 at the operating
* point. The ramp passes through weak inversion everywhere, where the default truncation tolerance
* takes steps that Newton cannot follow.
.option trtol=1

* TESTER
* VIN is held 300 mV above VCM, as the tester does in test mode.
{supplies}
Vrst rst_source 0 PWL(0 0 150u 0 150.1u {{vddd}})
Rrst rst_source rst_n 1k
Vtest test_source 0 PWL(0 0 200u 0 200.1u {{vddd}})
Rtest test_source test 1k
Vstart start_source 0 PWL(0 0 {start}u 0 {start_edge}u {{vddd}} {start_end}u {{vddd}} {start_fall}u 0)
Rstart start_source start 1k
{code_pins}

XDUT vdd vddd 0 vin vcm vout iref t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14
+ b0 b1 b2 b3 b4 b5 div4 tm ph hold cen cmpo ready anntune

.control
set num_threads=1
save v(xdut.y) v(hold) v(ready) v(done_level)
stop when v(done_level) gt 0.5
tran {step} {stop}m 0 {step} uic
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
let trace = time
let end_time = trace[length(trace) - 1]
echo "end_s = $&end_time"
"""

def code_pins(code, new_code=None, change_us=0, div4=False, new_div4=None):
    """The tester's CODE[9:0] and DIV4 at VDDD levels through 10k, optionally rewritten at change_us."""
    pins = [(f"code{bit}", code >> bit & 1, code >> bit & 1 if new_code is None else new_code >> bit & 1)
            for bit in range(10)]
    pins.append(("div4_pin", int(div4), int(div4 if new_div4 is None else new_div4)))
    lines = []
    for name, old, new in pins:
        if old == new:
            lines.append(f"V{name} {name}_source 0 {{vddd*{old}}}")
        else:
            lines.append(f"V{name} {name}_source 0 PWL(0 {{vddd*{old}}} {change_us}u {{vddd*{old}}} "
                         f"{change_us + 0.1}u {{vddd*{new}}})")
        lines.append(f"R{name} {name}_source {name} 10k")
    return "\n".join(lines)


def measure_count(folder, fields, name, code, stop_ms, new_code=None, change_us=0.0, start_us=START_US,
                  div4=False, new_div4=None):
    """Run one START in test mode and return COUNT; an unfinished count, ERR or OVF fails."""
    pins = code_pins(code, new_code, change_us, div4, new_div4)
    deck = COUNT_DECK.format(code=code, code_pins=pins, step=MAX_STEP,
                             supplies=settled.supplies(vin="2.4"),
                             stop=stop_ms, read_status=READ_STATUS, start=start_us,
                             start_edge=start_us + 0.1, start_end=start_us + 50, start_fall=start_us + 50.1,
                             **fields)
    status = spice_run.read_figures(spice_run.run(folder, name, deck), ["count", "done", "err", "ovf"])
    count = int(status["count"])
    if status["done"] != 1 or status["err"] or status["ovf"] or count <= 0:
        raise RuntimeError(f"{name}: no valid count: {status}")
    return count


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    fields = spice_run.prepare(folder)

    count = measure_count(folder, fields, "function_count", CODE, STOP_MS)
    response = settled.corner_frequency(folder, fields, CODE, "function_step")

    f0_count = F_CLK / (math.pi * count)
    print(f"count = {count}")
    print(f"f0_count_hz = {f0_count:.5g}")
    print(f"f0_hz = {response['f3db']:.5g}")
    print(f"q = {response['q']:.4g}")
    print(f"f0_error_pct = {abs(f0_count / response['f3db'] - 1) * 100:.4g}")
    return 0


if __name__ == "__main__":
    spice_run.guard("function", main)
