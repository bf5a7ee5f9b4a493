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

Tuning DAC
----------

- **Leakage at the fast, hot crossing.** The first cut had one select switch for every unit finger (1023 per output, 0.3u by 15u, which is also past the 10u model limit). Off-state current scaled with the total switch width and reached 21 to 24 pA at ff and 70 C against 11 pA. One narrow select per group, 0.3u wide and 40u/fingers long, brought it to 7.2 pA at ss_70c_3v0 and 10.3 pA at ff and 70 C. The margin at that crossing is small, because junction leakage of the stack's inner nodes now dominates.
- **Carry monotonicity under mismatch.** With a 4 x 10u unit stack, one of six scratch mismatch seeds had three non-monotonic steps. An 8 x 10u stack left one seed with one step (DNL -1.05 LSB). Nominal runs are monotonic at every corner run. Monotonicity under mismatch at every seed would need about four times the unit area and more leakage, so it is not claimed.

Transconductor
--------------

- **VDS loop unstable at code 1023.** The first cut had a differential loop gain of about 5400, a dominant pole near 75 Hz at the TIA output and a second pole near 25 to 30 kHz at the drains of M1/M2 (3 Mohm against the TIA input gates), so it crossed over at 117 kHz with -32 degrees of margin. The common-mode loop has two integrating nodes (TIA output and the tail node s) and had -13 degrees. A Miller capacitor alone fixed the common mode but not the differential loop, because the TIA's gm exceeded that of M3 and put a right-half-plane zero below crossover. The fix halves the TIA current (I_B = 7/8 I_tune with R doubled), degenerates the TIA inputs by 1.5 R, which cuts its gm at high codes and hardly at low ones, and puts 15 pF of cap_cmim on s, which only the common mode sees. The least margin at tt is now 56 degrees (``stability`` bench, differential at code 1023).
- **Common-mode margin fell as the TIA output cap grew.** At code 16, 0.6 to 2.4 pF on the TIA outputs gave 43 degrees, 5.4 pF 33 degrees and 9.6 pF 24 degrees. The large cap on s sets the common-mode dominant pole instead.
- **Device count.** Stacks of 10 um segments gave 310 devices a cell, and operating points of minutes. Fewer, longer-drawn segments brought it to 118 MOS, and one cell now converges by gmin stepping in about 5 s.
- **Loop-gain bench.** The first bench held the open copy's TIA output with a controlled source at a forced DC point, and that copy's operating point never converged. The open copy now keeps its own DC loop, and a 1 GF bench capacitor holds its TIA outputs at AC ground.
- **Results across ngspice analyses.** ``let`` vectors of one analysis are not visible after the next one, so benches keep per-code results in ``set`` variables.
- **VDS offset of about 3 mV (open).** At code 16 VDS is 8.2 mV against 4.5 mV from R I_B, so Gm is 30 % high there and the I0 generator, which works from R I_B, gives 3.3 nA where the real VDS needs 5.7 nA. The pair's overdrive is then too low, and the range falls from 453 mV at code 1023 to 271 mV at code 16 (``dmr`` bench, tt). The likely causes are the TIA's finite gain at low current and the unequal drain voltages of the TIA mirror (M2AD at 0.6 V against M2A at 2.5 V). A cascode on M2A is the next step, then the Wilson current retuned for the narrower pair.

Whole filter
------------

- **No operating point for the whole filter (open).** One gm_cell converges alone with ideal bias currents, and so do bias_gen with tune_dac. One cell fed by the real tune_dac does not: gmin stepping lands on a state with VBN near 0 V, no tuning current and a dead tail. With KLU and ``rshunt=1e12`` that case converges by source stepping in about 40 s, but the whole filter (three cells, DAC, bias, buffer, comparator, shifters and switches) still fails gmin and source stepping, and the transient operating point that ngspice falls back to is a dead state (VOUT near 0 V). Nodesets on thirty nodes of each cell from a one-cell solution did not help. Until this is solved, every whole-filter row stays in ``signoff/pending``.
- **Time reversal with a 10 us step.** A test-mode transient with a 10 us maximum step stopped with "time reversal in Icarus Shim VPI" at the first TEST edge, although a stand-in run of the same bench had passed. The transient benches keep the 10 us step because a 1 to 2 us step made a 36 ms run take several minutes with three stand-in cells, and this is listed with the whole-filter rows.
- **Operating point of the digital co-simulation.** In a deck that runs .ac before a transient, the .ac operating point sees every d_cosim output at 0 (code 0) and the second analysis fails with "This VVP simulation has already run and can not be reused". The function and trim benches therefore run the count and the .ac as separate decks from one command, and the .ac decks drive the DAC selects from the code directly.
- **Reference pin compliance.** With the filter dead, 100 nA into the 1 G bench resistor drove IREF to tens of volts and stopped the transient on "timestep too small" at node iref. The bench source now has a clamp diode to its own supply.
- **False passes from a dead filter.** In the first whole sign-off run the dead operating point still printed figures, and some met their limits (f0_bottom at three corners, and a supply current of -0 from a transient that had stopped at 4.3 ms). Every whole-filter bench now runs an operating point first and prints its figures only when all three tails carry current and VOUT follows VIN, and the supply bench also requires the transient to reach its end.
- **Comparisons in ngspice control lines.** ``>`` and ``<`` in a ``let`` line are taken as output redirection ("ambiguous output redirect"), so the whole-filter benches write every comparison as ``gt``, ``lt`` or ``le``. The block benches compare with ``<`` and ``>`` only in ``if`` and ``while`` lines, where they ran without that error.
- **Noise part names with spaces.** ngspice names some resistor noise parts with spaces ("... 1/f noise"), which the noise ranking script first rejected as unparsed lines. It now reads names up to the last ``=``.
- **Power-up transient of the whole filter (open).** A scratch run with VDD ramped from 0 to 3.3 V in 100 us stopped at 58 us on "timestep too small" at node iref, the input of bias_gen, before any cell came alive. This is the next thing to look at, together with a start-up path for the cells.
