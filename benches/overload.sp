gm_cell large-signal sweeps of either input in both directions, and wake-up from the collapsed state

VDD vdd 0 {vdd}

* TUNE AND BIAS MIRRORS
ITUNE vdd tune_ref 112530p
XMTD tune_ref tune_ref 0 0 sg13_hv_nmos w=2u l=10u ng=1 as=0.8p ad=0.8p ps=4.8u pd=4.8u
XMTO itune tune_ref 0 0 sg13_hv_nmos w=2u l=10u ng=1 as=0.8p ad=0.8p ps=4.8u pd=4.8u
IBIAS vdd bias_ref 50n
XMBD bias_ref bias_ref 0 0 sg13_hv_nmos w=2u l=10u ng=1 as=0.8p ad=0.8p ps=4.8u pd=4.8u
XMBO ibias bias_ref 0 0 sg13_hv_nmos w=2u l=10u ng=1 as=0.8p ad=0.8p ps=4.8u pd=4.8u

* INPUTS
* A sweep runs its input from 2.1 V down to 0 V, up to VDD, down to 0 V and back to 2.1 V as
* its control source goes from 0 to 4, so every sweep starts from the balanced operating point.
* The other input stays at 2.1 V.
VUP up 0 0
VUN un 0 0
BP inp_source 0 v = v(up) < 1 ? 2.1 * (1 - v(up)) : v(up) < 2 ? v(vdd) * (v(up) - 1) : v(up) < 3 ? v(vdd) * (3 - v(up)) : 2.1 * (v(up) - 3)
BN inn_source 0 v = v(un) < 1 ? 2.1 * (1 - v(un)) : v(un) < 2 ? v(vdd) * (v(un) - 1) : v(un) < 3 ? v(vdd) * (3 - v(un)) : 2.1 * (v(un) - 3)
RP inp_source inp 10k
RN inn_source inn 10k
XC vdd 0 inp inn out outq itune ibias 0 vdd gm_cell
VOUT out 0 2.1
VOUTQ outq 0 2.1

* COLLAPSED STATE
* The wake-up transients start from the operating point with these nodes held, which is the
* dead state of the first cut (TIA outputs at VDD, pair and TIA inputs at VSS).
.ic v(xc.oa)={vdd} v(xc.ob)={vdd} v(xc.a)=0 v(xc.b)=0 v(xc.s)=0

* Off stacks leave inner nodes with pA of conductance, which stalls Newton along the sweeps.
.option rshunt=1e13

.control
set num_threads=1
save i(vout) v(inp) v(inn) v(xc.a) v(xc.b) v(xc.s) @n.xc.xm29.nsg13_hv_nmos[ids]
set errors = 0
set i0_min = 1
set ratio_min = 10

* WAKE-UP FROM THE COLLAPSED STATE
* At code 16 the common-mode loop needs several ms to bring s up through its 15 pF, so that
* run is 8 ms long.
set alive_all = 1
foreach itune_value 112530p 1760p
  alter itune dc = $itune_value
  op
  let i0_live = @n.xc.xm29.nsg13_hv_nmos[ids]
  let vds_live = v(xc.a) - v(xc.s)
  set i0_live_value = "$&i0_live"
  set vds_live_value = "$&vds_live"
  let stop = 2m + 6m * ($itune_value lt 10n)
  let step = 1u + 1u * ($itune_value lt 10n)
  tran $&step $&stop uic
  let last = length(time) - 1
  let i0_end = @n.xc.xm29.nsg13_hv_nmos[ids][last]
  let vds_end = v(xc.a)[last] - v(xc.s)[last]
  let i0_end_na = i0_end * 1e9
  let vds_end_mv = vds_end * 1000
  let alive = (abs(i0_end / $i0_live_value - 1) lt 0.05) * (abs(vds_end / $vds_live_value - 1) lt 0.05)
  echo "wake $itune_value: tail $&i0_end_na nA, vds $&vds_end_mv mV, alive $&alive"
  if alive < 1
    set alive_all = 0
  end
end

* SWEEPS AT CODES 1023 AND 16
foreach itune_value 112530p 1760p
  alter itune dc = $itune_value
  op
  let i0_live = @n.xc.xm29.nsg13_hv_nmos[ids]
  set i0_live_value = "$&i0_live"
  foreach sweep_source vup vun
    dc $sweep_source 0 4 0.02
    let vdiff = v(inp) - v(inn)
    let wrong = (abs(vdiff) gt 0.05) * (vdiff * i(vout) lt 0)
    let count = mean(wrong) * length(wrong)
    let i0 = @n.xc.xm29.nsg13_hv_nmos[ids]
    let i0_least = vecmin(i0)
    let ratio_least = i0_least / $i0_live_value
    let errors_new = $errors + count
    set errors = "$&errors_new"
    if i0_least < $i0_min
      set i0_min = "$&i0_least"
    end
    if ratio_least < $ratio_min
      set ratio_min = "$&ratio_least"
    end
    echo "sweep $itune_value $sweep_source: wrong sign $&count, least tail $&i0_least A, $&ratio_least of live"
  end
end

* SUMMARY
let i0_min_na = $i0_min * 1e9
echo "sign_errors = $errors"
echo "i0_min_na = $&i0_min_na"
echo "i0_ratio_min = $ratio_min"
echo "alive = $alive_all"
.endc
.end
