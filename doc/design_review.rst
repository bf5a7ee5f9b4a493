Design review
=============

The plan was read by reviewers who had no part in it and who were given only the requirements and the plan. They worked concrete cases through it by hand and on the kit's model cards, and ran no simulation. A second reading of the plan added cases C1 to C6. The first transistor-level cut was then run as it landed, and a reading of the new start-up plan added R10 to R20. The clean-clone sign-off run of commit 6aeaab3 and a reading of its results added R21 to R29, of which R22, R23 and R26 to R29 concern the next revision of gm_cell. The table keeps each failing case, its severity, the fix and the run that covers it now. Where nothing covers a case yet, the table says so and the item stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 6 34 10 28 22

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Fixed trim codes of 96 and 1023 put 4 Hz at code 24 at ff_0c_3v6, so the line fit extrapolates and multiplies count quantisation, comparator delay and Gm curvature (up to 22 %).
     - serious
     - The second code is chosen per part from the count at 1023, and 1/(code COUNT) is fitted against code.
     - ``trim`` row at every corner in CI (R24). The record with the logic in d_cosim stays outside CI as ``make trim``.
   * - R2
     - The offset budget was closed at the typical corner only. At the 4 Hz code of ff_0c_3v6 the cell's VDS is 9.3 mV and the same TIA error gives 73 to 86 mV.
     - serious
     - TIA VDS error under 0.22 mV sigma and division mismatch under 0.7 % sigma.
     - ``offset_4hz`` and ``offset_40hz`` at the typical corner, 30 samples, in every sign-off run. The offset bench at ff_0c_3v6 (30 samples, crossings run) gave sigma 76.6 mV at code 440 and 370 mV at code 44 over 28 samples. The bench writes the tt codes, so ff_0c_3v6's own 4 Hz code (near 18) is not measured by it; a scratch copy at code 18 gave values for 10 of 30 samples.
   * - R3
     - With the Wilson current a fixed copy of IREF, g0/beta scales as beta^-1/2 and the range falls to 362 to 377 mV at the cold corners.
     - serious
     - V0 - Vtn held over corners, or g0/beta sized at ff_0c_3v6.
     - ``dmr`` bench at every corner in both sign-off configurations, from a slow transient sweep of the input at codes 16 to 1023. On the extracted cell the least range is 251.0 mV (ff_0c_3v6) to 313.8 mV (ss_0c_3v0), each at code 16, against 397.1 to 502.5 mV at code 1023 (``signoff sim signoff/gm_cell.toml dmr``), so the cold corners no longer set the range and the code 16 shortfall of R22 does.
   * - R4
     - At code 16 the tail is 2 (I21 - I22), a 2 % difference of two currents near 50 nA, so a 0.5 % path error uses the whole DMR spread.
     - serious
     - Cascoded subtraction at equal drain voltages, replicas sized for a 0.2 % path error.
     - ``dmr`` prints the tail error at codes 16 and 44 against 2 beta (V0 - Vtn) VDS, -1.59 and -2.06 % at tt on the extracted cell, and the VDS error against R I_B at each code (+78.6 % at code 16, tt). Mismatch at code 16 is C4.
   * - R5
     - A GQ cell at 17/12 of the tuning current broke headroom, supply and Q, and had no stability run.
     - moderate
     - Every cell takes the same ITUNE, and Q comes from the OUTQ tap at 5/12 of OUT.
     - ``ac`` prints Q at every corner (0.707 to 0.719 wherever it gave a figure, schematic) and the ``supply`` row (5.42 uA at tt with the extracted cells, ``signoff sim``).
   * - R6
     - VIN reaches VCM - 0.4 V, below the common-mode floor of 1.75 V at ss_0c_3v0.
     - moderate
     - Floor of 1.65 V or lower at ss_0c_3v0, code 1023.
     - ``cmr`` at every corner (stretch row at 1.4 V), which gives a figure only at ff_0c_3v6 so far. ``make swing`` outside CI: 400 mV peak at f0/2 at ss_0c_3v0, code 1023, gives a fundamental of 387.3 mV against 388.5 mV for a linear filter and 0.53 % THD, with no clipping (``doc/crossings.rst``).
   * - R7
     - With VIN not above VCM by more than the comparator's offset, the comparator has already tripped when HOLD ends, and the count wraps.
     - moderate
     - The logic samples the synchronised comparator at the end of each HOLD and sets ERR with COUNT = 0.
     - ``tests/test_rtl.py`` in Icarus (ERR case with the comparator tripped at the end of HOLD). The logic bench with VIN = VCM and VCM - 0.1 V is not built yet.
   * - R8
     - Output branches at 5 nA in weak inversion give 149 uV of shot noise, and the total came to 327 uV.
     - moderate
     - Output devices in strong inversion, flicker under 110 uV a cell, buffer under 40 uV.
     - ``noise`` row in every sign-off run, with the largest device contributions printed (423 uV at tt in the clean-clone run of 6de47ac, not met).
   * - R9
     - The scaling table used 20 pF at every corner. At ss_70c_3v0 C is 22 pF and f0 at code 1023 fell to 39.8 Hz.
     - moderate
     - Full scale sized for 44 Hz at ss_70c_3v0.
     - ``f0_top`` at ss_70c_3v0, which has no figure yet because the operating point at code 1023 falls back there. The crossing with the same slow, hot MOS and the opposite passives gave 94.6 Hz (crossings run).
   * - C1
     - HOLD had no length. After a step from code 1023 to the 4 Hz code the tuning mirrors are still settling when ramp 1 starts, so the second count can be half its value with ERR low.
     - serious
     - HOLD_CYCLES is set from a simulated 1023 to 4 Hz code step. The trim bench writes the second code inside the transient of the second count, 100 us before START, so only the product's own HOLD covers the settling.
     - ``make hold``: after a step from code 1023 to 44 at tt, ITUNE and G2's VDS and tail settle to 0.2 % in 3.1 ms, so HOLD_CYCLES stays at 500 (5 ms). The ``trim`` bench (``make trim``, outside CI) runs the second count with that HOLD.
   * - C2
     - A registered HOLD stays high when CLK never runs, so the filter output stays clamped to VCM in the product.
     - serious
     - HOLD, TM, PH and CEN are gated combinationally with TEST.
     - ``tests/test_rtl.py`` in Icarus (filter mode after reset with no CLK, TEST falling mid-ramp with CLK stopped). The logic bench is not built yet.
   * - C3
     - The startup row compared VDS with its own final value, so a tail generator stuck at zero current passed.
     - serious
     - VDS and I0 of every cell must come within 5 % of a live operating point found apart from the ramp.
     - ``startup`` row (``benches/startup.py`` takes its reference from a solved operating point at full supply, refuses a dead one, and requires VDS of every cell within 5 % of it).
   * - C4
     - A 1.5 mV threshold mismatch between M21 and M22 halves the tail at code 16 and the range with it, and no run has mismatch on the range.
     - serious
     - The 0.2 % path error is a 3-sigma limit with mismatch. A fixed-seed mismatch run of the dmr bench at code 16 and at the 4 Hz code.
     - Not covered yet: listed in ``signoff/pending``.
   * - C5
     - out_buf is a feedback amplifier whose phase margin no row sees.
     - moderate
     - A bench and a binding row for its loop phase margin, 45 degrees at every corner, with the 10 pF load and G1's input.
     - ``buffer_pm`` row of ``signoff/anntune.toml`` (``benches/buffer.sp``, G1's input as an estimated 0.5 pF). Met at every corner.
   * - C6
     - An ideal DAC in the model makes count_monotonic unable to fail.
     - moderate
     - The model takes each binary bit and thermometer unit from a DC run of the transistor tune_dac at the same corner.
     - The model is not built yet. ``benches/dac.sp`` prints the bit currents and the carry steps that it will read.
   * - R10
     - Gmin and source stepping fail for the whole filter, and the benches read ngspice's 10 us fallback state (VBN at 0.11 V, gain_dc of -95.6 dB) as the operating point.
     - serious
     - The gate-line loop in bias_gen lets Newton converge at code 1023. Low codes are reached along a DC sweep of the selects from code 1023. Any log with a fallback or a stopped transient is refused.
     - ``benches/post/converged.py`` as the post of every deck bench, and the same check in every command bench (``benches/spice_run.py``). Every whole-filter bench now takes its state from a settled transient from power-up (R21), and the DC paths of the selects are gone.
   * - R11
     - VBN charged at 54 V/s from the 11 nA branch, so the tuning currents flowed 8 ms after VDD.
     - serious
     - A follower drives the gate line in a loop closed on the replica's current, with a zero on D.
     - ``itune_settle`` row (``bias_start`` bench, 2 ms at every corner) and the ``startup`` bench, which prints the ITUNE settling of every case.
   * - R12
     - The power-up transient of the whole filter stopped at 8.6 ms.
     - serious
     - R_X and the drain clamps in gm_cell, the X and Y preset, and ``trtol=1`` with a 2 us step in the power-up decks. level_up's latch powers up in filter mode, so the four test-mode shifters no longer flip together at VDD = 1.3 V.
     - ``make powerup`` (20 ms at tt), result in the design notes; ``startup`` bench (five of its six cases ran to their end at tt; the sixth, with the code written late, was cut by the old 25-minute time-out).
   * - R13
     - A self-holding dead state of the VDS loop with one input far out.
     - serious
     - Drain clamps and pull-ups, and a current-mode wake-up from s.
     - ``overload`` bench (input sweeps both ways and a transient from the collapsed state).
   * - R14
     - At code 16 the integrators need about 100 ms to reach the common-mode range.
     - serious
     - X and Y are held at VCM through hv transmission gates while READY is low.
     - ``startup`` bench at code 16, which prints the step of X and Y at the release.
   * - R15
     - A transient op that covers only the start-up leaves the offset unsettled.
     - serious
     - Offsets are read after 5 / (zeta omega0) at each code, from a transient that powers up at code 1023 and then writes the 40 Hz and 4 Hz codes, with the drift over the reading window printed and held under 1 mV. On the first mismatch sample at tt this gives -3.42 and 12.94 mV where solved DC points gave -3.40 and 13.05 mV.
     - ``offset`` bench (30 samples at tt), which prints ``drift_40hz_mv`` and ``drift_4hz_mv`` and gives no value for a sample still moving.
   * - R16
     - M3 and M4 cannot both keep conducting with one input far out.
     - serious
     - The off side's drain is clamped inside the TIA's input range, and the wake-up acts only while s is below the common-mode floor.
     - ``overload`` bench, as R13.
   * - R17
     - 120 nA slews VBN but does not settle ITUNE to 2 % in 1 ms, and an open buffer's offset scales ITUNE.
     - moderate
     - The loop of R11, which has no buffer offset in its path.
     - ``itune_settle`` row; ``startup`` bench.
   * - R18
     - Fold mirrors at code 16 come up 17 to 42 ms after the bias.
     - moderate
     - The fold-mirror gates come up while X and Y are held.
     - ``startup`` bench prints the step of X and Y at the release.
   * - R19
     - READY must follow the cells' tuning current, and a START before READY held Y into the first ramp.
     - moderate
     - READY follows a quarter of G1's tune diode against DAC units and waits for the gate-line loop. The logic synchronises READY and sets ERR on a START while it is low.
     - ``startup`` cases with VDDD 2 ms late and the code written 5 ms late; ``start_before_ready`` in ``tests/test_rtl.py``.
   * - R20
     - The VDS loop rang at 0.4 V and oscillated at larger differential inputs.
     - serious
     - R_X between the pair drains gives a weak side's drain a resistive path.
     - ``step_ring`` row (``step`` bench, 0.2, 0.4 and 0.8 V and one input at VSS, codes 16 and 1023, every corner).
   * - R21
     - Seventeen corner figures of the locked rows were missing, because benches reached low codes along Newton paths that fell back.
     - serious
     - Every whole-filter bench powers up from 0 V, writes its code, waits 5 / (zeta omega0) and checks VOUT and every VDS settled and every tail live (``benches/lib/settled.py``). f0 and Q come from a fit of the response to a 20 mV input step, which agrees with .ac at Newton's operating point within 0.289 % at code 1023 and tt.
     - ``f0_top``, ``f0_bottom``, ``function`` and ``startup`` at every corner, and the ``ac_methods`` row at tt, in every sign-off run. In the clean-clone run of commit 8d9a3c1 every locked row of the transistors has a figure at each of its corners.
   * - R22
     - VDS at the bottom codes was 80 % above R I_B, so the range still shrank with the code.
     - serious
     - The TIA's mirrors, M0, M3A and M3B are cascoded, so each pair of devices that must copy sees equal drain voltages, and level diodes keep the cascodes' avalanche current out of the mirror.
     - ``vds_error`` and ``dmr`` rows of ``signoff/gm_cell.toml`` and ``dmr`` and ``dmr_spread`` of ``signoff/anntune.toml``, every corner. In the clean-clone run of commit 9558157 (extracted): 1.63, 1.22 and 1.81 % worst VDS error and 424.0, 408.2 and 387.3 mV at tt, ss_0c_3v0 and ff_0c_3v6; no figure at ss_70c_3v0, where the code 16 ramps lag by 4.69 mV, so the rows stay open.
   * - R23
     - The offset and noise budgets were not built, and at the 4 Hz code of one range they could not be.
     - serious
     - DIV4 moves the 4 Hz point to about code 166 at tt. The output path and the fold mirror were sized for matching and noise, with the matched area of the DIV4 path on splitter units whose gates sit on DC lines.
     - ``offset_4hz``, ``offset_40hz`` and ``noise`` rows. In the clean-clone run of commit 9558157: noise 126.3 uV and offset_40hz -39.1 to 39.7 mV at 3 sigma (met), offset_4hz -67.6 to 59.8 mV (open after three attempts on the TIA, design notes).
   * - R24
     - The trim row had no bench in CI, because the count under d_cosim takes about an hour a corner.
     - serious
     - The trim bench forms the count from the comparator's crossing times with the logic's own formula in event-light test-mode transients, then reads the corner at the three trimmed codes from step responses.
     - ``trim`` row at every corner in every sign-off run: 5.22, 3.40, 3.72 and 7.74 % at tt, ss_0c_3v0, ss_70c_3v0 and ff_0c_3v6 in the clean-clone run of commit 8d9a3c1, so the row stays open for gm_cell revision B.
   * - R25
     - ``make function``, the main job, gave no figure after 29.8 minutes.
     - serious
     - The count run stops when DONE rises, and the corner comes from the step response (R21).
     - ``function_tt`` and ``function`` rows, met at every corner in the clean-clone run of commit 8d9a3c1 (2.30 % at tt, 2.84 % at worst); ``make function`` at tt printed its three figures in 5.3 minutes.
   * - R26
     - With DIV4 the trim as written needed four counts and up to 193 ms.
     - serious
     - Two counts across the ranges: code 1023 with DIV4 low, then the predicted 4 Hz code with DIV4 high, fitted on one scale of DIV4-low codes.
     - ``trim`` row at every corner (4.19, 4.53, 2.85 and 7.71 % in the clean-clone run of commit 9558157, open) and the ``div4_ratio`` row of ``signoff/gm_cell.toml`` (0.080 % at worst, extracted, met).
   * - R27
     - f0_bottom with DIV4 high would need 2 to 6 s of settling a corner.
     - serious
     - f0_top and f0_bottom are read with DIV4 low.
     - ``f0_top`` and ``f0_bottom`` rows at every corner, met in the clean-clone run of commit 9558157 (47.5 Hz and 2.72 Hz at worst).
   * - R28
     - The offset budget left out R_X, which doubles the TIA's share.
     - serious
     - The per-device table counts R_X. The tie that carries no current near balance is the third attempt on the TIA (design notes).
     - ``offset_4hz`` and ``offset_40hz`` rows and the start-up row at code 16, which the third attempt's larger mirror gates slowed to 15.9 to 25.6 ms (open).
   * - R29
     - The output path's phase lag had no budget and would cost about 4 % of corner.
     - serious
     - Fold and splitter devices sized for lag and matching together, the splitter units short. The trim bench prints the step-response corner against the count line's f0 at each trimmed code.
     - ``trim`` and ``function`` rows; ``corner_line_error_*`` figures of the trim bench.
   * - R30
     - At the 4 Hz code with DIV4 high the offset fails with nominal devices on fast silicon at 70 C, at 3.0 V and worse at 3.6 V.
     - serious
     - Open, cause not isolated.
     - No bench runs it (``signoff/pending``).
