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
XC vdd 0 inp inn out outq itune ibias gm_cell
VOUT out 0 2.1
VOUTQ outq 0 2.1

.control
set num_threads=1
save v(xc.a) v(xc.b)
set worst = 0

* STEPS AT CODE 1023
* At ss_70c_3v0 a step to 0.8 V settles only about 450 us after the step, so the window ends at 620 us.
alter itune dc = 112530p
foreach low 1.9 1.7 1.3 0
  alter @vstep[pulse] = [ 2.1 $low 20u 1u 1u 1 2 ]
  tran 0.5u 620u 0 0.5u
  meas tran a_high max v(xc.a) from=520u to=620u
  meas tran a_low min v(xc.a) from=520u to=620u
  meas tran b_high max v(xc.b) from=520u to=620u
  meas tran b_low min v(xc.b) from=520u to=620u
  let a_pp = 1000 * (a_high - a_low)
  let b_pp = 1000 * (b_high - b_low)
  echo "step 1023 to $low V: a $&a_pp mV p-p, b $&b_pp mV p-p"
  if a_pp > $worst
    set worst = "$&a_pp"
  end
  if b_pp > $worst
    set worst = "$&b_pp"
  end
end

* STEPS AT CODE 16
* The common-mode loop settles with a time constant near 1 ms at this code, because s carries
* 15 pF and the tail only a few nA, so these runs are read 4 ms after the step.
alter itune dc = 1760p
foreach low 1.9 1.7 1.3 0
  alter @vstep[pulse] = [ 2.1 $low 20u 1u 1u 1 2 ]
  tran 2u 4.02m 0 2u
  meas tran a_high max v(xc.a) from=3.92m to=4.02m
  meas tran a_low min v(xc.a) from=3.92m to=4.02m
  meas tran b_high max v(xc.b) from=3.92m to=4.02m
  meas tran b_low min v(xc.b) from=3.92m to=4.02m
  let a_pp = 1000 * (a_high - a_low)
  let b_pp = 1000 * (b_high - b_low)
  echo "step 16 to $low V: a $&a_pp mV p-p, b $&b_pp mV p-p"
  if a_pp > $worst
    set worst = "$&a_pp"
  end
  if b_pp > $worst
    set worst = "$&b_pp"
  end
end

* SUMMARY
echo "step_pp_mv = $worst"
.endc
.end
