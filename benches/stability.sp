gm_cell VDS loop phase margin, differential and common mode, codes 16 and 1023

VDD vdd 0 {vdd}
VCM vcm 0 2.1
IBIAS vdd bias_ref 50n
XMBD bias_ref bias_ref 0 0 sg13_hv_nmos w=2u l=10u ng=1 as=0.8p ad=0.8p ps=4.8u pd=4.8u

* LOOP GAIN
* Two equal cells run with their loops closed at DC. In XOPEN a 1 GF capacitor holds the TIA
* outputs at AC ground, which removes the feedback through M3/M4 at the same operating point.
* A current is injected at the drain of M1 only. The cell is symmetric, so the differential
* and common-mode responses are the difference and the sum of v(a) and v(b), and the loop
* gain of each is Zopen/Zclosed - 1.

ITUNE_closed vdd tref_closed 112530p
XMTD_closed tref_closed tref_closed 0 0 sg13_hv_nmos w=2u l=10u ng=1 as=0.8p ad=0.8p ps=4.8u pd=4.8u
XMTO_closed tune_closed tref_closed 0 0 sg13_hv_nmos w=2u l=10u ng=1 as=0.8p ad=0.8p ps=4.8u pd=4.8u
XMBO_closed bias_closed bias_ref 0 0 sg13_hv_nmos w=2u l=10u ng=1 as=0.8p ad=0.8p ps=4.8u pd=4.8u
RP_closed vcm inp_closed 10k
RN_closed vcm inn_closed 10k
XCLOSED vdd 0 inp_closed inn_closed out_closed outq_closed tune_closed bias_closed gm_cell
VOUT_closed out_closed 0 2.1
VOUTQ_closed outq_closed 0 2.1
IA_closed 0 xclosed.a dc 0 ac 1

ITUNE_open vdd tref_open 112530p
XMTD_open tref_open tref_open 0 0 sg13_hv_nmos w=2u l=10u ng=1 as=0.8p ad=0.8p ps=4.8u pd=4.8u
XMTO_open tune_open tref_open 0 0 sg13_hv_nmos w=2u l=10u ng=1 as=0.8p ad=0.8p ps=4.8u pd=4.8u
XMBO_open bias_open bias_ref 0 0 sg13_hv_nmos w=2u l=10u ng=1 as=0.8p ad=0.8p ps=4.8u pd=4.8u
RP_open vcm inp_open 10k
RN_open vcm inn_open 10k
XOPEN vdd 0 inp_open inn_open out_open outq_open tune_open bias_open gm_cell
VOUT_open out_open 0 2.1
VOUTQ_open outq_open 0 2.1
IA_open 0 xopen.a dc 0 ac 1

CHOLDA xopen.oa vdd 1G
CHOLDB xopen.ob vdd 1G

.control
set num_threads=1
save xclosed.a xclosed.b xopen.a xopen.b

* CODE 1023
alter itune_closed dc = 112530p
alter itune_open dc = 112530p
ac dec 10 0.01 10meg
let loop_dm_1023 = (v(xopen.a) - v(xopen.b)) / (v(xclosed.a) - v(xclosed.b)) - 1
let mag_dm_1023 = mag(loop_dm_1023)
let phase_dm_1023 = 180 / pi * cph(loop_dm_1023)
meas ac loop_gain_dm_1023 find mag_dm_1023 at=0.01
meas ac ugf_dm_1023_hz when mag_dm_1023=1 fall=1
meas ac phase_dm_1023_deg find phase_dm_1023 when mag_dm_1023=1 fall=1
let pm_dm_1023_deg = 180 + phase_dm_1023_deg
set pm_dm_1023 = "$&pm_dm_1023_deg"
set ugf_dm_1023 = "$&ugf_dm_1023_hz"
set gain_dm_1023 = "$&loop_gain_dm_1023"
let loop_cm_1023 = (v(xopen.a) + v(xopen.b)) / (v(xclosed.a) + v(xclosed.b)) - 1
let mag_cm_1023 = mag(loop_cm_1023)
let phase_cm_1023 = 180 / pi * cph(loop_cm_1023)
meas ac loop_gain_cm_1023 find mag_cm_1023 at=0.01
meas ac ugf_cm_1023_hz when mag_cm_1023=1 fall=1
meas ac phase_cm_1023_deg find phase_cm_1023 when mag_cm_1023=1 fall=1
let pm_cm_1023_deg = 180 + phase_cm_1023_deg
set pm_cm_1023 = "$&pm_cm_1023_deg"
set ugf_cm_1023 = "$&ugf_cm_1023_hz"
set gain_cm_1023 = "$&loop_gain_cm_1023"

* CODE 16
alter itune_closed dc = 1760p
alter itune_open dc = 1760p
ac dec 10 0.01 10meg
let loop_dm_16 = (v(xopen.a) - v(xopen.b)) / (v(xclosed.a) - v(xclosed.b)) - 1
let mag_dm_16 = mag(loop_dm_16)
let phase_dm_16 = 180 / pi * cph(loop_dm_16)
meas ac loop_gain_dm_16 find mag_dm_16 at=0.01
meas ac ugf_dm_16_hz when mag_dm_16=1 fall=1
meas ac phase_dm_16_deg find phase_dm_16 when mag_dm_16=1 fall=1
let pm_dm_16_deg = 180 + phase_dm_16_deg
set pm_dm_16 = "$&pm_dm_16_deg"
set ugf_dm_16 = "$&ugf_dm_16_hz"
set gain_dm_16 = "$&loop_gain_dm_16"
let loop_cm_16 = (v(xopen.a) + v(xopen.b)) / (v(xclosed.a) + v(xclosed.b)) - 1
let mag_cm_16 = mag(loop_cm_16)
let phase_cm_16 = 180 / pi * cph(loop_cm_16)
meas ac loop_gain_cm_16 find mag_cm_16 at=0.01
meas ac ugf_cm_16_hz when mag_cm_16=1 fall=1
meas ac phase_cm_16_deg find phase_cm_16 when mag_cm_16=1 fall=1
let pm_cm_16_deg = 180 + phase_cm_16_deg
set pm_cm_16 = "$&pm_cm_16_deg"
set ugf_cm_16 = "$&ugf_cm_16_hz"
set gain_cm_16 = "$&loop_gain_cm_16"

* SUMMARY
compose margins values $pm_dm_1023 $pm_cm_1023 $pm_dm_16 $pm_cm_16
let pm_deg = vecmin(margins)
echo "pm_deg = $&pm_deg"
echo "pm_dm_1023_deg = $pm_dm_1023"
echo "pm_cm_1023_deg = $pm_cm_1023"
echo "pm_dm_16_deg = $pm_dm_16"
echo "pm_cm_16_deg = $pm_cm_16"
echo "ugf_dm_1023_hz = $ugf_dm_1023"
echo "ugf_cm_1023_hz = $ugf_cm_1023"
echo "ugf_dm_16_hz = $ugf_dm_16"
echo "ugf_cm_16_hz = $ugf_cm_16"
echo "loop_gain_dm_1023 = $gain_dm_1023"
echo "loop_gain_cm_1023 = $gain_cm_1023"
echo "loop_gain_dm_16 = $gain_dm_16"
echo "loop_gain_cm_16 = $gain_cm_16"
.endc
.end
