# anntune

anntune is a tunable second-order Gm-C low-pass filter for the sensor inputs of a microcontroller on IHP SG13G2, on 3.3 V hv devices. Three equal transconductors and two 20 pF cap_cmim capacitors form a Butterworth biquad whose corner tunes from 4 to 40 Hz with a 10-bit current DAC and a range pin, DIV4, that divides every transconductor's output current by a further 4 for the bottom of the band. Each transconductor is a triode input pair whose drain-source voltage is held at R I_B by a three-input amplifier, with a tail current I0 = g0 VDS + beta VDS^2 (delta = 1) from replica devices and an rhigh resistor, so its differential range does not shrink at the bottom of the tuning range. A test mode measures the corner with two input-step ramps, a continuous-time comparator and a 14-bit counter, so a tester trims the part in tens of milliseconds.

```
 VIN ──► G1 ──X──► G2 ──Y──► out_buf ──► VOUT
         ▲    │         │               │
         │   C1, GQ    C2, comparator   │
         └──────────────────────────────┘
 IREF ──► bias_gen ──► tune_dac ──► the same ITUNE to G1, G2 and GQ
 CODE, DIV4, TEST, START, CLK ──► anntune_ctrl ──► DAC selects, DIV4, test switches
```

| Block | File | What it is |
|---|---|---|
| gm_cell | cells/gm_cell.sp | triode pair, TIA with R, M3/M4 drive, division to OUT and OUTQ (5/12), tune mirror, delta = 1 tail generator, drain tie R_X and clamps, wake-up from s |
| tune_dac | cells/tune_dac.sp | 15 thermometer units of 64 LSB and 6 binary bits, three equal sink outputs, 110 pA LSB |
| bias_gen | cells/bias_gen.sp | IREF diode, gate line driven by a follower in a loop closed on a replica's current, 50 nA bias sinks, READY |
| out_buf | cells/out_buf.sp | unity-gain buffer for the 10 pF pin |
| comparator | cells/comparator.sp | continuous-time, nMOS input, off outside test mode |
| level_up, level_down, tgate | cells/ | 1.2 V to 3.3 V shifters and the test and preset switches |
| anntune | cells/anntune.sp | analog top with C1, C2, the test-mode switches and the X and Y preset |
| anntune_ctrl | rtl/anntune_ctrl.sv | thermometer decode, two-ramp sequencer, synchronisers for the comparator and READY, 14-bit counter |

## Pins

| Pin | Dir | Level | Function |
|---|---|---|---|
| VDD, VSS | supply | 3.0 to 3.6 V | analog supply and ground |
| VDDD | supply | 1.08 to 1.32 V | logic supply |
| VIN | in | VCM +/- 0.4 V | filter input, held at VCM + 300 mV by the tester in test mode |
| VCM | in | 2.1 V | signal reference |
| VOUT | out | VCM +/- 0.4 V | filter output, 10 pF load |
| IREF | in | 100 nA | reference current, into the pin |
| CODE[9:0] | in | VDDD | tuning code, usable from 16 to 1023 |
| DIV4 | in | VDDD | high divides every transconductor's output by 4, so the corner at a code falls by 4 |
| TEST, START, RST_N | in | VDDD | test mode, start a measurement, asynchronous reset |
| CLK | in | VDDD | 100 kHz test clock, needed only in test mode |
| COUNT[13:0], DONE, OVF, ERR | out | VDDD | sum of both ramps, finished, saturated, comparator tripped before a ramp |

CODE and DIV4 pass through anntune_ctrl without the clock, so the filter tunes with CLK stopped. DIV4 reaches the three transconductors through one level_up in the analog top (`cells/anntune.sp`). The two ranges overlap from code 256 to 1023 with DIV4 high. At the typical corner 4 Hz sits near code 164 with DIV4 high instead of code 44 with DIV4 low, so the transconductors work there at four times the VDS.

## Test mode and trim

With TEST high, START runs two ramps of G2 on C2, and COUNT = f_clk / (pi f0). The tester trims a part with two counts:

1. COUNT at code 1023 with DIV4 low.
2. COUNT at c2 = round(4 x 1023 x COUNT(1023) / 7958) with DIV4 high, the code that the first count predicts for 4 Hz.
3. Both points go on one scale of DIV4-low codes, where code c with DIV4 high counts as c / 4. A line is fitted to 1 / (code COUNT) against code through the two points, and code (a + b code) = pi f_target / f_clk is solved for each target.
4. A target below the line's corner at code 1023 with DIV4 high is written with DIV4 high, at four times the solution, and the others with DIV4 low.

A count outside 150 to 16000, or ERR, rejects the part. The trim bench (`benches/trim.py`, arithmetic in `benches/trim_fit.py`) runs exactly these steps and then reads the corner at each written code and DIV4 level from the step response.

## Start-up

bias_gen drives the DAC gate line (about 0.2 nF) with an nMOS follower whose gate is the drain of a 103-finger replica fed by the reference branch, so the replica's current equals the reference at any follower VGS, and the line settles in well under a millisecond. READY rises when a quarter of G1's tune diode current exceeds DAC units on the gate line (9.7 LSB rising, 2.5 LSB falling) and the gate-line loop has settled. While READY is low, X and Y are held at VCM through hv transmission gates, and a START sets ERR. Each gm_cell has a resistor R_X between its pair drains and diode clamps to s, so a weak or off pair device leaves its drain a resistive path, and a current-mode wake-up that pulls the TIA outputs down only while s is near VSS.

## Layout

gm_cell is drawn by `layout/gm_cell.tcl`, a Magic script that places the kit's device generators: the input pair and the replicas M21/M22 interdigitated with dummies, the resistors as interleaved 56 um rhigh bars under the capacitors, M3/M4, the TIA bias sources, the output copies, the splitter units and the fold mirror in common-centroid blocks with dummies, guard rings and plain wires. `make layout` writes the GDS (about 344 by 722 um), adds the rhigh layers that Magic leaves out (`layout/rhigh_layers.py`), extracts it and merges Magic's single fingers into multi-finger devices for simulation (`layout/merge_fingers.py`). `signoff/gm_cell.toml` judges the drawn cell alone: the kit's KLayout DRC has no violation and LVS matches 222 devices and 10 ports (`signoff run signoff/gm_cell.toml --only drawn`). Both configurations simulate gm_cell from that extraction, with `gmin=1e-15` (see the design notes).

![gm_cell layout](doc/gm_cell_layout.png)

## Status and results

gm_cell revision B is in place: the TIA holds VDS within 2 % of R I_B at the three corners that gave a figure, the output is divided in two stages with DIV4 dividing it by a further 4, and the cell is drawn again and extracted. The whole filter is live with its logic at every corner, f0 reaches 40 Hz and 4 Hz at every corner, the count agrees with the corner within 3 % at code 512, and noise, thd, supply, step_ring, offset_40hz and the DIV4 ratio are met. The trim misses at three corners, start-up misses at all four, the 4 Hz offset misses by 8 mV at tt under mismatch, the VDS loop misses 45 degrees at ff_0c_3v6 by 0.4 degree, and the range misses 400 mV at ff_0c_3v6. The 4 Hz offset also fails with nominal devices on fast silicon at 70 C, at 3.0 V and, worse, at 3.6 V, a case that no bench of the project runs. Rows not met stand in `signoff/pending` with their figures and reasons.

Unless a row says otherwise, the figures come from one run of `.ci/run` in a clean clone of commit 9558157, with gm_cell simulated from its extracted layout and every other block from its schematic (every bench at tt, ss_0c_3v0, ss_70c_3v0 and ff_0c_3v6, offset with 30 mismatch samples at tt; 62 minutes on 8 cores). That run ended SIGNOFF FAIL for anntune, because the trim row had no pending entry, and SIGNOFF OPEN for gm_cell; commit 013f96d adds the trim row to `signoff/pending`. E marks the rows whose bench runs gm_cell alone, from its extraction.

| Row | Limit | tt | ss_0c_3v0 | ss_70c_3v0 | ff_0c_3v6 | Status |
|---|---|---|---|---|---|---|
| f0_top (code 1023) | 40 Hz min | 99.14 | 126.8 | 47.5 | 180.3 | met |
| f0_bottom (code 16) | 4 Hz max | 1.555 | 1.855 | 0.668 | 2.717 | met |
| function_tt (count at code 512 against the step response) | 3 % max | 2.25 |  |  |  | met |
| function | 3 % max | 2.25 | 2.035 | 2.377 | 2.41 | met |
| trim (4, 10 and 40 Hz) | 4 % max | 4.193 | 4.525 | 2.854 | 7.709 | not met |
| supply (code 1023) | 8 uA max | 5.64 |  |  |  | met |
| thd (code nearest 40 Hz) | 1 % max | 0.2364 |  |  |  | met |
| noise (code 1023) | 300 uV max | 126.3 |  |  |  | met |
| startup (codes 16 and 1023) | 10 ms max | 15.86 | 13.58 | 25.55 | 11.41 | not met |
| stability (gm_cell, E) | 45 deg min | 50.07 | 46.28 | 53.39 | 44.63 | not met |
| step_ring (gm_cell, E, project) | 5 mV max | 2.541 | 2.016 | 2.721 | 1.71 | met |
| dmr (gm_cell, E, both configurations) | 400 mV min | 424.0 | 408.2 | no figure (code 16 ramps lag 4.69 mV) | 387.3 | not met |
| dmr_spread (gm_cell, E) | 25 % max | 20.97 | 22.02 | no figure | 25.85 | not met |
| vds_error (gm_cell, E, project) | 2 % max | 1.632 | 1.216 | no figure | 1.806 | not met |
| div4_ratio (gm_cell, E, project) | 0.5 % max | 0.0385 | 0.0497 | 0.0393 | 0.0799 | met |
| ac_methods (project) | 0.5 % max | 0.331 |  |  |  | met |
| itune_settle (bias_gen, project) | 2 ms max | 0.573 | 0.8447 | 0.8664 | 0.5898 | met |
| buffer_pm (out_buf, project) | 45 deg min | 85.68 | 85.66 | 85.91 | 85.48 | met |
| comparator_delay (project) | 2 us max | 0.8899 | 0.8338 | 0.9517 | 0.8426 | met |
| dac_monotonic (tune_dac, project) | 0 steps | 0 | 0 | 0 | 0 | met |
| offset_40hz (30 samples) | 60 mV max, 3 sigma | -39.1 to 39.7 mV | | | | met |
| offset_4hz (30 samples) | 60 mV max, 3 sigma | -67.6 to 59.8 mV | | | | not met; also fails with nominal devices on fast silicon at 70 C, at 3.0 V and, worse, at 3.6 V (no bench) |
| cmr (gm_cell, E, stretch) | 1.4 V max | no figure (10 minute time-out) | no figure | no figure | no figure | stretch, gates nothing |
| model, logic and flow rows | | | | | | not built yet |

The gm_cell configuration (`signoff/gm_cell.toml`) passed DRC, LVS and extraction in the same run and gave the dmr row on the drawn cell alone, and its planted layout fault was caught by DRC; the anntune configuration caught its planted comparator fault. The block rows are also met at three more crossings of supply, temperature and passive corners, on the schematic (`doc/crossings.rst`).

Other figures at tt, from earlier runs of revision A unless they say otherwise:
- `make function` printed COUNT = 655, 48.60 Hz from the count and 49.74 Hz from the step response (2.30 %) in 5.3 minutes (`signoff sim`, with other simulations sharing the machine).
- The ac bench's step response at code 1023 gives 99.351 Hz where .ac at Newton's operating point gives 99.64 Hz (row `ac_methods`).
- Power-up of the whole filter to 20 ms at code 1023 (`make powerup`, before the settled-state benches): every VDS within 5 % of its solved value 0.63 ms after VDD at 90 %, every ITUNE within 2 % at 0.63 ms, READY at 0.56 ms, X and Y moved by 0.2 mV at the release.
- Settling after a code step from 1023 to 44 (`make hold`): 0.2 % in 3.1 ms, so HOLD stays at 500 cycles (5 ms). At ff_0c_3v6 the trim bench shows that 5 ms does not cover a step from 1023 to code 23, where G2's tail node slews for longer (design notes, trim at every corner).
- READY rises at 9.7 LSB of ITUNE1 and falls at 2.5 LSB, and the gate-line loop crosses over at 4.4 kHz with 70 degrees (scratch decks of bias_gen; not a bench).
- One gm_cell draws 1.67 uA at code 1023 (scratch operating point), and tune_dac with bias_gen 0.52 uA (dac bench).

## Sign-off

The project needs `signoff`, the machine's sign-off command, and is judged by it alone: `signoff run signoff/anntune.toml` runs every bench at the four corners of `signoff/anntune.limits.toml` and holds each figure to the specification. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`.

Every bench takes its operating point from a converged DC solution or from the settled end of a transient, and a run whose ngspice log shows a fallback ("Transient op started") or a stopped transient is refused. Every whole-filter bench (ac, function, startup, trim, offset, thd) takes its state from power-up, as the part does (`benches/lib/settled.py`): all nodes at 0 V, the code written, the filter settled for 5 / (zeta omega0) at that code, with the drift of VOUT and of each VDS over the last time constant printed and held, and every tail checked live. The corner frequency comes from a fit of the response to a 20 mV step of VIN (`benches/post/step_fit.py`). At code 1023 and tt, where Newton finds the operating point, the ac bench also runs .ac there and prints both figures (row `ac_methods`, 0.5 % at most).

Other tools used: ngspice 45 with the kit's OSDI models, Magic (layout and extraction), KLayout's Python module (the layout plot and the rhigh layers), Icarus Verilog (for the logic in ngspice's d_cosim and for the RTL tests), Python 3 with NumPy and pytest.

## Use

Set up and run the main job (the whole circuit with its logic at the typical corner, printing COUNT, the corner frequency that the count gives and the corner frequency from the step response, in about 5 minutes on one core):

    make function

Pass the tests (measurement scripts and the RTL):

    make test

Both install the Python packages they import (`requirements.txt`) on first use. `make bench BENCH=ac CORNER=tt` runs one bench at one corner, and `make signoff` the whole sign-off. Longer records run outside CI: `make trim` (the trim with the logic in d_cosim, about an hour a corner), `make powerup` (20 ms power-up at tt), `make hold` (settling after a code step, which sets HOLD_CYCLES), `make overload` (gm_cell input sweeps to both rails), `make crossings` (block benches at the crossings) and `make swing` (400 mV peak at half the corner at ss_0c_3v0). `make layout` builds and extracts the gm_cell layout, and `make layout_plot` draws its PNG. `.ci/run` installs what it uses, builds, runs the tests and the whole sign-off, and prints `signoff/pending`.

The `.ci/run` of commit 8d9a3c1 took 47 minutes on 8 cores, against an aim of 30, and 328 minutes of processor time, so on 2 cores it would exceed CI's 120 minutes. The run ends on the startup bench, whose six cases run one after another at each corner.
