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
| gm_cell | cells/gm_cell.sp | triode pair, TIA with R, M3/M4 drive, division to OUT and OUTQ (5/12), tune mirror, delta = 1 tail generator, drain tie R_X and clamps, wake-up from s |
| tune_dac | cells/tune_dac.sp | 15 thermometer units of 64 LSB and 6 binary bits, three equal sink outputs, 110 pA LSB |
| bias_gen | cells/bias_gen.sp | IREF diode, gate line driven by a follower in a loop closed on a replica's current, 50 nA bias sinks, READY |
| out_buf | cells/out_buf.sp | unity-gain buffer for the 10 pF pin |
| comparator | cells/comparator.sp | continuous-time, nMOS input, off outside test mode |
| level_up, level_down, tgate | cells/ | 1.2 V to 3.3 V shifters and the test and preset switches |
| anntune | cells/anntune.sp | analog top with C1, C2, the test-mode switches and the X and Y preset |
| anntune_ctrl | rtl/anntune_ctrl.sv | thermometer decode, two-ramp sequencer, synchronisers for the comparator and READY, 14-bit counter |

## Start-up

bias_gen drives the DAC gate line (about 0.2 nF) with an nMOS follower whose gate is the drain of a 103-finger replica fed by the reference branch, so the replica's current equals the reference at any follower VGS, and the line settles in well under a millisecond. READY rises when a quarter of G1's tune diode current exceeds DAC units on the gate line (9.7 LSB rising, 2.5 LSB falling) and the gate-line loop has settled. While READY is low, X and Y are held at VCM through hv transmission gates, and a START sets ERR. Each gm_cell has a resistor R_X between its pair drains and diode clamps to s, so a weak or off pair device leaves its drain a resistive path, and a current-mode wake-up that pulls the TIA outputs down only while s is near VSS.

## Layout

gm_cell is drawn by `layout/gm_cell.tcl`, a Magic script that places the kit's device generators: the input pair and the replicas M21/M22 interdigitated with dummies, the resistors as interleaved 56 um rhigh bars under the capacitors, the TIA pair and the division mirrors in common-centroid rows, guard rings and plain wires. `make layout` writes the GDS (about 312 by 320 um), adds the rhigh layers that Magic leaves out (`layout/rhigh_layers.py`), extracts it and merges Magic's single fingers into multi-finger devices for simulation (`layout/merge_fingers.py`). `signoff/gm_cell.toml` judges the drawn cell alone: the kit's KLayout DRC has no violation and LVS matches 154 devices and 8 ports (`signoff run signoff/gm_cell.toml --only drawn`). Both configurations simulate gm_cell from that extraction, with `gmin=1e-15` (see the design notes).

![gm_cell layout](doc/gm_cell_layout.png)

## Status and results

The whole filter is live with its logic, and gm_cell is drawn and extracted. With the extracted cells the sign-off run gives f0 at ss_70c_3v0 and ff_0c_3v6, where the schematic gave no operating point at ss_70c_3v0 and no code 16 point for one cell at ff_0c_3v6, and thd, supply and the VDS loop's margin are met. At tt and ss_0c_3v0 the DC paths of the DAC selects to low codes fall back or do not finish, so f0_bottom, the function count's .ac, startup and dmr have no figure there. The offset rows are far from their limit, and three attempts on the TIA and fold mirrors show that area alone does not reach them. Rows not met stand in `signoff/pending` with their reasons.

Unless a row says otherwise, the figures come from one run of `.ci/run` in a clean clone of commit 6aeaab3, with gm_cell simulated from its extracted layout and every other block from its schematic (every bench at tt, ss_0c_3v0, ss_70c_3v0 and ff_0c_3v6, offset with 30 mismatch samples at tt; 56 minutes on 8 cores, SIGNOFF OPEN for both configurations, exit 0). S marks a schematic figure from the clean-clone run of commit 6de47ac, and X the crossings run (`doc/crossings.rst`).

| Row | Limit | tt | ss_0c_3v0 | ss_70c_3v0 | ff_0c_3v6 | Status |
|---|---|---|---|---|---|---|
| function_tt (count at code 512 against .ac) | 3 % max | no figure (path time-out); S: 2.22 | | | | open |
| function | 3 % max | no figure | no figure (path) | 2.11 | 3.19 | not met |
| f0_top (code 1023) | 40 Hz min | no figure (99.64 in the log, path to code 16 refused) | no figure (123.6 in the log) | 46.7 | 185.9 | open |
| f0_bottom (code 16) | 4 Hz max | no figure (2 of 51 path points fell back) | no figure (3 of 51) | 1.10 | 3.66 | open |
| supply (code 1023) | 8 uA max | 5.42 | | | | met |
| thd (code 411) | 1 % max | 0.241 | | | | met |
| noise (code 1023) | 300 uV max | 423 | | | | not met |
| offset_40hz (30 samples) | 60 mV max, 3 sigma | sigma 68 mV over 30 values, 5 samples refused; S: 96 | | | X: sigma 76.6 at code 440 | not met |
| offset_4hz (30 samples) | 60 mV max, 3 sigma | sigma 247 mV over 25 samples; S: 459 | | | X: sigma 370 at code 44 (not this corner's 4 Hz code) | not met |
| startup | 10 ms max | no figure (code 16 reference op); S: 9.51 | no figure | no figure | 8.88 | open |
| stability (gm_cell) | 45 deg min | 55.3 | no figure (fallback) | 53.6 | 55.2 | open |
| step_ring (gm_cell, project) | 5 mV max | 1.39 | no figure (fallback) | 6.11 | 1.42 | not met |
| dmr (gm_cell, both configurations) | 400 mV min | no figure (6 path fallbacks); schematic 270 (`signoff sim`) | no figure (time-out) | 272 | no figure (time-out) | not met |
| dmr_spread (gm_cell) | 25 % max | no figure; schematic 40.5 | no figure | 45.8 | no figure | not met |
| itune_settle (bias_gen, project) | 2 ms max | 0.57 | 0.84 | 0.87 | 0.59 | met |
| buffer_pm (out_buf, project) | 45 deg min | 85.7 | 85.7 | 85.9 | 85.5 | met |
| comparator_delay (project) | 2 us max | 0.89 | 0.83 | 0.95 | 0.84 | met |
| dac_monotonic (tune_dac, project) | 0 steps | 0 | 0 | 0 | 0 | met |
| cmr (gm_cell, stretch) | 1.4 V max | no figure (refused) | no figure | no figure | 1.24 | stretch, gates nothing |
| trim | 4 % max | S: 5.2 at 4 Hz, 3.2 at 10 Hz, none at 40 Hz (`make trim`) | | | | not met |
| model, logic and flow rows | | | | | | not built yet |

The gm_cell configuration (`signoff/gm_cell.toml`) passed DRC, LVS and extraction in the same run, and its planted layout fault was caught by DRC; the anntune configuration caught its planted comparator fault. The block rows are also met at three more crossings of supply, temperature and passive corners, on the schematic (`doc/crossings.rst`).

Other figures at tt:
- Power-up of the whole filter to 20 ms at code 1023 (`make powerup`): every VDS within 5 % of its solved value 0.63 ms after VDD at 90 %, every ITUNE within 2 % at 0.63 ms, READY at 0.56 ms, X and Y moved by 0.2 mV at the release.
- Settling after a code step from 1023 to 44 (`make hold`): 0.2 % in 3.1 ms, so HOLD stays at 500 cycles (5 ms).
- The trim at tt (`make trim`, commit 6de47ac) counted 327 at code 1023 (97.3 Hz against 99.5 Hz from .ac) and 7331 at code 42, and put 4 Hz at code 39, where .ac gives 4.21 Hz (5.2 % high, against 4 %), and 10 Hz at code 97 (9.68 Hz, 3.2 % low). The DC path to the 40 Hz code (398) fell back at 5 of its 200 points, so 40 Hz has no figure.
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

Both install the Python packages they import (`requirements.txt`) on first use. `make bench BENCH=ac CORNER=tt` runs one bench at one corner, and `make signoff` the whole sign-off. Longer records run outside CI: `make trim` (the trim with the logic in d_cosim, about an hour a corner), `make powerup` (20 ms power-up at tt), `make hold` (settling after a code step, which sets HOLD_CYCLES), `make overload` (gm_cell input sweeps to both rails) and `make crossings` (block benches at the crossings). `make layout` builds and extracts the gm_cell layout, and `make layout_plot` draws its PNG. `.ci/run` installs what it uses, builds, runs the tests and the whole sign-off, and prints `signoff/pending`.

The `.ci/run` of commit 6aeaab3 took 56 minutes on 8 cores. On 2 cores it would exceed CI's 120 minutes.
