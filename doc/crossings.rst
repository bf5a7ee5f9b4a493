Crossings
=========

The corner frequency of the biquad is Gm/C. Each transconductor's Gm is beta VDS of its triode pair, and the VDS loop holds VDS at R I_B, where R is rhigh and I_B comes from IREF through tune_dac. So Gm rises with the rhigh sheet, and f0 goes as beta R / C. ITUNE is set by IREF alone, so a high sheet never lowers Gm.

The locked corners already take both ends of f0. The lowest f0 needs slow, hot MOS with a low sheet and high cmim (ss_70c_3v0, rhigh bcs, cmim wcs), and the highest needs fast, cold MOS with a high sheet and low cmim (ff_0c_3v6, rhigh wcs, cmim bcs). These are the worst passive corners for the filter. The 4 Hz end has the smaller margin of the two tuning-range rows (3.64 Hz at code 16 against 4 Hz at ff_0c_3v6, in the clean-clone sign-off run of commit 6de47ac). The 40 Hz end has no figure at ss_70c_3v0 yet (see below).

The crossings run each block's shortest bench where the supply and temperature ranges and the passive corners meet in ways that the locked corners do not reach. In kit terms rhigh wcs is the high sheet (1700 ohm/sq against 1360) and cmim wcs the high capacitance (+10 %). Pairing the sheet and the cmim on the same side moves R/C by only +14 % or -17 % and tests neither end, so the passive crossings put both passives against the transistors instead.

.. list-table::
   :header-rows: 1
   :widths: 24 8 8 8 8 8 36

   * - Crossing
     - MOS
     - VDD
     - Temp
     - rhigh
     - cmim
     - Why
   * - ss_0c_3v0 (locked)
     - ss
     - 3.0 V
     - 0 C
     - wcs
     - wcs
     - Slow and cold at low supply, with the largest R I_B drops, for headroom
   * - ff_70c_3v0
     - ff
     - 3.0 V
     - 70 C
     - typ
     - typ
     - Fast and hot at low supply, with the most leakage in the DAC selects and the comparator
   * - ff_0c_3v0_rbcs_cwcs
     - ff
     - 3.0 V
     - 0 C
     - bcs
     - wcs
     - Low sheet and high cmim against fast MOS, so the smallest VDS at a code meets the fastest devices
   * - ss_70c_3v0_rwcs_cbcs
     - ss
     - 3.0 V
     - 70 C
     - wcs
     - bcs
     - High sheet and low cmim against slow MOS, so the largest VDS meets the slowest devices and the least compensation capacitance

The three new crossings are declared in ``benches/long/crossings.toml``, which holds the block rows of the sign-off configuration. ``make crossings`` runs all four crossings with three processes.

Results
-------

Every figure comes from the schematic, with the estimated wire loads, in a clean export of commit d7f84ca with ``benches/long/crossings.toml`` added. Each column was made by the commands in the next table, from the project's root. No ngspice log of these runs holds "Transient op started" or "timestep too small". The ac run at ss_0c_3v0 kept no log of its DC path (see Notes on the figures).

.. list-table::
   :header-rows: 1
   :widths: 22 12 14 14 19 19

   * - Row
     - Limit
     - ss_0c_3v0
     - ff_70c_3v0
     - ff_0c_3v0_rbcs_cwcs
     - ss_70c_3v0_rwcs_cbcs
   * - buffer_pm
     - 45 deg min
     - 85.7
     - 85.8
     - 85.5
     - 85.9
   * - comparator_delay
     - 2 us max
     - 0.83
     - 0.95
     - 0.84
     - 0.95
   * - itune_settle
     - 2 ms max
     - 0.84
     - 1.41 (code 16)
     - 0.59
     - 0.87
   * - dac_monotonic
     - 0 steps
     - 0
     - 0
     - 0
     - 0
   * - stability
     - 45 deg min
     - 61.0
     - 56.2 (common mode, code 16)
     - 60.9
     - 57.1
   * - step_ring
     - 5 mV max
     - 1.93
     - 0.20
     - 1.36
     - 2.01
   * - f0_top (code 1023)
     - 40 Hz min
     - 123.5 (bench timed out)
     - 78.5
     - 84.9
     - 94.6
   * - f0_bottom (code 16)
     - 4 Hz max
     - no figure (time-out)
     - 1.71
     - 1.69
     - 1.92

Every block row is met at every crossing. The Q of the whole filter stays between 0.707 and 0.719 at both codes where it was measured.

.. list-table::
   :header-rows: 1
   :widths: 20 64 16

   * - Crossing
     - Command
     - Wall time
   * - ss_0c_3v0
     - ``signoff sim benches/long/crossings.toml buffer comparator dac bias_start stability step --corner ss_0c_3v0 -j 1``
     - 8.3 min
   * - ss_0c_3v0
     - ``signoff sim benches/long/crossings.toml ac --corner ss_0c_3v0 -j 1``
     - 20 min, time-out
   * - ff_70c_3v0
     - ``signoff sim benches/long/crossings.toml buffer comparator dac bias_start stability step --corner ff_70c_3v0 -j 1``
     - 2.3 min
   * - ff_70c_3v0
     - ``signoff sim benches/long/crossings.toml ac --corner ff_70c_3v0 -j 1``
     - 1.5 min
   * - ff_0c_3v0_rbcs_cwcs
     - ``signoff sim benches/long/crossings.toml buffer comparator dac bias_start stability step --corner ff_0c_3v0_rbcs_cwcs -j 1``
     - 4.4 min
   * - ff_0c_3v0_rbcs_cwcs
     - ``signoff sim benches/long/crossings.toml ac --corner ff_0c_3v0_rbcs_cwcs -j 1``
     - 1.9 min
   * - ss_70c_3v0_rwcs_cbcs
     - ``signoff sim benches/long/crossings.toml buffer comparator dac bias_start stability step --corner ss_70c_3v0_rwcs_cbcs -j 1``
     - 2.4 min
   * - ss_70c_3v0_rwcs_cbcs
     - ``signoff sim benches/long/crossings.toml ac --corner ss_70c_3v0_rwcs_cbcs -j 1``
     - 1.8 min

Since that run, ``benches/long/crossings.toml`` simulates gm_cell from its extracted layout with ``gmin=1e-15``, as the sign-off configuration does, so a rerun of ``make crossings`` will not reproduce these schematic figures exactly.

The block figures at ss_0c_3v0 equal those of the clean-clone sign-off run of commit 6de47ac (61.04 deg, 1.93 mV, 0.84 ms and the rest), whose cells are those of d7f84ca.

Notes on the figures
--------------------

- **Passives against the transistors.** With the fast MOS at 0 C, the low sheet and high cmim give 84.9 Hz at code 1023, where ff_0c_3v6 with the high sheet and low cmim gives 185.7 Hz (sign-off run of 6de47ac). The ratio of 2.19 is close to the 2.04 that R/C alone predicts, and the supply also differs (3.0 V against 3.6 V). Had Gm gone as 1/R, the ratio would have been 0.73. The crossing figures therefore bear out f0 ~ beta R / C, and both passive crossings lie inside the f0 range of the locked corners.
- **f0_top at ss_70c_3v0.** The lowest f0 has no figure. A rerun of the locked corner (``signoff sim signoff/anntune.toml ac --corner ss_70c_3v0 -j 1``, 1.6 min) again fell back at the code 1023 operating point (2 "Transient op started" in its log, gmin and source stepping failed, filter not live), as in the sign-off run. Scaling the 94.6 Hz of ss_70c_3v0_rwcs_cbcs by R/C from the high sheet and low cmim to the low sheet and high cmim gives about 46 Hz. That is an estimate, not a figure, and leaves about 15 % over 40 Hz.
- **itune_settle at ff_70c_3v0.** Code 16 settles in 1.41 ms, against 0.43 ms at code 1023 and at most 0.87 ms at the other crossings. It is met, with the smallest margin that this row has at any crossing or locked corner. The dac bench at this crossing reads 10.3 pA of output current at code 0, 0.092 LSB (LSB 111.7 pA), close to the 11 pA bound of the Design notes (section Tuning DAC). We have not separated the slow tail at code 16 from that leakage by a run.
- **Stability at ff_70c_3v0.** The least margin of the crossings, 56.2 deg, is the common-mode loop at code 16. Unlike ff_0c_3v6, every crossing has an operating point at code 16, so both codes are measured.
- **ac at ss_0c_3v0 (no f0_bottom).** The operating point at code 1023 converged (live, no fallback) and gave 123.5 Hz, read from the run's code 1023 log, but the bench was stopped at its 20 minutes in the DC path from code 1023 to code 16, as in the sign-off run, so signoff counts neither row. The path deck of that run was then rerun by hand in its run folder (``ngspice -b ac_path_16.sp``, 27 min). It fell back to the transient op at 28 of its 51 points, at every point from 0.46 of the path to its end, where the ramped select levels are at 0.58 V and below against 1.08 V of VDDD. Each fallback costs gmin and source stepping first, so the path cannot finish in time, and a path with fallbacks would be refused anyway. The likely cause is the half-driven select switches of tune_dac at the slow, cold corner, for which Newton finds no point from the one before. A path that steps the codes (whole selects) instead of ramping all selects together has not been tried.

Offset at ff_0c_3v6
-------------------

The offset bench of the sign-off configuration was run at the locked fast corner with 30 fixed-seed samples (``signoff sim signoff/anntune.toml offset --corner ff_0c_3v6 -j 2``, 17.6 min). The bench writes the codes that tune the typical corner to 40 Hz and 4 Hz (440 and 44). At ff_0c_3v6 code 16 already gives 3.64 Hz, so code 44 is well above 4 Hz there, and this corner's own 4 Hz code lies near code 18 (by proportion from 3.64 Hz at code 16). The bench takes its codes from a fixed table, and needs a code per corner for that case.

.. list-table::
   :header-rows: 1
   :widths: 16 14 14 14 14 28

   * - Code
     - Samples with a value
     - Mean
     - Sigma
     - Mean -/+ 3 sigma
     - Range
   * - 440
     - 28
     - 15.6 mV
     - 76.6 mV
     - -214 to 245 mV
     - -175 to 167 mV
   * - 44
     - 28
     - 82.6 mV
     - 370 mV
     - -1028 to 1194 mV
     - -484 to 1430 mV

Both miss the limit of 60 mV at 3 sigma. Sigma is the sample standard deviation over the 28 values, computed from the run's per-sample logs, because signoff reports both rows as not measured when any sample has no value. Samples 1 and 13 stopped on "timestep too small" at exactly 42 ms, the write of code 44, with ngspice naming the bench's reference clamp and node vcm. The other 28 logs have no fallback and no stop, and every value drifted by less than 1 mV over its window. Sample 24 sat with VOUT at 3.53 V, at the rail, 1.43 V above VIN.

The spread is of the same kind as at tt (sigma 96 and 459 mV at the 40 Hz and 4 Hz codes, sign-off run of 6de47ac), and the suspects are the same: the output mirrors M5, M6, M9 and M10, whose mismatch is divided by a Gm of a few nS, and the TIA offset against the small VDS of low codes, doubled by R_X. The 40 Hz code's sigma is lower here, which fits the higher Gm that code 440 gives at the fast corner. The stop at the code write has not been examined further. The sign-off rows judge offset at tt alone, so these figures gate nothing, but they show that the offset is far from its limit at the fast corner as well.

To see the low code at this corner, a scratch copy of the offset bench with code 18 in place of 44 was run the same way (30 samples, 20 min). It is not in the repository, and its figures only point the way. Ten samples gave a value (-144 to 1441 mV). Ten were still moving by 2 to 22 mV over their window, most of them hundreds of millivolts from VIN. In five, one cell's tail carried 4 to 8 pA, so the filter was dead at code 18, and five stopped on "timestep too small" between 42 and 45 ms, within 3 ms of the code write. The dead tails match the missing operating point of one cell below code 32 at ff_0c_3v6 (Design notes, section Transconductor), now seen in a transient under mismatch as well. At this corner's own 4 Hz code the filter does not yet work in every sample, before offset is even counted.

Offset at ff_70c_3v0
--------------------

At the 4 Hz code with DIV4 high, the offset of the whole filter fails the limit at ff_70c_3v0 with nominal devices, before any mismatch is added. On fast silicon at 70 C it is worse at 3.6 V than at 3.0 V. No bench of the project runs this case, because the offset bench runs tt alone and the crossings run only the block benches. The device that causes it has not been isolated.

Input swing at the slow, cold corner
------------------------------------

VIN reaches VCM - 0.4 V, and at ss_0c_3v0 the input common-mode floor is highest. ``make swing`` (``signoff sim benches/long/crossings.toml swing --corner ss_0c_3v0``, the thd bench with ``--swing``, extracted gm_cell) powers the filter up at code 1023, reads its corner from the step response (123.24 Hz) and then drives VIN with 400 mV peak at half that corner (61.62 Hz). Over two settled periods VOUT's fundamental is 387.3 mV, against 388.5 mV for a linear filter with the measured Q at that frequency, THD is 0.53 % and VOUT reaches down to 1.7105 V, so the filter does not clip there.

Not run
-------

- The offset at ff_0c_3v6's own 4 Hz code with a bench of the repository, because the offset bench has no way to take another code. Only the scratch copy above ran it.
- Crossings with the sheet and cmim on the same side, because they change R/C by less than the locked corners do.
- Mismatch at the crossings, and the benches that are not a block's shortest (supply, startup, function, thd, noise, cmr, dmr).
- ``make crossings`` as one command. Its commands were run one crossing at a time, three at once, as listed above.
