Design notes
============

anntune is a Gm-C biquad whose three transconductors are triode input pairs with their drain-source voltage held by a three-input amplifier, and whose tail current follows I0 = g0 VDS + beta VDS^2, so the differential range holds over the tuning range. These notes keep each failure met while building it, with its cause and the fix, so that the next change does not bring it back.

Kit and simulator
-----------------

- **Kit MOS devices need an X prefix.** The kit's hv MOS devices are subcircuits around the PSP model, so an instance named M... finds no model. Every device is placed as XM....
- **Icarus hangs on wide d_cosim ports.** With simulation="ivlng", a port wider than 32 bits makes d_cosim spin with no output (32 bits run, 33 bits hang). The logic's outputs are split into a 25-bit control word and a 17-bit status word, and the trim tester's results into a 26-bit and a 15-bit word.
- **d_cosim vector bit order.** Each vector port is listed from its top bit down. ``benches/cosim/ctrl.inc`` and ``benches/cosim/trim.inc`` follow that order.
- **Time reversal in the Icarus shim.** At the comparator trip the analog solver rejected a step after Icarus had already run to a clock edge. With 1 ns bridge edges and a 0.5 us maximum step the run then stopped on "timestep too small". Bridge edges of 20 ns and a maximum step of 1 to 2 us gave clean runs at tt, ss_70c_3v0 and ff_0c_3v6 in the logic demonstration bench.
- **No d_clock here.** This ngspice has neither d_clock nor d_pulse, so the 100 kHz test clock is a d_osc with a constant control input. Its edges added no analog time points in a 2 ms run.
- **.noise data lost under a save list.** ngspice dropped the noise vectors once ``save`` had named vectors, so benches run .noise before any save.

Logic
-----

- **Reset never fired in the RTL test.** COUNT and the flags read unknown after reset because the testbench started RST_N at 0 with no edge, so the asynchronous reset never ran. RST_N now starts unknown, as at power-up.
- **Count offset of the synchroniser.** Each ramp runs one to two cycles past its trip through the two-flop synchroniser, so the logic takes three cycles off the sum of both ramps. COUNT = ceil(t1/T) + ceil(t2/T) - 1 is then unbiased on average, and the Icarus test checks that formula.

Bias and start-up
-----------------

- **Gate line slewed by the reference branch.** The first bias_gen set VBN with a diode-connected 103-finger replica fed from an 11 nA branch, so 0.21 nF of gate line charged at about 54 V/s and the tuning currents flowed only 8 ms after VDD. The replica's drain D now takes the reference current and an nMOS follower (gate D, source VBN, 45 nA sink) drives the line. The line slews on the follower's own current, and the replica current matches the reference at any follower VGS, so no buffer offset reaches ITUNE.
- **Loop with two slow poles.** D is an integrating node and the line pole sits near 8 krad/s. A capacitor on D alone would need about 46 pF and would slew D at 0.2 V/ms. 16 Mohm of rhigh in series with 4 pF puts a zero below crossover, and the loop crosses at 4.4 kHz with 70 degrees at tt, 60 degrees and 15 % overshoot at ss_70c_3v0 (scratch loop and step decks).
- **READY high while VDD was below the thresholds.** At code 0 READY followed VDD up to 0.59 V (tt) and 0.70 V (ss_0c_3v0) in the first 25 us of the ramp, because the inverter's pull-up outran its pull-down. The inverter now has a weak pull-up and a strong pull-down, and the peak at code 0 is 0.15 to 0.21 V.
- **Hysteresis is not seen by a DC sweep.** A falling DC sweep of the code found READY dropping at code 7, where a transient finds 2.5 LSB, because sweep points that need gmin stepping lose the latched state. The READY thresholds (9.7 LSB rising, 2.5 LSB falling) come from a transient with a ramped ITUNE1 current.
- **DAC bench slowed by the READY sense diode.** With bias_gen's ITUNE1 pin on a diode fed by a copy of ITUNE1, a quarter to three quarters of the sweep points needed gmin stepping and the 1024-code sweep took 12.5 minutes at ff_0c_3v6. The DAC bench holds that pin at 2.0 V, so it no longer sees READY.
- **Vector names that are node names.** In a control section ``let ready = ...`` overwrote the vector of node ready, so result vectors take names that no node uses.

- **HOLD length.** After a step from code 1023 to 44 at tt, ITUNE of G2 settles to 0.2 % in 2.8 ms and G2's VDS in 3.1 ms (``make hold``), with a slow tail of about 1.7 % between 1 and 4 ms in the tuning current. HOLD_CYCLES stays at 500 (5 ms at 100 kHz).

Tuning DAC
----------

- **Leakage at the fast, hot crossing.** The first cut had one select switch for every unit finger (1023 per output, 0.3u by 15u, which is also past the 10u model limit). Off-state current scaled with the total switch width and reached 21 to 24 pA at ff and 70 C against 11 pA. One narrow select per group, 0.3u wide and 40u/fingers long, brought it to 7.2 pA at ss_70c_3v0 and 10.3 pA at ff and 70 C. The margin at that crossing is small, because junction leakage of the stack's inner nodes now dominates.
- **Carry monotonicity under mismatch.** With a 4 x 10u unit stack, one of six scratch mismatch seeds had three non-monotonic steps. An 8 x 10u stack left one seed with one step (DNL -1.05 LSB). Nominal runs are monotonic at every corner run. Monotonicity under mismatch at every seed would need about four times the unit area and more leakage, so it is not claimed.

Transconductor
--------------

- **VDS loop unstable at code 1023.** The first cut had a differential loop gain of about 5400, a dominant pole near 75 Hz at the TIA output and a second pole near 25 to 30 kHz at the drains of M1/M2 (3 Mohm against the TIA input gates), so it crossed over at 117 kHz with -32 degrees of margin. The common-mode loop has two integrating nodes (TIA output and the tail node s) and had -13 degrees. A Miller capacitor alone fixed the common mode but not the differential loop, because the TIA's gm exceeded that of M3 and put a right-half-plane zero below crossover. The fix halves the TIA current (I_B = 7/8 I_tune with R doubled), degenerates the TIA inputs by 1.5 R, which cuts its gm at high codes and hardly at low ones, and puts 15 pF of cap_cmim on s, which only the common mode sees. The least margin at tt is now 56 degrees (``stability`` bench, differential at code 1023).
- **Common-mode margin fell as the TIA output cap grew.** At code 16, 0.6 to 2.4 pF on the TIA outputs gave 43 degrees, 5.4 pF 33 degrees and 9.6 pF 24 degrees. The large cap on s sets the common-mode dominant pole instead.
- **Device count.** Stacks of 10 um segments gave 310 devices a cell, and operating points of minutes. Fewer, longer-drawn segments brought it to 118 MOS, and one cell now converges by gmin stepping in about 5 s.
- **Loop-gain bench.** The first bench held the open copy's TIA output with a controlled source at a forced DC point, and that copy's operating point never converged. A 1 GF bench capacitor then held the TIA outputs at AC ground while the open copy kept its own DC loop, but in a transient operating point from 0 V that capacitor keeps oa at VDD. A voltage source at the closed copy's oa left the open copy's drains 265 mV away at tt, because with its loop open at DC they follow any error in oa with the loop gain. A third cell with its loop closed and no AC input (XHOLD) now drives the open copy's TIA outputs through unity-gain controlled sources, so they follow its power-up and sit at AC ground, and the open copy's drains end within 3 uV of the closed copy's. The four margins at tt, ss_70c_3v0 and ff_0c_3v6 are those of the 1 GF bench at Newton's operating point within 0.01 degree.
- **Results across ngspice analyses.** ``let`` vectors of one analysis are not visible after the next one, so benches keep per-code results in ``set`` variables.
- **The reported dead state was mostly the fallback.** One cell with bench bias at INP = 2.1 V and INN = 0 V has no Newton solution from scratch, and the 10 us transient fallback reads a = 0.05 V, b = 0.46 V, s = 0.015 V and 52 nA of tail, the figures first taken for a latched state. In that state the TIA inputs carry pA while XM0 still sources 200 nA into capacitors, so it is no DC solution. The checks that count are a sweep that starts from the balanced point and a transient from the collapsed state.
- **Limit cycle with one pair device weak.** At code 1023 a step to 0.8 V of differential input left b cycling from 0.48 to 1.06 V near 50 kHz. The weak device still conducts in subthreshold at a high output resistance, so its drain is loaded by capacitance alone while oa or ob integrates, and that side's loop holds two integrators. A 2 Mohm zero resistor in series with CA and CB changed nothing. R_X, two rhigh halves of about 5 Mohm between a and b, ties the weak drain to the regulated one. It carries no current at balance or in common mode. The 0.8 V step now leaves 0.5 to 0.6 mV p-p (``step`` bench, tt), 20 Mohm still rang, and the differential margin at code 1023 rose from 56 to 74 degrees as its loop gain halved. A TIA offset now also drives its voltage over R_X into the output, which adds about 30 % to the TIA's share of the input offset.
- **Drain clamps and pull-ups.** With one input at VSS the off side's drain has no load at all. A diode-connected hv nMOS from a and from b to s, with pull-ups of about I_tune/107, puts that drain one threshold above s, so that side's TIA input and its M3 or M4 turn off cleanly. The pull-ups add equal currents to both sides, so they cancel in the output.
- **Wake-up detector that overshot.** A first detector pulled oa and ob down whenever copies of M3 and M4 carried little current. At code 16 it drove oa to 2.2 V and s to 2.2 V with the pair cut off, and recovery took many milliseconds because s carries 15 pF. A detector whose node switched from rail to rail then broke the operating point at ss_0c_3v0. The detector now works in current mode from s: an nMOS conducts only while s is below about 0.13 V, under the common-mode floor, and its current is mirrored into sinks on oa and ob, so its pull fades as s rises and no node switches.
- **Code 16 step residue was slow settling.** The 27 to 31 mV p-p that a step left at code 16 after 300 us was a monotonic drift of a, b and s with a time constant of about 1.7 ms at tt, because the pair's excess current on the 15 pF of s is small there. The step bench reads code 16 4 ms after the step.
- **dmr sweeps solved from scratch.** The first dmr bench ran one DC sweep of the input for each code, and each sweep started at -0.8 V, where Newton had to find a point with one pair device off. At tt 30 points fell back, and at ff_0c_3v6 97. The bench now walks one DC path: from the solved point at code 1023 and zero input it takes the input out to +0.8 V, back, out to -0.8 V and back, then steps the code to 256, 64, 44 and 16 and repeats, so every point starts from the one before. On the schematic at tt it ran clean in 13 s and gave 270.3 mV (454.6 mV at code 1023, 40.5 % spread). Gm is a five-point least-squares slope, because a two-point difference turned about 1 pA of solver noise into 2.3 mV of range. On the extracted cell the same path fell back at 5 points at tt without ``gmin=1e-15`` (between codes 548 and 461, with the input at zero) and at 12 with it before the run was stopped, and a finer code ramp made it worse. The tail error that the bench prints, (I0 - 2 gm22 VDS) / (2 I22), takes VDS from the pair, so it includes the TIA's VDS offset as well as the path error.
- **dmr from a slow transient sweep.** In the clean-clone sign-off run of commit 6aeaab3 the DC path of the dmr bench fell back at 6 points at tt on the extracted cell and did not finish in its 10 minutes at ss_0c_3v0 and ff_0c_3v6, so dmr had a figure at ss_70c_3v0 alone. Newton fails at single points of the path with the extracted cell, as in the other DC paths. The bench is now one transient from every node at 0 V (``uic``, ``trtol=1``). It powers up at code 1023 and steps the code to 256, 64, 44 and 16. At each code the input holds at zero, and the drifts of VDS, I0 and the output current (referred to the input) over the last quarter of the hold are printed and held under 0.1 %, 0.1 % and 0.1 mV. The input then goes to +0.8 V, ramps down to -0.8 V and up to +0.8 V, and returns to zero, at 0.8 V in 3 s at code 16, 1 s at code 64 and 0.5 s at codes 256 and 1023. Gm is the least-squares slope over +/-40 mV on a 1 mV grid of each ramp.

  A first version read the outward legs from zero, as the DC path had. A leg that starts from rest lags by about 1 mV of input at code 16, and the two legs joined at zero then read Gm0 2 % low (0.2624 against 0.2679 nS) and the range at 290.8 mV against 270.3 mV (schematic, tt). Both ramps now pass zero at full rate. A lag moves each band edge outward on one ramp and inward on the other, so each side's edge is the mean of the two, and half their difference is printed as ``lag_CODE_mv`` and held under 2 mV. The largest lag is 0.75 mV, at code 16 and ss_0c_3v0. At half the sweep rate (``--at pace=2``) the lags halve and the least range moves by 0.10 mV at tt (271.14 to 271.04 mV) and by 0.04 mV at ss_0c_3v0, and no other code moves by more. At the band edge Gm / Gm0 falls by 0.05 to 0.09 % per mV, so even a lag of 0.75 mV on one ramp alone is under 0.7 % of the 10 % band.

  Against the DC path of commit 077b519 on the schematic at tt (``git show 077b519:benches/dmr.sp`` in place of the deck, then ``signoff sim signoff/anntune.toml dmr --corner tt --schematic``), the DC path gives 270.3 mV at code 16, 454.6 mV at code 1023 and 40.5 % (7 s), and the transient 270.9 mV, 457.3 mV and 40.8 % (54 s). On the DC path's own record the 1 mV grid reads 270.7 and 454.5 mV, so the grid accounts for 0.4 mV at code 16. At code 1023 the DC path's output current runs low by up to 1.5 pA below 0.47 V and rejoins the transient's at 0.48 V. That is within its Newton tolerance, and it moves the band edge by about 3 mV. A transient with ``reltol=1e-6`` and ``abstol=1e-15`` gave 457.3 mV as well.

  Coming out of overload at code 256, the extracted cell rings or enters a limit cycle between 0.66 and 0.75 V of input (tt, ss_0c_3v0, ff_0c_3v6), and at code 64 between 0.64 and 0.66 V at ss_0c_3v0. At tt a, b and s swing by about 40 mV with a period near 2 ms and decay. At ss_0c_3v0 VDS jumps between 62 and 143 mV within microseconds for as long as the input is in that band. The solver takes microsecond steps there, 16000 of the 49000 points at ss_0c_3v0. Long steps stopped there on "timestep too small": second-order gear at 5 ms, and backward Euler at 4 and 5 ms and once at 2 ms. Backward Euler with a 1 ms step ran at every corner and at half the rate. Overload recovery belongs to the step bench, and this one only has to get through it.

  VDS is printed against R I_B at every code. I_B is 7/8 of the ITUNE current read at the bench's sink, and R is the drop from tail to tc over M1C's current, divided by 2.5 because RD = 1.5 R lies in the same path, so both follow the corner. The runs below are ``signoff sim signoff/gm_cell.toml dmr --corner CORNER`` on the extracted cell, with no fallback or stop in any log.

  .. list-table::
     :header-rows: 1

     * - Corner
       - Range at 1023, 256, 64, 16
       - Spread
       - R
       - VDS against R I_B, 1023 and 16
       - Tail error, 44 and 16
       - Run time
     * - tt
       - 457.3, 392.7, 350.1, 271.1 mV
       - 40.7 %
       - 2.91 Mohm
       - +16.9 %, +78.6 %
       - -2.06 %, -1.59 %
       - 1.7 min
     * - ss_0c_3v0
       - 451.8, 398.7, 363.1, 313.8 mV
       - 30.5 %
       - 3.86 Mohm
       - +12.4 %, +44.1 %
       - -1.65 %, -1.18 %
       - 3.4 min
     * - ss_70c_3v0
       - 502.5, 439.1, 386.1, 273.1 mV
       - 45.6 %
       - 1.97 Mohm
       - +13.4 %, +92.1 %
       - -1.32 %, -1.13 %
       - 1.7 min
     * - ff_0c_3v6
       - 397.1, 355.7, 315.4, 251.0 mV
       - 36.8 %
       - 3.86 Mohm
       - +22.0 %, +83.5 %
       - -3.41 %, -2.44 %
       - 1.9 min

  The range misses 400 mV at every corner and the spread misses 25 %, both from the VDS error at low codes (VDS offset item below). With ``tail_only = 1`` the deck holds the input at zero and runs 1 ms legs, so a mismatch sample of ``make dmr_mismatch`` takes seconds and still visits codes 44 and 16. Of the first four samples at tt the first gave a tail error of -6.85 % at code 44 and -5.50 % at code 16, and the other three were refused at code 16, where I0 fell under 1 pA and VDS was still rising past 0.75 V in the window.
- **No operating point for one cell at ff_0c_3v6 below code 32 (closed by transient operating points).** Gmin and source stepping fail at codes 16, 24 and 32 with the first cut and with the present cell, and the fallback state is collapsed (s at 17 mV). A transient from the collapsed state ends live (tail 4.86 nA, VDS 15 mV), and a nodeset of every cell node from that state converges, so a live DC solution exists. Nodesets of a subset of nodes, rshunt, KLU, gmin and more stepping did not help. With the extracted cell the Newton points converged there, and the step and stability benches now start from a transient operating point at every corner.
- **No operating point at ss_0c_3v0.** In the clean-clone sign-off run of commit 6aeaab3 the stability and step benches fell back there at both codes. On one cell at code 1023 (scratch op decks of the extracted cell) dynamic gmin stepping stalls at a diagonal gmin of 6.7e-8 S, 15 Mohm on every node, true gmin stepping fails at its first step and source stepping below 0.1 % of the supplies, with ``gmin`` at 1e-15, 1e-13 or 1e-12 and with ideal bench current sources alike. The 10 us fallback is no DC solution but a cell whose bias lines are still charging. Against a power-up from 0 V, which is live after 0.3 ms, ITUNE is at 2.344 V (2.239 V), vb1 at 2.50 V (1.92 V), vb2 at 0.58 V (0.94 V) and the wake-up gate vg at 0.16 V (0.60 V), so M3C, M4C and XMSC are off and the pair has collapsed (a at 0.05 V against 0.98 V, s at 0.05 V against 0.55 V, 0.48 nA of tail against 416 nA). Nodesets of every cell node from the settled state converge in under a second, and so do nodesets of ITUNE alone or of vb1, vb2 and vcn, so the live point is a DC solution that Newton does not reach from scratch. A nodeset of ITUNE converges only at the settled voltage to nine digits, though (2.2392 V fails), so nodesets are no fix.

  Both benches now take every operating point from an explicit transient from 0 V with no Newton before it (``optran 0 0 0``), 2 ms long at code 1023 and 50 ms at code 16, whose power-up settles to 0.2 mV in about 15 ms at ss_0c_3v0 and 40 ms at ss_70c_3v0. Each code first runs 0.5 or 5 ms from that state, and the figure is printed only if a, b and s move by less than 1 mV there, every tail carries more than 0.1 nA and VDS stays positive. The benches print the lengths, and ``benches/post/converged.py`` accepts a transient operating point only where a length is printed and no gmin or source stepping comes before it. At ss_0c_3v0 the least margin is then 58.4 degrees and step_ring 2.92 mV. At tt, ss_70c_3v0 and ff_0c_3v6 the margins move by under 0.01 degree and step_ring by 0.03 mV at most against the previous decks at Newton's operating point on the same netlists, the step through the slow settling that the code 16 steps read.
- **Input sweeps to the rails (open).** With ``rshunt=1e13`` the two sweeps at code 1023 (tt) fall back at 5 points instead of 88, and the three wrong-sign points are exactly those fallbacks. At code 16 most points still fall back (72 in two outward sweeps, 14 minutes). The sweeps run outside CI (``make overload``).
- **R_X costs offset (open).** With 1 mV between the TIA's a and s inputs, the input offset of one cell rises from 24.4 to 51.4 mV at code 16 and from 0.53 to 1.07 mV at code 1023 (tt), so R_X doubles the TIA's share of the offset budget. The offset rows at 30 samples decide whether this holds.
- **VDS offset of about 3 mV (closed by revision B, next items).** At code 16 VDS is 8.2 mV against 4.5 mV from R I_B, so Gm is 30 % high there and the I0 generator, which works from R I_B, gives 3.3 nA where the real VDS needs 5.7 nA. The pair's overdrive is then too low, and the range falls from 453 mV at code 1023 to 271 mV at code 16 (``dmr`` bench, tt). The likely causes are the TIA's finite gain at low current and the unequal drain voltages of the TIA mirror (M2AD at 0.6 V against M2A at 2.5 V). A cascode on M2A is the next step, then the Wilson current retuned for the narrower pair.
- **Where the VDS offset came from.** A DC sweep of one cell from code 1023 to 16 (scratch deck, tt, nominal devices) split the error into branch currents. VDS = R I_C + RD (I_C - I_A) + nUT ln(I_C / I_A), so any difference between the M1C and M1A currents is multiplied by RD and, at low codes, by nUT / (R I_B), which is 7.8 at code 16. An error of 0.3 % between the branches is then 0.1 mV. Three causes were found, in this order of size:

  - The TIA mirror. M2A at 2.5 V drew 2.2 % more than M2AD at 0.6 V, so I_A ran 2.2 % low and I_C, which takes what the tail leaves, 4.4 % high.
  - Avalanche current in the nMOS at oa. With a cascode added, the cascode still had 2.7 V across it and its ``iavl`` took 6.7 pA of 2.27 nA near code 16, which never reached M2A.
  - XM0 against XM3A. The tail source sat at 1.4 V and XM3A at 2.8 V, which made I0 0.26 % larger than 3 I_B at code 16, all of it landing in I_C.

- **Revision B of the TIA.** M2A and M2B are cascoded (XM2AC, XM2BC) with matching cascodes on the diodes (XM2ADC, XM2BDC), so both mirror halves sit at the same drain voltage. The cascode gates take dc, the drain of M1C, loaded now by a diode of 1/20 of a cascode, which places them about 3 UT above the mirror's VGS at every code and costs no extra current. A diode-connected nMOS (XM2AL, XM2BL) between oa and its cascode drops one VGS, which removes the avalanche current. XM0, XM3A and XM3B get pMOS cascodes on vb1 at the same current density, so all three drains are equal. RD, R, the input devices and the compensation are unchanged. With nominal devices VDS is now within 0.9 % of R I_B at every code at tt (``signoff sim signoff/gm_cell.toml dmr --corner CORNER --schematic``):

  .. list-table::
     :header-rows: 1

     * - Corner
       - vds_error_pct
       - Range at 1023, 256, 64, 16
       - Spread
     * - tt
       - 0.80
       - 541.9, 461.1, 436.5, 427.8 mV
       - 21.1 %
     * - ss_0c_3v0
       - 0.31
       - 530.1, 449.5, 420.0, 411.8 mV
       - 22.3 %
     * - ss_70c_3v0
       - 1.66
       - 569.1, 508.6, 489.6, 476.8 mV
       - 16.2 %
     * - ff_0c_3v6
       - 1.43
       - 528.9, 431.6, 400.6, 389.3 mV
       - 26.4 %

  The worst case at every corner is code 16, where R I_B is below 5 mV and the figure is read against 5 mV. At ss_70c_3v0 the error there is 2.7 % of R I_B (0.08 mV). The tail error at code 16 fell from -1.59 % to +0.03 % at tt, because the I0 generator now works from the same VDS that the pair sees. ff_0c_3v6 still misses the range (389.3 mV) and the spread (26.4 %), with VDS correct, so what is left there belongs to the tail generator's g0/beta, not to the TIA.

- **Loop, steps and start-up with revision B.** The least margin at tt rose from 59.0 to 62.3 degrees, and it is 61.3 to 62.9 degrees at the four corners, always the common mode (``signoff sim signoff/anntune.toml stability --corner CORNER --schematic``), and 53.8 to 56.3 degrees with 1 pF of cap_cmim added on each of oa and ob in a scratch copy of the same decks, for the gate load that the output path may add. An ideal 1 pF capacitor in its place stopped the transient operating point at code 1023 and ss_0c_3v0 on "timestep too small", so the scratch runs use the kit's capacitor. The step bench leaves 2.07 to 2.91 mV p-p (tt 2.91, ss_0c_3v0 2.53, ss_70c_3v0 2.07, ff_0c_3v6 2.12 mV), all from code 16. One cell with a bench tune mirror, powered up from 0 V in 100 us at code 16 (scratch transient, uic), holds VDS within 5 % of its final value from 7.3 ms at tt, 6.7 ms at ss_0c_3v0, 10.0 ms at ss_70c_3v0 and 5.8 ms at ff_0c_3v6, against 7.6 and 11.4 ms for the cell before the change at tt and ss_70c_3v0, and at code 1023 (tt) within 1 ms. At ss_70c_3v0 VDS overshoots to 7.7 mV near 4 ms and decays with s, so that corner is over the cell's share of the 10 ms start-up budget before and after the change (open). The TIA draws 503 nA at code 1023 and tt (XM0, XM3A and XM3B), and the cell 1.67 uA from VDD including the 115 nA of its ITUNE diode and 50 nA of its IBIAS diode (scratch op deck).
- **The TIA's share of the offset and noise is still far over budget (open).** 1 mV of Vt on one device at a time, at codes 164 and 410, tt, nominal cell (scratch op decks, Newton points only), gives the input offset per mV in the table. The share is that times the device's Vt sigma from the kit's mismatch figures. At code 164 the points for XM3A, XM2AC, XM2ADC, XM2AL and XM2BL fell back to a transient operating point and are taken from their B-side twins.

  .. list-table::
     :header-rows: 1

     * - Device
       - Area
       - Code 164, per mV
       - Code 164, share
       - Code 410, per mV
       - Code 410, share
     * - XM2A, XM2B
       - 40 um2
       - 31.7 mV
       - 35.1 mV each
       - 20.2 mV
       - 22.4 mV each
     * - XM2AD, XM2BD
       - 40 um2
       - 26.7 mV
       - 29.5 mV each
       - 17.4 mV
       - 19.3 mV each
     * - XM3A, XM3B
       - 140 um2
       - 25.8 mV
       - 9.8 mV each
       - 17.6 mV
       - 6.7 mV each
     * - XM1A, XM1B
       - 400 um2
       - 10.9 mV
       - 2.5 mV each
       - 4.2 mV
       - 0.9 mV each
     * - Cascodes, XM1C, XM0, XM2CD
       -
       - under 0.07 mV
       - negligible
       - under 0.04 mV
       - negligible

  The TIA comes to 66 mV a cell at code 164 and 43 mV at code 410 (root sum of squares), against 6 mV. The mirror bottoms lead, because their Vt reaches VDS through nUT + RD I_B and the input through Vov / VDS and R_X, and the cascodes do not change that. The same path carries their flicker noise: in the noise bench at tt (``signoff sim signoff/anntune.toml noise --corner tt --schematic``) the filter gives 537 uV, with 125 uV from each of the four mirror bottoms of G2 and of GQ and 87 uV from each in G1. It was 423 uV before, and the increase follows from the fix itself: with the tail now matched to the true VDS, Vov - VDS is larger and so is the gain from a VDS error to the input. Two attempts on one cell at code 164 and tt, not kept:

  - Mirror bottoms of 200 um2 (20u by 10u), RD unchanged. Their sensitivity rose to 36.5 and 29.9 mV per mV, so the TIA came to 36 mV. The stability bench's transient operating point at code 1023 stopped on "timestep too small" at the bench's IBIAS diode, so no margin was read.
  - The same with RD = 0.5 R. The TIA came to 21 mV (mirror 20.3 and 17.8 mV per mV, XM3A and XM3B 15.3). The least margin fell from 62.3 to 50.4 degrees (differential, code 1023, crossover 67 kHz) and to 46.0 degrees with 1 pF more on oa and ob (common mode, code 16). The noise bench's operating point fell back with this cell, so it has no noise figure.

  RD sets most of the mirror's gain into VDS at the top code (RD I_B is 0.43 V against nUT of about 35 mV at code 1023), so the noise and offset budgets both need RD far lower, with the loop's gm held at high codes another way, then about 1000 um2 a mirror device, 400 um2 for XM3A and XM3B, and a drain tie that carries no current near balance.
- **Third attempt on the TIA's offset and noise (revision B).** The mirror bottoms' Vt error and flicker noise reach VDS through nUT + RD I_B, and R_X then about doubles what reaches the input. RD is now R / 2 (two 224u bars in each branch), the mirror bottoms are 1000 um2 each (100u by 10u in 10 fingers), XM3A and XM3B are 2 x 2 of their old 14u by 10u device (560 um2, two 10u segments in series), and XM0 is built the same way at three times the width so that its ratio to XM3A stays exact. R_X is 20 Mohm (four 1544u bars). XCAB, 1.35 pF of cap_cmim from oa to ob, slows the differential loop that the lower RD left too fast at code 1023, and the common-mode loop does not see it. At code 1023 and tt the mirror's gain into VDS falls from about 13 to 5 times nUT.

  Offset per mV of Vt and share, one cell at tt (scratch op decks, transient operating point, then Newton from nodesets of it with no fallback, .ac at 1 mHz from a 0 V source in series with each gate). The shares add up against the TIA's 6 mV at code 164:

  .. list-table::
     :header-rows: 1

     * - Device
       - Area
       - Code 164, per mV
       - Code 164, share
       - Code 410, per mV
       - Code 410, share
     * - XM2A, XM2AD, XM2B, XM2BD
       - 1000 um2
       - 15.6 mV
       - 3.44 mV each
       - 9.3 mV
       - 2.06 mV each
     * - XM3A, XM3B
       - 560 um2
       - 12.9 mV
       - 2.44 mV each
       - 7.0 mV
       - 1.32 mV each
     * - XM1A, XM1B
       - 400 um2
       - 8.6 mV
       - 1.93 mV each
       - 3.3 mV
       - 0.74 mV each
     * - Cascodes, XM1C, XM0, XM2CD
       -
       - under 0.02 mV
       - negligible
       - under 0.01 mV
       - negligible
     * - TIA, root sum of squares
       -
       -
       - 8.2 mV (65.4 mV before)
       -
       - 4.6 mV

  The same decks give, for the revision B cell before the change, 28.7 mV per mV for the mirror bottoms, 27.6 for XM3A and 10.7 for XM1A at code 164. Code 164 still misses the 6 mV by 2.2 mV (open). The cell's input noise from 1 to 100 Hz at code 1023 (scratch .noise, input at INP, output current into 2.1 V) is 61.6 uV against 195.6 uV before in the same deck. Each mirror bottom now gives 9.7 uV (88 uV before), and the output path (M10 36.8, M5 30.8, M9 14.7, M6 12.3 uV) and the pair (15.2 uV a side) lead. Scaled by the filter's 423 uV at a cell figure of 198 uV (revision A), the filter would give about 132 uV, which is an estimate and not a run of the noise bench. The phase of ob - oa at f0 = Gm / (2 pi 20 pF), against its value at 1 mHz, is 1.82 mrad at code 1023 (3.83 before) and 2.17 mrad at code 410 (3.50 before), both with DIV4 low, and 0.72 mrad at code 164 with DIV4 high (0.87 before). The lag of Gm itself is 4.57 and 4.49 mrad at codes 1023 and 410 (6.56 and 5.81 before).

  Loop checks (``signoff sim signoff/anntune.toml stability step --corner CORNER --schematic``):

  .. list-table::
     :header-rows: 1

     * - Corner
       - Differential 1023, 16
       - Common mode 1023, 16
       - step_pp_mv
     * - tt
       - 48.8, 87.5 deg
       - 52.3, 48.0 deg
       - 2.55
     * - ss_0c_3v0
       - no figure
       - no figure
       - 1.63
     * - ss_70c_3v0
       - no figure
       - no figure
       - no figure
     * - ff_0c_3v6
       - no figure
       - no figure
       - 0.88

  At the three other corners the stability bench's transient operating point stopped on "timestep too small" at the bench's IBIAS diode (bias_ref), and at ss_70c_3v0 the step bench's at code 16 as well, so those rows have no figure (open). XCAB causes it: without XCAB the code 16 point at ss_70c_3v0 runs and gives 85.0 and 49.6 degrees, and with 400 um2 mirror bottoms and XCAB it stops again. XCAB behind a 0.73 Mohm bar runs there but has not settled to 1 mV by the end of the 50 ms operating point (8.2 mV). A differential compensation that the transient operating point survives is the next step.

  The dmr bench at tt (``signoff sim signoff/gm_cell.toml dmr --corner tt --schematic``) gives a least range of 424.2 mV and a spread of 20.9 %, and the largest ramp lag is 0.83 mV at code 16 (its post script's functions on a scratch rerun of the same deck). The post script reads R as the drop from tail to tc divided by 2.5, which holds only for RD = 1.5 R, so the ``vds_error`` row reads 68 % with this cell. With the divisor at 1.5 the same record gives 1.57 % (worst at code 16, 0.77 % at code 1023). ``R_SHARE`` in ``benches/post/dmr_range.py`` must follow RD.

  Tried and not kept, all at tt:

  - RD = 0, with the pMOS tie below. The loop at code 1023 oscillated (differential margin -61 degrees), and -50 degrees with 2.4 pF on oa and ob behind a 1.45 Mohm zero resistor, probably because the pole at a and the mirror pole then sit near the crossover.
  - RD = R / 4 with 4 pF of XCAB. Differential margin 38.7 degrees at code 1023, probably because less of M1A's gate capacitance is bootstrapped by RD, so the pole at a moves down.
  - A tie of two pMOS from a to b with their gates on s, which conduct only when a drain is about a threshold above s. The 0.8 V step at code 1023 left b cycling at 288 mV p-p. With R_X in series with 1.9 pF in place of the pMOS (offset 6.3 mV at code 164) the step left 3.15 mV p-p, but the dmr ramps came back into the 10 % band only at 0.41, 0.27 and 0.17 V at codes 256, 64 and 16, against 0.46, 0.43 and 0.43 V going out. The cell holds a second state with one drain on its clamp, which only a DC tie removes. The same tie with 40 Mohm of DC path in parallel powered up at code 1023 with VDS at 67 mV and -2.5 nA at zero input.
  - R_X at 10 Mohm with 2.4 pF of XCAB. The code 16 ramps lagged by 2.3 mV, over the dmr bench's 2 mV. With 0.86 pF the TIA gave 10.0 mV at code 164. At 40 Mohm the step bench read 3.8 mV p-p and 1.1 mV of ringing after the 0.8 V step at code 1023.

  Start-up is slower (open). One cell from 0 V at code 16 with DIV4 high (scratch power-up, supply ramp of 100 us, ``uic``) holds VDS within 5 % of its value at 30 ms from the times below, against the cell before the change in the same deck (which read 7.3 ms at tt in the earlier deck):

  .. list-table::
     :header-rows: 1

     * - Corner
       - Before
       - Now
     * - tt
       - 8.5 ms
       - 15.4 ms
     * - ss_0c_3v0
       - 8.1 ms
       - 10.3 ms
     * - ss_70c_3v0
       - 20.3 ms
       - 26.6 ms
     * - ff_0c_3v6
       - 6.9 ms
       - 8.5 ms

  ITUNE takes about 2 ms instead of 1 ms at tt, because XM0, XM3A and XM3B now put about 2800 um2 of gate on it, and s then rises later and VDS swings slowly about its final value. With the R_X tie through a series cap in place of the linear one (otherwise the same cell, read at 20 ms), 15.9 ms with 2.4 pF of XCAB became 11.9 ms without it, 15.8 ms with 1.2 pF and 12.0 ms with 1.2 pF and 600 um2 mirror bottoms, so XCAB and the mirror gates both add to it.
- **Output division with DIV4 (revision B).** Each cell's output current is now divided in two stages so that DIV4 high divides it by a further 4 without touching oa, ob or the current in M3 and M4. The a side copies oa at M3 / 28 (M5, 120 um2, L = 100u) and the b side copies ob at M4 / 2 (M6) into a 14 : 1 fold mirror (M9 : M10, 2240 and 1440 um2). Each copy feeds four equal cascode units on its drain. Unit A always goes to the output, and with DIV4 high units B to D are steered to VSS by switching their gates between vb1 and VDD (vb1_keep, vb1_dump). The split is set by the unit geometry, so the ratio holds at every corner. The tap has its own copy (M5Q) and splitter on the a side and shares the fold diode on the b side. The copies draw 78 nA from VDD at code 1023 (tt), against 14 nA before, which leaves about 70 nA of the 0.15 uA for the cascode bias chain (not measured here). ``div4_ratio`` (``signoff sim signoff/gm_cell.toml div4_ratio --corner CORNER --schematic``, nominal devices) reads Gm at codes 256 and 1023 from transient operating points and a 10 mHz .ac:

  .. list-table::
     :header-rows: 1

     * - Corner
       - Ratio at 1023
       - Ratio at 256
       - ratio_error_pct
     * - tt
       - 4.0012
       - 4.0021
       - 0.052
     * - ss_0c_3v0
       - 4.0004
       - 4.0021
       - 0.052
     * - ss_70c_3v0
       - 4.0015
       - 4.0014
       - 0.038
     * - ff_0c_3v6
       - 4.0008
       - 4.0081
       - 0.202

  The stability bench gives 57.22 degrees at tt with DIV4 low and high alike (``--at div4=1``), every printed margin and loop gain equal to the last digit, so the VDS loop does not see DIV4. The cell as landed gave 59.05 degrees. The 2 degrees lost at code 16 in common mode come from the larger gates on ob (M6) and oa.
- **Transit lag of long copies.** A first M5 of 480 um2 at the M3 / 28 ratio needed L = 200u, and its channel alone lagged by 5.5 mrad at code 1023 (phase of its drain node against oa, scratch .ac at tt). In weak inversion a device's own transit time goes with L squared and not with its area, so a copy whose W/L is fixed by the ratio trades matching against lag directly. M5 now has L = 100u, the splitter units are at most 30u long, and the matched area of the DIV4 path sits on the units, whose gates are on DC lines.
- **Phase lag of Gm (open).** Phase of Gm at the cell's own f0 = Gm / (2 pi 20 pF), one cell with the output into 2.1 V, tt (scratch .ac). The TIA's part is the phase of ob - oa, which the output path does not change:

  .. list-table::
     :header-rows: 1

     * - Code, DIV4
       - f0
       - Lag of Gm
       - TIA part
     * - 1023, low
       - 105.2 Hz
       - 6.45 mrad
       - 3.36 mrad
     * - 410, low
       - 42.4 Hz
       - 5.98 mrad
       - 3.31 mrad
     * - 164, high
       - 4.27 Hz
       - 2.83 mrad
       - 0.85 mrad

  The output path adds 2.0 to 3.1 mrad, about half of it from the fold node (about 7 pF of gates, driven at M4 / 2 with DIV4 low and M4 / 8 with DIV4 high). The budget of 5 mrad is met with DIV4 high and missed by 1.0 to 1.5 mrad with DIV4 low, where the TIA alone takes two thirds of it. The other corners were not run.
- **Systematic balance from stack lengths.** Mirrors whose sides have different numbers of 10u segments do not copy exactly. At code 1023 (tt) M5 / M3 (10 against 5 segments) read 0.19 % high, M6 / M4 0.00 % and M10 / M9 (3 against 1) 1.16 % high, so the b side sank about 1 % more than the a side sourced, about 4 mV of offset a cell. XM9T adds 1 % to the diode, and the output current at zero input is now -2.5 pA of 5.04 nA at code 1023, -1.3 pA of 1.69 nA at code 410 and -1.3 pA of 155 pA at code 164 with DIV4 high (0.8 %, open).
- **Fold start-up.** With DIV4 high at code 16 the fold diode gets about 0.1 nA at ss_70c_3v0 for about 7 pF of gates, tens of milliseconds from 0 V. A first pre-charge compared a copy of M6 with a copy of M9 and charged f through a follower from VDD. It worked, but Newton then found no operating point for one cell at any code. XCF (1.7 pF from VDD to f) now lifts f to 0.39 V at the end of a 100 us supply ramp, above its settled 0.13 V, and M9 pulls it to 0.17 V within 1 ms, while the cell's own VDS settles after about 15 ms (scratch power-up of one cell, code 16, DIV4 high, ss_70c_3v0). The release of X and Y was not run.
- **Junction leakage on OUT (open).** At ss_70c_3v0, code 16, DIV4 high, unit A carries 8.7 pA and the junctions on OUT add about 1.6 pA, mostly from the drains and inner nodes of the four 10u x 30u units. Units of 30u x 10u leaked 2.8 pA. Switches at the unit drains brought it to 0.9 pA, but the stability bench's transient operating point at code 16 then stopped on "timestep too small", so the gate-steered units stay. At the 4 Hz code of ss_70c_3v0 (about code 350 with DIV4 high) the leakage is under 1 % of a branch.
- **Output-path mismatch.** Estimated from the kit's figures (4.5 mV um pMOS, 7 mV um nMOS, gm/I from a sweep of the stacks), the path from M3 and M4 to the output has about 1.4 % sigma at code 164 with DIV4 high (M5 0.78 %, unit A of M7 0.5 %, M9 0.41 %, M10 0.52 %, M6 0.3 %, unit A of M8 0.38 %, M3 and M4 0.3 % each) and about 1.0 % at code 410 with DIV4 low, where the splitters do not count. Six mismatch samples of one cell at tt (seeds 1 to 6, the a side's gain over the b side's, M3 and M4 included, scratch transient operating points) gave 1.04 % rms at code 410 and 1.33 % rms at code 164 with DIV4 high, where the mean of -0.69 % holds the systematic part of the previous item. The 1 % budget is missed at the 4 Hz code. M5 is the largest term, and it cannot grow without more transit lag, so the next step is a copy at a larger ratio with a second splitter stage, or a lower density in M3.
- **Noise of the output path.** One cell at code 1023, tt, input-referred from 1 to 100 Hz (scratch .noise at a transient operating point, output current into 2.1 V): 141 uV against 198 uV for the cell as landed. The output path's share fell from 146 uV (139 uV of it flicker in M9 and M10) to 46 uV (26 uV flicker), and the TIA mirror M2A, M2AD, M2B, M2BD now leads. The filter's noise bench did not run (next item).
- **Corner frequency after the accurate VDS.** With VDS on R I_B, Gm at code 1023 fell by the 13 to 22 % that the VDS error had added, and f0 at code 1023 read 88.25 Hz at tt with k_out = 1/28, which put ss_70c_3v0 near 41 Hz against the 40 Hz row. M3 and M4 now have 50 fingers a segment instead of 56, so M5 copies 1/25 of M3 and M6 14/25 of M4, and every output, the tap and the DIV4 ratio scale together. f0 at code 1023 is then 98.85 Hz at tt, 47.09 Hz at ss_70c_3v0 and 180.1 Hz at ff_0c_3v6, and f0 at code 16 is 1.535, 0.653 and 2.603 Hz (``signoff sim signoff/anntune.toml ac --schematic``, before the third attempt on the TIA). The code 16 step response at tt first stopped as unsettled, because the filter's corner there (1.5 Hz) sits below the linear estimate that plans the wait now that Gm per code no longer rises at the bottom codes. A filter still moving at its step is now run once more with twice the wait.
- **Revision B in the clean-clone sign-off run of commit 9558157 (open items).** Start-up at code 16 takes 15.86, 13.58, 25.55 and 11.41 ms at tt, ss_0c_3v0, ss_70c_3v0 and ff_0c_3v6, against 10.69 ms at tt before the third attempt on the TIA (schematic), because its 1000 um2 mirror bottoms sit on da and db, which I_B alone charges, and ITUNE carries about 2800 um2 of gate. The common-mode margin at code 1023 and ff_0c_3v6 is 44.63 degrees, since RD = R / 2 speeds the loop at the high codes. At ss_70c_3v0 the code 16 ramps of the dmr bench lag by 4.69 mV against 2 mV, so dmr and the VDS error have no figure there. The trim misses at ff_0c_3v6 (7.71 %) because the 40 Hz target lies below the top of DIV4 high and is written at code 982 with DIV4 high, far above the measured point at code 100, where the line fit no longer follows Gm against the written code (the step-response corner sits 7.76 % from the line). The next steps are smaller mirror bottoms with the matched area kept on the DC lines, a larger tail capacitor for the common-mode margin, and a trim that writes 40 Hz with DIV4 low wherever a DIV4-low count lies nearby.
- **Whole-filter operating point (closed by a settled seed).** The noise bench seeded its .noise with a KLU operating point of the whole filter. With the revision B output section that point fell back to ngspice's transient operating point, with or without XCF, the splitters or the gate-line switches, and so did the supply bench's Newton point, whose transient then stopped at 0.59 ms on "timestep too small" at node iref. The noise bench and the .ac comparison of the ac bench now take every node from the last steps of a settled power-up (``settled_state`` in ``benches/lib/settled.py``) as nodesets of a Sparse operating point, which must land on that state within 0.1 mV on VOUT and 0.5 % on each VDS. At tt it converged in 15 s with VOUT at 2.09921 V, and .ac there gave 99.231 Hz against 98.852 Hz from the step response (0.382 %, ``signoff sim signoff/anntune.toml ac --corner tt --schematic``). The supply bench now reads the VDD current over the last time constant of a settled power-up at code 1023: 5.597 uA at tt (``signoff sim signoff/anntune.toml supply --corner tt --schematic``, 56-finger M3).

Layout and extraction
---------------------

- **Extracted gm_cell with no operating point.** Magic writes every finger as its own transistor, so the flat extraction of gm_cell holds 816 MOS fingers and 3625 coupling capacitors. With it the stability bench spent more than five minutes in dynamic gmin stepping at its first operating point and was stopped. The same netlist without its capacitors solved in 2.8 s, and with only the couplings of 0.1 fF and more (1748 of them, 7696 of 7758 fF) in 5.5 s (scratch op decks, tt). We take the cause to be the sparse solver's pivoting among some 1900 tiny couplings. ``layout/merge_fingers.py`` now merges parallel fingers into one device with ng fingers, sums parallel couplings, leaves out those under 0.1 fF and gives each device its schematic name, so that benches can probe it. The configurations point their ``extracted`` key at its output.
- **Code 16 fell back on the extracted cell.** With merged fingers the stability bench still fell back to a transient operating point at code 16, with and without the couplings. The same netlist with the schematic's two-segment resistors in place of the drawn 56 um bars converged, and so did the drawn bars with ``gmin=1e-15``. The drawn cell has 171 rhigh bars, each a separate device with junctions to the substrate. We take the cause to be the minimum conductance that ngspice puts at each device's junctions, which over that many bars is comparable to the nanoampere currents of code 16. Both configurations set ``gmin=1e-15``. With it the schematic's ac and stability figures at tt are unchanged (99.546 Hz, 2.055 Hz and 59.05 degrees in both runs), and the extracted cell gives 55.3 degrees (``signoff sim`` of the stability bench at tt with the layout key).
- **0.86 pF more on the TIA outputs.** The extraction puts 862 fF between oa and VDD and 894 fF between ob and VDD, besides the 0.6 pF of XCA and XCB. A re-extraction with layers removed in turn traced 518 fF to the gate poly of M3, M5 and M5Q outside the channel over the n-well (280 of the 296 fingers are M3's, 0.3 um wide with a gate-contact head at both ends), 243 fF to the gate-contact Metal1 over the well and beside VDD, and under 2 fF to the MIM's own lead. ob's extra 31 fF is its Metal4 trunk, which runs 0.3 um from VDD's trunk for 186 um. The extra load slows the VDS loop (differential crossover at code 1023 from 35.8 to 25.6 kHz) and the least margin at tt falls from 59.0 to 55.3 degrees. Wider M3 fingers or gate contacts at one end would cut it, and the trunk order would make the two sides equal. Neither is drawn yet.
- **Whole-filter DC path on the extracted cells (closed by settled states).** With the three cells extracted, the ac bench at tt solved code 1023 (99.64 Hz, live), but its DC path of the selects from code 1023 to code 16 fell back at 2 of 51 points with ``gmin=1e-15``, at 3 without it, and at 4 with a step of 0.005 instead of 0.02 (scratch reruns of the path deck), so f0_bottom has no figure on the extracted cells. thd (0.241 %) and supply (5.42 uA) at tt are met on the extracted cells (``signoff sim signoff/anntune.toml thd --corner tt``, and ``supply``). In the clean-clone sign-off run of commit 6aeaab3 the extracted cells did better at two corners where the schematic had failed: the operating point at code 1023 converged at ss_70c_3v0 (f0 46.7 and 1.10 Hz), and the code 16 points of the stability and step benches converged at ff_0c_3v6 (55.2 degrees, 1.42 mV), both with ``gmin=1e-15``. At ss_0c_3v0 those two benches then fell back, and at ss_70c_3v0 the step bench left 6.11 mV against 5 mV, from the 0.8 V step at code 1023. Both benches now take their state from a transient operating point of their own (next section), and every whole-filter bench from a settled power-up (Whole filter, one way to a settled state).
- **Revision B drawn.** ``layout/gm_cell.tcl`` places revision B with the resized TIA in 344 by 722 um. The matched groups are common-centroid blocks from one procedure: half of each device's parts is spread evenly along a sequence, the other half follows in mirror order, and every row is centred in its island, so each device's centroid is the block's centre. M5, M5Q and M6 take eight rows, the M7 units two, the M8 units four, M9, M9T, M10 and M10Q four, and the TIA bias sources M0, M3A and M3B (two series segments each) eight rows finger by finger, with their cascodes in one more. The M7Q units have one finger a segment, so they share one row in which the three segments of every unit average to the row's centre. The TIA mirror devices (ten 10 um fingers each) are split over two rows of five-finger parts, placed symmetrically between dummies with each cascode beside its device, and dummies of the cascode's size hold the cascodes' places in the other row. XCAB lies between XCA and XCB over the resistor bars, whose pitch went from 1.8 to 1.9 um so that the eight capacitors fit over them. DRC is clean, LVS matches 222 devices and 10 ports (``signoff run signoff/gm_cell.toml --only drc,lvs``), and the planted layout fault still fails DRC on LU.b. The extraction puts 1006 fF from oa to VDD and 1001 fF from ob to VDD besides XCA and XCB, and 1323 and 1331 fF to all nets. Of that, 148 fF lies between oa and ob besides XCAB, and a scratch extraction without XCAB still had 145 fF there, so it comes with the wiring and not with the new capacitor. On the extracted cell at tt, dmr is 424.0 mV, vds_error 1.63 %, the band-edge lag of the code 16 ramps 1.16 mV, div4_ratio 0.039 %, the least margin 50.1 degrees (differential, code 1023) and step_pp_mv 2.54 mV (``signoff sim signoff/gm_cell.toml dmr div4_ratio --corner tt``, ``signoff sim signoff/anntune.toml stability step --corner tt``). The schematic was not rerun for comparison.
- **Gate load on oa and ob (open).** Every device but M1A to M1C now has its gate contact at the top end only, the n-well tie strips lie at the top of their channels, away from those contacts, and the sources and drains of the devices on oa and ob leave downwards into channels of their own, so the gate lines share a channel only with each other. oa and ob have twin Metal4 trunks of equal length with eight free columns on their outer sides. Extracted wiring capacitance besides XCA and XCB, which are all that the schematic has there (600 fF each):

  .. list-table::
     :header-rows: 1

     * - Drawing
       - oa to VDD
       - ob to VDD
       - oa, all nets
       - ob, all nets
       - step_pp_mv, tt
     * - Revision A
       - 862 fF
       - 894 fF
       - not read
       - not read
       - not run
     * - Revision B, contacts at one end, sources and drains in the gate channels
       - 838 fF
       - 1008 fF
       - 1780 fF
       - 1887 fF
       - 34.0
     * - Revision B before the TIA resize
       - 1004 fF
       - 996 fF
       - 1308 fF
       - 1297 fF
       - 8.2
     * - Revision B with the resized TIA and XCAB
       - 1006 fF
       - 1001 fF
       - 1323 fF
       - 1331 fF
       - 2.54

  Most of it comes with the devices. One 14-finger part of M3 drawn alone in an n-well (scratch extraction) has 2.24 fF a finger from gate to well with its gate contact at one end and 2.54 fF with both, mostly the poly that the generator draws along the whole 10 um finger beside the 0.3 um channel. oa carries 314 such fingers and ob 390 (M6), which is about 0.70 and 0.87 pF before any wire. Wider fingers would cut it, but M5, M5Q and M6 copy M3 and M4 by their 0.3 um fingers. The load slows the 0.8 V step at code 1023, which is still moving in the step bench's window: 8.2 mV p-p against 5 mV (3.15 mV on the schematic). Scratch reruns of that one step (tt, first routing unless stated) gave 0.81 mV with every extracted capacitance of oa and ob removed, 5.36 mV with only those to VDD removed, 34.6 mV with 170 fF added on oa to match ob, and, on the cell as drawn without XCA and XCB, 2.62 mV with a least margin of 65.8 degrees in the stability deck. The total load and not the imbalance is the cause, so XCA and XCB would have to shrink by what the drawing adds. That is a schematic change and has not been made or run at the other corners. With the TIA resized (RD = R / 2, XCAB across oa and ob) the same wiring load leaves 2.54 mV at tt on the extracted cell, within the 5 mV, and the other corners have not been run on this drawing.

Whole filter
------------

- **No operating point for the whole filter.** With the gate line set by a diode fed from 11 nA, Newton failed for the whole filter and the benches read ngspice's 10 us fallback, a dead state with VBN at 0.11 V. With the gate-line loop of bias_gen the operating point at code 1023 converges by dynamic gmin stepping in about 60 s at tt. At code 16 gmin and source stepping still fail, with the first cell as with the present one. The code 16 point is now reached along a DC sweep of the selects from the solved point at code 1023, each sweep point starting from the one before, and the nodes of the last point seed a Sparse operating point that converges in a few seconds. The whole-filter operating point therefore takes about a minute at tt, against 20 s asked for.
- **Fallbacks read as operating points.** Any run whose log holds "Transient op started" or "timestep too small" is now refused: ``benches/post/converged.py`` is the post of every deck bench, and the command benches check each ngspice log the same way.
- **rshunt biased the offset.** ``rshunt=1e12`` puts 1 pA/V on every node. On Y that needs about 2 pA from G2, which is 4 mV of input offset at the 4 Hz code, so it was removed. The operating point at code 1023 converged without it in about the same time.
- **KLU refuses full nodesets.** With KLU a nodeset on a node without its own matrix element stops the operating point ("KLU mode cannot create a new element"), so the seeded operating points are solved with Sparse.
- **Time reversal with a 10 us step.** A test-mode transient with a 10 us maximum step stopped with "time reversal in Icarus Shim VPI" at the first TEST edge. With a 2 us step a 41 ms count ran clean at tt in 14 minutes, so the count benches use 2 us.
- **Operating point of the digital co-simulation.** In a deck that runs .ac before a transient, the .ac operating point sees every d_cosim output at 0 (code 0) and the second analysis fails with "This VVP simulation has already run and can not be reused". The function and trim benches therefore run the count and the .ac as separate decks from one command, and the .ac decks drive the DAC selects from the code directly.
- **Reference pin compliance.** With the filter dead, 100 nA into the 1 G bench resistor drove IREF to tens of volts and stopped the transient on "timestep too small" at node iref. The bench source now has a clamp diode to its own supply.
- **False passes from a dead filter.** In the first whole sign-off run the dead operating point still printed figures, and some met their limits (f0_bottom at three corners, and a supply current of -0 from a transient that had stopped at 4.3 ms). Every whole-filter bench now runs an operating point first and prints its figures only when all three tails carry current and VOUT follows VIN, and the supply bench also requires the transient to reach its end.
- **Comparisons in ngspice control lines.** ``>`` and ``<`` in a ``let`` line are taken as output redirection ("ambiguous output redirect"), so the whole-filter benches write every comparison as ``gt``, ``lt`` or ``le``. The block benches compare with ``<`` and ``>`` only in ``if`` and ``while`` lines, where they ran without that error.
- **Noise part names with spaces.** ngspice names some resistor noise parts with spaces ("... 1/f noise"), which the noise ranking script first rejected as unparsed lines. It now reads names up to the last ``=``.
- **Power-up transient stopped during the supply ramp.** With VDD, VDDD, IREF and VCM ramped together from 0 V in 100 us, the transient stopped on "timestep too small" at 23 to 49 us, with VDD between 0.45 and 1.3 V, whatever the solver (KLU or Sparse), rshunt, gmin, abstol, reltol, maxord or integration method. ngspice named node iref or the bench's clamp diode, but the nodes that moved in the last steps were inner nodes of pair and DAC-select stacks, and without the three cells the same ramp ran clean. The default truncation tolerance takes steps in this region, where every device is in weak inversion, that Newton then cannot follow. With ``trtol=1`` and a 2 us maximum step the ramp runs, and the power-up benches use both.
- **Count transient from a code 0 operating point.** The logic's outputs read as code 0 at the operating point, where the cells carry no current and Newton fails, and the fallback state then stopped the count at 0.67 ms. The count benches now start at power-up from 0 V with ``uic``, so the count runs after READY on a live circuit.
- **Cause of the stop at 8.6 ms (first cut).** The review's power-up runs stopped at 8.61 to 8.64 ms, when the slow gate line first let the tails flow and the cells woke up. Its runs with the gate line held showed G1 (INP at VIN, INN at VOUT near 0 V) in the VDS loop's limit cycle near 140 kHz at that moment, and the nodes that jumped in the last steps were the floating inner nodes of the M3 to M6Q stacks in G2 and GQ. We take the cause to be that overload oscillation on floating stack nodes, together with the step control of the last item: the first cut was not rerun with its slow gate line to separate the two. With the gate-line loop, R_X, the clamps, the X and Y preset and ``trtol=1`` with a 2 us step, the power-up of the whole filter at code 1023 runs to 20 ms at tt with no stop (``make powerup``): every VDS is within 5 % of its solved value 0.63 ms after VDD at 90 %, every ITUNE within 2 % at 0.63 ms, READY rises at 0.56 ms, and the release moves X and Y by 0.2 mV at most.
- **Three attempts on the offset (open).** We took the input-referred offset of one cell from a sensitivity run: a scratch deck with the cell's outputs held at 2.1 V, nominal tt models, a 1 mV ``delvto`` on each device in turn, the output current change divided by Gm and scaled by that device's Vt sigma from the kit's mismatch figures (7 mV um nMOS, 4.5 mV um pMOS). The filter's DC offset is about Vos1 + 17/12 (Vos2 - VosQ), so its sigma is about 2.24 times one cell's, and the 60 mV at 3 sigma needs about 9 mV a cell. Points whose operating point fell back (one or two of about 190 in a run) were left out.

  .. list-table::
     :header-rows: 1

     * - Cell
       - Code 44 (4 Hz)
       - Code 440 (40 Hz)
       - Least margin, tt
     * - As built (M2AD to M2CD one 4u x 10u each, M9, M10, M9Q, M10Q three 0.3u x 10u)
       - 98 mV (M2A, M2B 51 mV each, M2AD, M2BD 42 mV each)
       - 37 mV (M2A, M2B 16 mV, M9, M10 14 mV)
       - 59.0 deg
     * - 1: TIA mirrors as ten 1u x 10u segments, fold mirrors as five 4u x 10u
       - 51 mV (M2 devices 20 to 21 mV, M3A, M3B 17 mV)
       - 15 mV (M3A, M3B 6 mV)
       - 56.8 deg
     * - 2: TIA mirrors as ten 4u x 10u segments, fold mirrors as in 1
       - 42 mV (M3A, M3B 17 mV, M2 devices 15 mV)
       - 15 mV
       - 48.5 deg
     * - 3: as 2, with the TIA inputs M1A to M1C at four times the area (two series 80u x 10u)
       - not read (8 fallbacks)
       - not run
       - 38.4 deg at code 1023, no operating point at code 16

  The margins come from the stability bench at tt on each variant's schematic (``signoff sim`` with the cell swapped in a scratch configuration). At the 40 Hz code the first attempt would bring the filter to about 34 mV sigma, still about 1.7 times the limit, and at the 4 Hz code to about 110 mV against 20. Once the TIA mirrors are large the bias sources M3A and M3B and the TIA inputs lead, and enlarging the inputs costs the VDS loop its margin, as the third attempt shows. Area alone therefore does not reach either offset row with this TIA. A TIA whose offset does not reach VDS (chopped or auto-zeroed, or a VDS reference taken through the same devices) is the remaining way, and it has not been designed. Attempt 1 is the candidate for the next layout revision, since it keeps the margin. The cell was not changed, so the layout and every figure in the sign-off run are of the cell as built.
- **Noise over the limit (open).** At code 1023 and tt the output noise is 423 uV from 1 to 100 Hz. The largest shares are G2's fold-mirror devices M9 and M10 (three 0.3u by 10u segments, about 100 uV each, mostly flicker) and the TIA mirror diodes M2AD and M2BD (about 90 uV each).
- **Level shifters that powered up in test mode.** In the sign-off run of a clean clone the code 16 power-up at tt stopped at 49 us and the count transient at ff_0c_3v6 at 41 us, both on "timestep too small" while VDD passed 1.2 to 1.3 V. A rerun of the code 16 power-up that saved every node (and happened to pass) showed the cause between 48.6 and 50.5 us: TMH, PHH, HOLDH and CENH fell from 1.27 V to 0 and their complements rose, all four at once. level_up's latch had come up in whichever state its two equal pMOS loads gave, here with the switches in test mode, and all four flipped together once VDDD reached the threshold of the input devices, switching G2's inputs, the ramp reset and the comparator at VDD = 1.3 V. XMP1 is now four times XMP2 and NB carries 10 fF, so the latch powers up with OUT low: in the rerun with the fix NA is at 1.0 V and NB at 0.26 V when VDD passes 1.0 V, the outputs never leave filter mode, and the code 16 power-up runs to 12 ms (``signoff sim signoff/anntune.toml startup --corner tt``: VDS settled 7.9 ms after VDD at 90 %, READY at 0.72 ms). The cases with VDDD 2 ms late and with VIN held at VSS ran to their end in the same run; their latch states were not saved. A scratch deck of level_up alone at the four corners, at each corner's VDD and VDDD, switched both ways within 0.3 us and, with VDDD absent, powered up with OUT at 0 V (OUTB only partly high, 0.8 to 2.2 V, until VDDD comes).
- **Operating points at the other corners (open).** In the clean-clone CI run of commit 6de47ac the operating point at code 1023 fell back at ss_70c_3v0 (ac bench), and at ss_0c_3v0 the ac bench did not finish within its 20 minutes, so f0_top and f0_bottom have figures at tt (99.5 and 2.05 Hz) and ff_0c_3v6 (185.7 and 3.64 Hz) only. In the same run the startup bench did not finish within 40 minutes at either ss corner, both held in the DC path to the code 16 reference operating point.
- **Seeded operating points of middle codes.** The THD code (411 at tt) was first reached along a DC path from code 1023 whose last point seeded a Sparse operating point. The path of 50 points fell back at three points; one of 200 points ran clean once and fell back at two points after the level shifter change. The seeded operating point fell back every time, with each of these tried at tt: nodesets on every node (ngspice ignores nodesets on the devices' internal nodes), ``itl1=1000``, a 2 ns ``uic`` transient first so that the devices start from the path's state, an ``alter`` of the path source to its end value followed by ``op`` in the same session (singular matrix, 16 minutes), and an ``op`` after a 20 ms power-up transient to code 97 with DC values on every source (it did not start from the transient's state, and fell back to a dead point). For the operating point at code 1023, ``noopiter`` and ``gminfactor=100`` left its time at about 68 s. The .ac that ran after the fallback did converge to a live point (40.1 Hz), so a live DC solution exists and Newton does not reach it from the seed. The thd and offset benches now take their points from one transient instead (next item).
- **Operating points from a settled transient.** The offset bench powers up from 0 V at code 1023 with ``uic``, writes the 40 Hz code at 3 ms and the 4 Hz code at 42 ms, and reads VOUT - VIN over 10 ms after 5 / (zeta omega0) at each code, with the drift of the window's halves printed and held under 1 mV. The thd bench writes its code at 3 ms and starts the sine 29 ms later. A 200 us maximum step runs the whole record with ``trtol=1``: 350 ms of filter in 2.3 minutes at tt. On the first mismatch sample the transient gives -3.42 and 12.94 mV where the DC path gave -3.40 and 13.05 mV. Under mismatch the DC path's operating point at code 1023 had not converged after 20 minutes in 25 of 30 samples, while all 30 transients ran to their end.
- **Offset under mismatch (open).** Read from settled transients at tt in the clean-clone CI run of commit 6de47ac (30 samples), the offset at the 40 Hz code has a mean of 42 mV and a sigma of 96 mV over 25 samples (-219 to 208 mV), and at the 4 Hz code a mean of 202 mV and a sigma of 459 mV (-714 to 1115 mV, four samples with VOUT at the rail about 1.1 V above VIN). Five samples were still moving by 2.6 to 18 mV in the last 10 ms of the 4 Hz record and gave no value. The limit is 60 mV at 3 sigma. With nominal devices the same transient (a scratch deck) gives -0.14 and -0.21 mV. The sizes point at the output path: M5, M6 and M9, M10 carry 1/28 of the pair's current on 30 um2 and 9 um2 of gate, so their mismatch, divided by a Gm of a few nS, is tens of millivolts at every code. The 4 Hz code's spread is about five times the 40 Hz one, so a part that grows as VDS falls (the TIA offset against VDS, doubled by R_X) adds to it. Neither share has been separated by a run yet.
- **One way to a settled state.** In the clean-clone sign-off run of commit 6aeaab3 the DC paths of the selects fell back at 2 to 21 points on the extracted cells, so f0, function, startup and dmr had no figure at tt and ss_0c_3v0, and ``make function`` failed after 29.8 minutes. Every whole-filter bench now takes its state from one power-up transient (``benches/lib/settled.py``): all nodes at 0 V with ``uic``, the code written as VDDD comes up, 10 ms for the bias, the VDS loops and the output mirrors, then 5 / (zeta omega0) at a low estimate of that code's corner (80 % of the corner at code 1023, scaled linearly with the code). VOUT and every VDS must then hold within 0.1 mV and 0.5 % over the last time constant, and every tail must carry current. The ac and function benches step VIN by 20 mV and fit the second-order step response (``benches/post/step_fit.py``) for f0 and Q, and the -3 dB corner follows from the two. A wait that falls short of 5 / (zeta omega0) of the fitted figures is run once more, longer. At code 1023 and tt the fit gives 99.355 Hz where .ac at Newton's operating point gives 99.64 Hz (0.285 %), and code 16 gives 2.029 Hz (``signoff sim signoff/anntune.toml ac --corner tt``, 3.4 minutes). At ss_0c_3v0, where the path had fallen back, it gives 123.2 and 2.22 Hz, and at ss_70c_3v0 46.6 and 1.04 Hz (2.6 minutes each).
- **Count run stopped at DONE.** The count transient ran to a fixed 29 ms at a 2 us step, about 11 minutes at tt. DONE is now bridged to an analog node only to stop the run once the count is complete (18.6 ms at tt), and START comes at 2 ms, after READY. ``make function`` printed COUNT = 655, 48.60 Hz from the count and 49.74 Hz from the step response (2.30 %) in 5.3 minutes at tt, while other simulations shared the machine. A 4 us step gave the same count in 2.9 minutes, but 2 us is kept because it is the step that ran clean at every corner under d_cosim.
- **Start-up reference from the same run.** The startup bench compared each VDS with a Newton operating point at the same code, and at code 16 that point fell back at three corners. The reference is now the mean of each VDS over the last 4 ms of the same run, whose drift must stay under 0.5 %. At code 16 VDS overshoots to 10.1 mV 8 ms after VDD, falls to 7.87 mV at 12 ms and holds 8.06 mV from 16 ms (tt), so a 20 ms record left the case with VDDD 2 ms late still moving by 0.72 % over its last 4 ms. At ss_70c_3v0 VDS at code 16 rises to 8.03 mV at 12 ms, falls to 5.59 mV at 20 ms and was still rising by 1.9 % over 21 to 25 ms. Code 16 cases now run for 45 ms after VDD and code 1023 cases for 15 ms, plus the delay of a late VDDD or a late code. With a 20 us or 10 us maximum step the case with VDDD 2 ms late stopped on "timestep too small" at node iref as VDDD came up (2.13 ms, tt), and 5 us ran to its end. The step response at code 34 of the trim bench stopped the same way at 27 us, during the supply ramp, at ss_0c_3v0 with a 0.68 ms maximum step. Every supply ramp of the power-up benches now has a PWL corner every 2 us, and each corner is a breakpoint, so the step stays short while a supply comes up and grows afterwards. With those ramps the late-VDDD case ran at a 20 us maximum step (12.0 ms, as at 5 us, tt) and code 34 at ss_0c_3v0 ran to its end (4.27 Hz), and every case now uses 20 us. In the first clean-clone sign-off run of these benches the step response at code 16 stopped again at ss_0c_3v0, at 1.08 ms with its 1 ms maximum step, on "timestep too small" at the reference clamp, while the bias and the cells came up. VCM's bench source now also has a corner every 20 us, at a constant 2.1 V, until 10 ms after VDD, so the step stays under 20 us until the cells are up and grows to its maximum afterwards. The same point then ran to its end (2.226 Hz, scratch rerun of the ac bench's step at ss_0c_3v0).
- **Trim at every corner (open).** The trim bench now runs the tester's two counts in event-light transients. It drives TM, PH, HOLD and CEN through kit buffers on a schedule fixed from a planned count, releases each HOLD on a clock edge, and forms COUNT = ceil(t1/T) + ceil(t2/T) - 1 from the crossings of CMPO. The corners at the trimmed codes come from the settled step response. At tt it counts 327 at code 1023 and 7339 at code 42, where ``make trim`` with the logic in d_cosim counted 327 and 7331 on the schematic. With a 10 us maximum step in place of 20 us the count at code 1023 stayed at 327 and the one at code 42 moved by one count, which moves no trimmed code, and 40 us gave the same counts as 20 us. Each corner takes 10 to 12 minutes on one core (``signoff sim signoff/anntune.toml trim --corner CORNER``):

  .. list-table::
     :header-rows: 1

     * - Corner
       - Counts at code 1023 and at the second code
       - Codes for 4, 10 and 40 Hz
       - Corners at those codes
       - Error
       - Count against the corner, code 1023 and second code
     * - tt
       - 327, 7339 at code 42
       - 39, 97, 399
       - 4.209, 9.699, 38.73 Hz
       - 5.21 %
       - -2.0 %, -3.6 %
     * - ss_70c_3v0
       - 695, 7504 at code 89
       - 84, 211, 885
       - 4.150, 9.843, 40.38 Hz
       - 3.75 %
       - -1.8 %, -2.4 %
     * - ff_0c_3v6
       - 176, 7069 at code 23
       - 20, 51, 208
       - 4.308, 9.678, 37.30 Hz
       - 7.70 %
       - -2.3 %, -6.5 %
     * - ss_0c_3v0
       - 264, 7718 at code 34
       - 33, 83, 333
       - 4.132, 9.980, 39.78 Hz
       - 3.29 %
       - -2.2 %, -3.4 %

  We found three causes, all in gm_cell as built. First, the count reads the corner low, and more so at low codes, because G2's Gm at the 300 mV test step is below its small-signal Gm. With a 150 mV step the count at tt reads 0.8 % low at code 1023 and 1.4 % at code 42 (scratch reruns of both count decks). The 4 Hz code sits next to the second count, so it takes that error and up to half a code step.

  Second, Gm per code is flat above code 400 and rises towards the bottom codes, which is the VDS error of the low codes. At tt the corner per code is 0.0971 Hz at codes 1023 and 399, 0.1000 Hz at 97 and 0.1071 Hz at 42. A line through the two counts cannot follow that bend, so it overestimates the corner per code between them and puts 10 and 40 Hz low.

  Third, at ff_0c_3v6 the HOLD does not cover the code step from 1023 to 23. The step lifts G2's tail node s from 0.77 to 2.26 V, and its 15 pF then slews at the 6.8 nA tail current through its final 1.17 V down to 0.05 V, so VDS is 0.1 mV against 14.3 mV when HOLD ends. VDS recovers about 4 ms into the first ramp, which then runs 36.0 ms against 34.7 ms for the second, and the count is 7069 where a part powered up at code 23 counts 6933 (scratch decks with G2's nodes saved). One code step is 5 % there.

  The fix is gm_cell revision B. VDS within 2 % of R I_B removes the bend and the extra compression at low codes, and DIV4 moves the 4 Hz point to code 88 or above, where a code step is at most 1.1 % and the tail current that slews s is four times larger. Until then only a longer HOLD would cover the code step at ff_0c_3v6.
