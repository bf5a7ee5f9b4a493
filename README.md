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

## Status and results

The whole filter is live at tt with its logic: its operating point converges at codes 1023 and 16, it powers up from 0 V at codes 1023 and 16, and the test-mode count at code 512 agrees with the .ac corner within 2.2 %. The power-up at code 16 now runs too, and THD is met at tt. Most whole-filter rows still have no figure at the two slow corners, and the offset is far from its limit. Every figure below comes from the schematic (no layout is drawn yet) and names the run that made it. Rows not met stand in `signoff/pending` with their reasons.

All figures below come from the schematic, from one run of `.ci/run` in a clean clone of commit 6de47ac (every bench at tt, ss_0c_3v0, ss_70c_3v0 and ff_0c_3v6, offset with 30 mismatch samples at tt; 60 minutes on 8 cores, SIGNOFF OPEN, exit 0), unless a make target is named.

| Row | Limit | tt | ss_0c_3v0 | ss_70c_3v0 | ff_0c_3v6 | Status |
|---|---|---|---|---|---|---|
| function_tt (count at code 512 against .ac) | 3 % max | 2.22 | | | | met |
| function | 3 % max | 2.22 | 2.36 | no figure (time-out) | 2.53 | open |
| f0_top (code 1023) | 40 Hz min | 99.5 | no figure | no figure | 185.7 | open |
| f0_bottom (code 16) | 4 Hz max | 2.05 | no figure | no figure | 3.64 | open |
| supply (code 1023) | 8 uA max | 5.42 | | | | met |
| thd (code 411) | 1 % max | 0.240 | | | | met |
| noise (code 1023) | 300 uV max | 423 | | | | not met |
| offset_40hz (30 samples) | 60 mV max, 3 sigma | sigma 96 mV over 25 samples, 5 without value | | | | not met |
| offset_4hz (30 samples) | 60 mV max, 3 sigma | sigma 459 mV over 25 samples, 5 without value | | | | not met |
| startup | 10 ms max | 9.51 | no figure (time-out) | no figure (time-out) | 7.12 | open |
| stability (gm_cell) | 45 deg min | 59.0 | 61.0 | 58.0 | no figure | open |
| step_ring (gm_cell, project) | 5 mV max | 1.44 | 1.93 | 1.78 | no figure | open |
| itune_settle (bias_gen, project) | 2 ms max | 0.57 | 0.84 | 0.87 | 0.59 | met |
| buffer_pm (out_buf, project) | 45 deg min | 85.7 | 85.7 | 85.9 | 85.5 | met |
| comparator_delay (project) | 2 us max | 0.89 | 0.83 | 0.95 | 0.84 | met |
| dac_monotonic (tune_dac, project) | 0 steps | 0 | 0 | 0 | 0 | met |
| cmr (gm_cell, stretch) | 1.4 V max | no figure | no figure | no figure | 1.24 | stretch, gates nothing |
| dmr, dmr_spread (gm_cell) | 400 mV min, 25 % max | outside CI (`make dmr`), no figure | | | | open |
| trim | 4 % max | 5.2 at 4 Hz, 3.2 at 10 Hz, none at 40 Hz (`make trim`) | | | | not met |
| model, logic and flow rows | | | | | | not built yet |

The stability and step_ring figures at tt, ss_0c_3v0 and ss_70c_3v0 were read from that run's logs (58.95, 61.04 and 57.96 deg; 1.44, 1.93 and 1.78 mV).

Other figures at tt:
- Power-up of the whole filter to 20 ms at code 1023 (`make powerup`): every VDS within 5 % of its solved value 0.63 ms after VDD at 90 %, every ITUNE within 2 % at 0.63 ms, READY at 0.56 ms, X and Y moved by 0.2 mV at the release.
- Settling after a code step from 1023 to 44 (`make hold`): 0.2 % in 3.1 ms, so HOLD stays at 500 cycles (5 ms).
- The trim at tt (`make trim`, commit 6de47ac) counted 327 at code 1023 (97.3 Hz against 99.5 Hz from .ac) and 7331 at code 42, and put 4 Hz at code 39, where .ac gives 4.21 Hz (5.2 % high, against 4 %), and 10 Hz at code 97 (9.68 Hz, 3.2 % low). The DC path to the 40 Hz code (398) fell back at 5 of its 200 points, so 40 Hz has no figure.
- READY rises at 9.7 LSB of ITUNE1 and falls at 2.5 LSB, and the gate-line loop crosses over at 4.4 kHz with 70 degrees (scratch decks of bias_gen; not a bench).
- One gm_cell draws 1.67 uA at code 1023 (scratch operating point), and tune_dac with bias_gen 0.52 uA (dac bench).

## Sign-off

The project needs `signoff`, the machine's sign-off command, and is judged by it alone: `signoff run signoff/anntune.toml` runs every bench at the four corners of `signoff/anntune.limits.toml` and holds each figure to the specification. Only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`.

Every bench takes its operating point from a converged DC solution or from the settled end of a transient, and a run whose ngspice log shows a fallback ("Transient op started") or a stopped transient is refused. The ac, function and startup benches reach codes below 1023 along a DC sweep of the DAC selects from the solved point at code 1023 (`benches/code_path.py`). The offset and thd benches power up from 0 V at code 1023, write their codes, and read after 5 / (zeta omega0) at each code with VOUT's drift printed, because under mismatch the DC point did not converge and a seeded point at the 40 Hz code fell back. Transients that include power-up start from all nodes at 0 V.

Other tools used: ngspice 45 with the kit's OSDI models, Icarus Verilog (for the logic in ngspice's d_cosim and for the RTL tests), Python 3 with NumPy and pytest.

## Use

Set up and run the main job (the whole circuit with its logic at the typical corner, printing COUNT and the corner frequency):

    make function

Pass the tests (measurement scripts and the RTL):

    make test

Both install the Python packages they import (`requirements.txt`) on first use. `make bench BENCH=ac CORNER=tt` runs one bench at one corner, and `make signoff` the whole sign-off. Longer records run outside CI: `make powerup` (20 ms power-up at tt), `make hold` (settling after a code step, which sets HOLD_CYCLES) and `make overload` (gm_cell input sweeps to both rails). `.ci/run` installs what it uses, builds, runs the tests and the whole sign-off, and prints `signoff/pending`.

That `.ci/run` took 60 minutes on 8 cores, with a `make trim` run sharing the machine. On 2 cores it would exceed CI's 120 minutes.
