gm_cell large-signal steps of the differential input, ringing of the pair drains at the end

VDD vdd 0 {vdd}

* TUNE AND BIAS MIRRORS
ITUNE vdd tune_ref 112530p
XMTD tune_ref tune_ref 0 0 sg13_hv_nmos w=2u l=10u ng=1 as=0.8p ad=0.8p ps=4.8u pd=4.8u
XMTO itune tune_ref 0 0 sg13_hv_nmos w=2u l=10u ng=1 as=0.8p ad=0.8p ps=4.8u pd=4.8u
IBIAS vdd bias_ref 50n
XMBD bias_ref bias_ref 0 0 sg13_hv_nmos w=2u l=10u ng=1 as=0.8p ad=0.8p ps=4.8u pd=4.8u
XMBO ibias bias_ref 0 0 sg13_hv_nmos w=2u l=10u ng=1 as=0.8p ad=0.8p ps=4.8u pd=4.8u

* INPUTS
* INN falls from 2.1 V in 1 us at 20 us, through 10 k as G1's feedback path sees it.
VP inp_source 0 2.1
VSTEP inn_source 0 pulse(2.1 2.1 20u 1u 1u 1 2)
RP inp_source inp 10k
RN inn_source inn 10k
XC vdd 0 inp inn out outq itune ibias 0 vdd gm_cell
VOUT out 0 2.1
VOUTQ outq 0 2.1

.control
set num_threads=1
option noinit
save v(xc.a) v(xc.b) v(xc.s) @n.xc.xm29.nsg13_hv_nmos[ids]
set worst = 0
set live_all = 1

* TRANSIENT OPERATING POINTS
* At ss_0c_3v0 Newton with gmin and source stepping does not reach the live point, and
* ngspice's own 10 us fallback leaves the bias lines still charging. Every run here therefore
* starts from a transient of fixed length from 0 V with VSTEP at its initial 2.1 V, with no
* Newton or stepping before it, and each code first checks that this state has settled and
* is live. The printed lengths let benches/post/converged.py tell it from the fallback.

* TIMING
* At ss_70c_3v0 a step to 0.8 V at code 1023 settles only about 450 us after the step, so
* that window ends at 620 us. At code 16 the common-mode loop settles with a time constant
* near 1 ms, because s carries 15 pF and the tail only a few nA, so those runs are read 4 ms
* after the step.
foreach code 1023 16
  if $code eq 1023
    alter itune dc = 112530p
    optran 0 0 0 2u 2m 0
    echo "transient_op_1023_s = 2e-3"
    set hold = 0.5m
    set hold_step = 2u
    set step = 0.5u
    set stop = 620u
    set from = 520u
  else
    alter itune dc = 1760p
    optran 0 0 0 10u 50m 0
    echo "transient_op_16_s = 50e-3"
    set hold = 5m
    set hold_step = 10u
    set step = 2u
    set stop = 4.02m
    set from = 3.92m
  end

  * SETTLED AND LIVE
  * With no step, a, b and s move by less than 1 mV over the hold, the tail carries more than
  * 0.1 nA and VDS stays positive.
  alter @vstep[pulse] = [ 2.1 2.1 20u 1u 1u 1 2 ]
  tran $hold_step $hold 0 $hold_step
  let drift = max(vecmax(v(xc.a)) - vecmin(v(xc.a)), vecmax(v(xc.b)) - vecmin(v(xc.b)))
  let drift_mv = 1000 * max(drift, vecmax(v(xc.s)) - vecmin(v(xc.s)))
  let tail_na = 1e9 * vecmin(@n.xc.xm29.nsg13_hv_nmos[ids])
  let vds_mv = 1000 * min(vecmin(v(xc.a) - v(xc.s)), vecmin(v(xc.b) - v(xc.s)))
  let live = (drift_mv lt 1) * (tail_na gt 0.1) * (vds_mv gt 0)
  set drift_$code = "$&drift_mv"
  set tail_$code = "$&tail_na"
  set vds_$code = "$&vds_mv"
  if live lt 1
    set live_all = 0
  end

  * STEPS
  foreach low 1.9 1.7 1.3 0
    alter @vstep[pulse] = [ 2.1 $low 20u 1u 1u 1 2 ]
    tran $step $stop 0 $step
    meas tran a_high max v(xc.a) from=$from to=$stop
    meas tran a_low min v(xc.a) from=$from to=$stop
    meas tran b_high max v(xc.b) from=$from to=$stop
    meas tran b_low min v(xc.b) from=$from to=$stop
    let a_pp = 1000 * (a_high - a_low)
    let b_pp = 1000 * (b_high - b_low)
    echo "step $code to $low V: a $&a_pp mV p-p, b $&b_pp mV p-p"
    if a_pp > $worst
      set worst = "$&a_pp"
    end
    if b_pp > $worst
      set worst = "$&b_pp"
    end
  end
end

* SUMMARY
* The ringing is printed only when both codes started from settled, live states.
echo "drift_1023_mv = $drift_1023"
echo "drift_16_mv = $drift_16"
echo "tail_1023_na = $tail_1023"
echo "tail_16_na = $tail_16"
echo "vds_1023_mv = $vds_1023"
echo "vds_16_mv = $vds_16"
if $live_all eq 1
  echo "step_pp_mv = $worst"
end
.endc
.end
