# anntune

anntune is a tunable second-order Gm-C low-pass filter for the sensor inputs of a microcontroller on IHP SG13G2, on 3.3 V hv devices. Three equal transconductors and two 20 pF cap_cmim capacitors form a Butterworth biquad whose corner tunes from 4 to 40 Hz with a 10-bit current DAC. Each transconductor is a triode input pair whose drain-source voltage is held at R I_B by a three-input amplifier, with a tail current I0 = g0 VDS + beta VDS^2 (delta = 1) from replica devices and an rhigh resistor, so its differential range does not shrink at the bottom of the tuning range. A test mode measures the corner with two input-step ramps, a continuous-time comparator and a 14-bit counter, so a tester trims the part in tens of milliseconds.

```
 VIN ──► G1 ──X──► G2 ──Y──► out_buf ──► VOUT
         ▲    │         │               │
         │   C1, GQ    C2, comparator   │
         └──────────────────────────────┘
 IREF ──► bias_gen ──► tune_dac ──► the same ITUNE to G1, G2 and GQ
 CODE, TEST, START, CLK ──► anntune_ctrl ──► DAC selects, test switches
```

| Block | File | What it is |
|---|---|---|
| gm_cell | cells/gm_cell.sp | triode pair, TIA with R, M3/M4 drive, division to OUT and OUTQ (5/12), tune mirror, delta = 1 tail generator |
| tune_dac | cells/tune_dac.sp | 15 thermometer units of 64 LSB and 6 binary bits, three equal sink outputs, 110 pA LSB |
| bias_gen | cells/bias_gen.sp | IREF diode, DAC gate line, 50 nA bias sinks |
| out_buf | cells/out_buf.sp | unity-gain buffer for the 10 pF pin |
| comparator | cells/comparator.sp | continuous-time, nMOS input, off outside test mode |
| level_up, level_down, tgate | cells/ | 1.2 V to 3.3 V shifters and the test switches |
| anntune | cells/anntune.sp | analog top with C1, C2 and the test-mode switches |
| anntune_ctrl | rtl/anntune_ctrl.sv | thermometer decode, two-ramp sequencer, synchroniser, 14-bit counter |

## Status and results

This is the first whole-circuit cut. Every block exists as transistors and works on its own benches at the typical corner, but the operating point of the whole filter does not converge yet, so no whole-filter figure is met and the main function row is open. Every figure below comes from the schematic (no layout is drawn yet) and names the run that made it. Rows not met stand in `signoff/pending` with their reasons.

All figures below come from the schematic, from one run of `signoff run signoff/anntune.toml` (every bench at tt, ss_0c_3v0, ss_70c_3v0 and ff_0c_3v6, offset with 30 mismatch samples at tt). Rows marked project are the project's own; the others are the specification's.

| Row | Limit | tt | ss_0c_3v0 | ss_70c_3v0 | ff_0c_3v6 | Status |
|---|---|---|---|---|---|---|
| stability (VDS loop, gm_cell) | 45 deg min | 56.2 | 58.1 | 57.1 | 43.3 | not met at ff_0c_3v6 |
| dmr (gm_cell) | 400 mV min | 271 | 315 | 368 | 316 | not met |
| dmr_spread (gm_cell) | 25 % max | 40.2 | 30.3 | 31.4 | 59.4 | not met |
| cmr (gm_cell, stretch) | 1.4 V max | 1.085 | 1.260 | no value | 1.208 | stretch, gates nothing |
| buffer_pm (out_buf, project) | 45 deg min | 85.7 | 85.7 | 85.9 | 85.5 | met |
| comparator_delay (project) | 2 us max | 0.89 | 0.83 | 0.95 | 0.84 | met |
| dac_monotonic (tune_dac, project) | 0 steps | 0 | 0 | 0 | 0 | met |
| f0_top, f0_bottom, trim, function_tt, function, thd, noise, offset_4hz, offset_40hz, supply, startup | | | | | | not met: the whole filter has no live operating point yet, and the benches print no figure from a dead one |
| model, logic and flow rows | | | | | | not built yet |

Other figures at tt from the block benches (`signoff sim signoff/anntune.toml BENCH --corner tt`): gm_cell Gm at code 1023 is 13.2 nS (target 11.7 nS) and 0.27 nS at code 16, OUTQ/OUT is 0.417 (dmr bench). tune_dac's LSB is 112 pA with 1.7 pA of leakage at code 0, and tune_dac with bias_gen draws 0.47 uA (dac bench). out_buf draws 0.50 uA with 0.1 mV of offset (buffer bench). The test-mode logic, comparator and shifters count 684 against 683.6 expected on a bench ramp at code 512 (ctrl_demo bench, which is not part of the sign-off run).

## Sign-off

The project needs `signoff`, the machine's sign-off command, and is judged by it alone: `signoff run signoff/anntune.toml` runs every bench at the four corners of `signoff/anntune.limits.toml` and holds each figure to the specification. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`.

Other tools used: ngspice 45 with the kit's OSDI models, Icarus Verilog (for the logic in ngspice's d_cosim and for the RTL tests), Python 3 with NumPy and pytest.

## Use

Set up and run the main job (the whole circuit with its logic at the typical corner, printing COUNT and the corner frequency):

    make function

Pass the tests (measurement scripts and the RTL):

    make test

`make bench BENCH=dmr CORNER=tt` runs one bench at one corner, and `make signoff` the whole sign-off. `.ci/run` installs what it uses, builds, runs the tests and the whole sign-off, and prints `signoff/pending`. The sign-off run took 30 minutes on 8 cores in the work tree, and the whole of `.ci/run` took 32 minutes on 8 cores in a fresh clone (about 200 CPU-minutes, most of it the 30 offset samples, dmr and cmr), so on 2 cores it should take about 100 minutes. That figure for 2 cores is an estimate and was not run.
