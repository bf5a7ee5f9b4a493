gm_cell VDS loop phase margin, differential and common mode, codes 16 and 1023

VDD vdd 0 {vdd}
VCM vcm 0 2.1

* DIV4
* 1 runs every cell with DIV4 asserted, which the VDS loop must not see.
.param div4=0
VDIV4H div4h 0 {div4 * vdd}
VDIV4B div4b 0 {(1 - div4) * vdd}

IBIAS vdd bias_ref 50n
XMBD bias_ref bias_ref 0 0 sg13_hv_nmos w=2u l=10u ng=1 as=0.8p ad=0.8p ps=4.8u pd=4.8u

* LOOP GAIN
* Three equal cells run at the same operating point. XOPEN's TIA outputs follow those of XHOLD,
* which runs with its loop closed and no AC input, so they keep XHOLD's DC voltages and sit at
* AC ground, which removes the feedback through M3/M4. A current is injected at the drain of
* M1 only. The cell is symmetric, so the differential and common-mode responses are the
* difference and the sum of v(a) and v(b), and the loop gain of each is Zopen/Zclosed - 1.

ITUNE_closed vdd tref_closed 112530p
XMTD_closed tref_closed tref_closed 0 0 sg13_hv_nmos w=2u l=10u ng=1 as=0.8p ad=0.8p ps=4.8u pd=4.8u
XMTO_closed tune_closed tref_closed 0 0 sg13_hv_nmos w=2u l=10u ng=1 as=0.8p ad=0.8p ps=4.8u pd=4.8u
XMBO_closed bias_closed bias_ref 0 0 sg13_hv_nmos w=2u l=10u ng=1 as=0.8p ad=0.8p ps=4.8u pd=4.8u
RP_closed vcm inp_closed 10k
RN_closed vcm inn_closed 10k
XCLOSED vdd 0 inp_closed inn_closed out_closed outq_closed tune_closed bias_closed div4h div4b gm_cell
VOUT_closed out_closed 0 2.1
VOUTQ_closed outq_closed 0 2.1
IA_closed 0 xclosed.a dc 0 ac 1

ITUNE_open vdd tref_open 112530p
XMTD_open tref_open tref_open 0 0 sg13_hv_nmos w=2u l=10u ng=1 as=0.8p ad=0.8p ps=4.8u pd=4.8u
XMTO_open tune_open tref_open 0 0 sg13_hv_nmos w=2u l=10u ng=1 as=0.8p ad=0.8p ps=4.8u pd=4.8u
XMBO_open bias_open bias_ref 0 0 sg13_hv_nmos w=2u l=10u ng=1 as=0.8p ad=0.8p ps=4.8u pd=4.8u
RP_open vcm inp_open 10k
RN_open vcm inn_open 10k
XOPEN vdd 0 inp_open inn_open out_open outq_open tune_open bias_open div4h div4b gm_cell
VOUT_open out_open 0 2.1
VOUTQ_open outq_open 0 2.1
IA_open 0 xopen.a dc 0 ac 1

EHOLDA xopen.oa 0 xhold.oa 0 1
EHOLDB xopen.ob 0 xhold.ob 0 1

ITUNE_hold vdd tref_hold 112530p
XMTD_hold tref_hold tref_hold 0 0 sg13_hv_nmos w=2u l=10u ng=1 as=0.8p ad=0.8p ps=4.8u pd=4.8u
XMTO_hold tune_hold tref_hold 0 0 sg13_hv_nmos w=2u l=10u ng=1 as=0.8p ad=0.8p ps=4.8u pd=4.8u
XMBO_hold bias_hold bias_ref 0 0 sg13_hv_nmos w=2u l=10u ng=1 as=0.8p ad=0.8p ps=4.8u pd=4.8u
RP_hold vcm inp_hold 10k
RN_hold vcm inn_hold 10k
XHOLD vdd 0 inp_hold inn_hold out_hold outq_hold tune_hold bias_hold div4h div4b gm_cell
VOUT_hold out_hold 0 2.1
VOUTQ_hold outq_hold 0 2.1

.control
set num_threads=1
option noinit
save xclosed.a xclosed.b xclosed.s xopen.a xopen.b xopen.s xhold.a xhold.b xhold.s
save @n.xclosed.xm29.nsg13_hv_nmos[ids] @n.xopen.xm29.nsg13_hv_nmos[ids] @n.xhold.xm29.nsg13_hv_nmos[ids]
set live_all = 1

* TRANSIENT OPERATING POINTS
* At ss_0c_3v0 Newton with gmin and source stepping does not reach the live point, and
* ngspice's own 10 us fallback leaves the bias lines still charging. Every analysis here
* therefore takes its operating point from a transient of fixed length from 0 V, with no
* Newton or stepping before it, and each code first checks that this state has settled and
* is live. The printed lengths let benches/post/converged.py tell it from the fallback.
foreach code 1023 16
  if $code eq 1023
    alter itune_closed dc = 112530p
    alter itune_open dc = 112530p
    alter itune_hold dc = 112530p
    optran 0 0 0 2u 2m 0
    echo "transient_op_1023_s = 2e-3"
    set window = 0.5m
    set window_step = 2u
  else
    alter itune_closed dc = 1760p
    alter itune_open dc = 1760p
    alter itune_hold dc = 1760p
    optran 0 0 0 10u 100m 0
    echo "transient_op_16_s = 100e-3"
    set window = 5m
    set window_step = 10u
  end

  * SETTLED AND LIVE
  * Over the window a, b and s of every cell move by less than 1 mV, every tail carries more
  * than 0.1 nA, every VDS stays positive, and XOPEN's drains sit within 1 mV of XCLOSED's.
  tran $window_step $window 0 $window_step
  let drift = 0
  foreach node xclosed.a xclosed.b xclosed.s xopen.a xopen.b xopen.s xhold.a xhold.b xhold.s
    let drift = max(drift, vecmax(v($node)) - vecmin(v($node)))
  end
  let vds = 1
  foreach side a b
    let vds = min(vds, vecmin(v(xclosed.$side) - v(xclosed.s)))
    let vds = min(vds, vecmin(v(xopen.$side) - v(xopen.s)))
    let vds = min(vds, vecmin(v(xhold.$side) - v(xhold.s)))
  end
  let tail = min(vecmin(@n.xclosed.xm29.nsg13_hv_nmos[ids]), vecmin(@n.xopen.xm29.nsg13_hv_nmos[ids]))
  let tail = min(tail, vecmin(@n.xhold.xm29.nsg13_hv_nmos[ids]))
  let drift_mv = 1000 * drift
  let tail_na = 1e9 * tail
  let vds_mv = 1000 * vds
  let apart_mv = 1000 * max(vecmax(abs(v(xopen.a) - v(xclosed.a))), vecmax(abs(v(xopen.b) - v(xclosed.b))))
  let live = (drift_mv lt 1) * (tail_na gt 0.1) * (vds_mv gt 0) * (apart_mv lt 1)
  set drift_$code = "$&drift_mv"
  set tail_$code = "$&tail_na"
  set vds_$code = "$&vds_mv"
  set apart_$code = "$&apart_mv"
  if live lt 1
    set live_all = 0
  end

  * LOOP GAIN
  ac dec 10 0.01 10meg
  let loop_dm = (v(xopen.a) - v(xopen.b)) / (v(xclosed.a) - v(xclosed.b)) - 1
  let mag_dm = mag(loop_dm)
  let phase_dm = 180 / pi * cph(loop_dm)
  meas ac loop_gain_dm_$code find mag_dm at=0.01
  meas ac ugf_dm_$code when mag_dm=1 fall=1
  meas ac phase_dm_$code find phase_dm when mag_dm=1 fall=1
  let pm_dm = 180 + phase_dm_$code
  set pm_dm_$code = "$&pm_dm"
  let ugf = ugf_dm_$code
  let gain = loop_gain_dm_$code
  set ugf_dm_$code = "$&ugf"
  set gain_dm_$code = "$&gain"
  let loop_cm = (v(xopen.a) + v(xopen.b)) / (v(xclosed.a) + v(xclosed.b)) - 1
  let mag_cm = mag(loop_cm)
  let phase_cm = 180 / pi * cph(loop_cm)
  meas ac loop_gain_cm_$code find mag_cm at=0.01
  meas ac ugf_cm_$code when mag_cm=1 fall=1
  meas ac phase_cm_$code find phase_cm when mag_cm=1 fall=1
  let pm_cm = 180 + phase_cm_$code
  set pm_cm_$code = "$&pm_cm"
  let ugf = ugf_cm_$code
  let gain = loop_gain_cm_$code
  set ugf_cm_$code = "$&ugf"
  set gain_cm_$code = "$&gain"
end

* SUMMARY
* The margin is printed only from settled, live operating points.
echo "drift_1023_mv = $drift_1023"
echo "drift_16_mv = $drift_16"
echo "tail_1023_na = $tail_1023"
echo "tail_16_na = $tail_16"
echo "vds_1023_mv = $vds_1023"
echo "vds_16_mv = $vds_16"
echo "open_apart_1023_mv = $apart_1023"
echo "open_apart_16_mv = $apart_16"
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
if $live_all eq 1
  compose margins values $pm_dm_1023 $pm_cm_1023 $pm_dm_16 $pm_cm_16
  let pm_deg = vecmin(margins)
  echo "pm_deg = $&pm_deg"
end
.endc
.end
