gm_cell Gm with DIV4 low against DIV4 high, codes 256 and 1023

VDD vdd 0 {vdd}
VCM vcm 0 2.1

* TUNE AND BIAS MIRRORS
ITUNE vdd tune_ref 112530p
XMTD tune_ref tune_ref 0 0 sg13_hv_nmos w=2u l=10u ng=1 as=0.8p ad=0.8p ps=4.8u pd=4.8u
XMTO itune tune_ref 0 0 sg13_hv_nmos w=2u l=10u ng=1 as=0.8p ad=0.8p ps=4.8u pd=4.8u
IBIAS vdd bias_ref 50n
XMBD bias_ref bias_ref 0 0 sg13_hv_nmos w=2u l=10u ng=1 as=0.8p ad=0.8p ps=4.8u pd=4.8u
XMBO ibias bias_ref 0 0 sg13_hv_nmos w=2u l=10u ng=1 as=0.8p ad=0.8p ps=4.8u pd=4.8u

* CELL
VINP inp_source vcm dc 0 ac 0.5
VINN inn_source vcm dc 0 ac 0.5 180
RP inp_source inp 10k
RN inn_source inn 10k
* DIV4H and DIV4B at the rails as the level shifter drives them, set by VSTATE
VSTATE state 0 0
BDIV4H div4h 0 v = v(state) * v(vdd)
BDIV4B div4b 0 v = (1 - v(state)) * v(vdd)
XC vdd 0 inp inn out outq itune ibias div4h div4b gm_cell
VOUT out 0 2.1
VOUTQ outq 0 2.1

.control
set num_threads=1
option noinit
save xc.a xc.b xc.s @n.xc.xm29.nsg13_hv_nmos[ids] i(vout) i(voutq)
set live_all = 1

* OPERATING POINTS
* Each point is a transient from 0 V with no Newton before it, as in the stability bench,
* because Newton does not reach the live point at ss_0c_3v0. Code 256 gets longer for its
* smaller bias currents.
foreach code 1023 256
  let tune = $code * 110e-12
  alter itune dc = $&tune
  foreach state 0 1
    alter vstate dc = $state
    if $code eq 1023
      optran 0 0 0 2u 3m 0
      echo "transient_op_{$code}_div4_{$state}_s = 3e-3"
    else
      optran 0 0 0 2u 10m 0
      echo "transient_op_{$code}_div4_{$state}_s = 10e-3"
    end

    * SETTLED AND LIVE
    tran 2u 0.5m 0 2u
    let drift = 0
    foreach node xc.a xc.b xc.s
      let drift = max(drift, vecmax(v($node)) - vecmin(v($node)))
    end
    let vds = min(vecmin(v(xc.a) - v(xc.s)), vecmin(v(xc.b) - v(xc.s)))
    let tail = vecmin(@n.xc.xm29.nsg13_hv_nmos[ids])
    let live = (drift lt 1e-3) * (tail gt 1e-10) * (vds gt 0)
    if live lt 1
      set live_all = 0
    end
    let drift_mv = 1000 * drift
    set drift_{$code}_{$state} = "$&drift_mv"

    * GM
    * The input is 1 V differential, so the output current at 10 mHz is Gm.
    ac lin 1 0.01 0.01
    let gm_ns = 1e9 * mag(i(vout))
    let gmq_ns = 1e9 * mag(i(voutq))
    set gm_{$code}_{$state} = "$&gm_ns"
    set gmq_{$code}_{$state} = "$&gmq_ns"
  end
end

* SUMMARY
echo "drift_1023_low_mv = $drift_1023_0"
echo "drift_1023_high_mv = $drift_1023_1"
echo "drift_256_low_mv = $drift_256_0"
echo "drift_256_high_mv = $drift_256_1"
echo "gm_1023_low_ns = $gm_1023_0"
echo "gm_1023_high_ns = $gm_1023_1"
echo "gm_256_low_ns = $gm_256_0"
echo "gm_256_high_ns = $gm_256_1"
echo "gmq_1023_low_ns = $gmq_1023_0"
echo "gmq_1023_high_ns = $gmq_1023_1"
compose gm_low values $gm_1023_0 $gm_256_0 $gmq_1023_0 $gmq_256_0
compose gm_high values $gm_1023_1 $gm_256_1 $gmq_1023_1 $gmq_256_1
let ratio = gm_low / gm_high
let ratio_1023 = ratio[0]
let ratio_256 = ratio[1]
echo "ratio_1023 = $&ratio_1023"
echo "ratio_256 = $&ratio_256"
let tap_ratio_1023 = ratio[2]
let tap_ratio_256 = ratio[3]
echo "tap_ratio_1023 = $&tap_ratio_1023"
echo "tap_ratio_256 = $&tap_ratio_256"

* The row holds OUT at both codes. The tap ratios are printed only.
if $live_all eq 1
  let error = 100 * vecmax(abs(ratio[0, 1] / 4 - 1))
  echo "ratio_error_pct = $&error"
end
.endc
.end
