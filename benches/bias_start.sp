bias_gen and tune_dac power-up from zero, codes 1023 and 16
.param code=1023
.include benches/lib/code.inc

* SUPPLIES
* VDD ramps in 100 us after a short rest at zero, and its DC value serves the
* operating point. The blocks draw through VCORE.
VDD vdd 0 DC {vdd} PWL(0 0 10u 0 110u {vdd})
VCORE vdd vdd_core 0
VDDD vddd 0 {vddd}

* REFERENCE CURRENT FROM ITS OWN BENCH SUPPLY
VREFS iref_supply 0 {vdd}
IREF iref_supply iref 100n
RREF iref 0 1G
CREF iref 0 1p
DREF iref iref_supply reference_clamp
.model reference_clamp D(is=1e-15)

* BLOCKS
XBIAS vdd_core 0 iref vbn itune1 ib1 ib2 ibq ibc ibo ready readyb bias_gen
XDAC vdd_core 0 vbn t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 b0 b1 b2 b3 b4 b5 itune1 itune2 ituneq tune_dac

* TUNE DIODES AS IN GM_CELL
VM1 vdd m1 0
XM1 itune1 itune1 m1 m1 sg13_hv_pmos w=16u l=10u ng=8 as=6.4p ad=6.4p ps=38.4u pd=38.4u
VM2 vdd m2 0
XM2 itune2 itune2 m2 m2 sg13_hv_pmos w=16u l=10u ng=8 as=6.4p ad=6.4p ps=38.4u pd=38.4u
VMQ vdd mq 0
XMQ ituneq ituneq mq mq sg13_hv_pmos w=16u l=10u ng=8 as=6.4p ad=6.4p ps=38.4u pd=38.4u

* BIAS LOADS
XP1 ib1 ib1 vdd vdd sg13_hv_pmos w=2u ng=2 l=10u as=0.6p ad=0.6p ps=4.2u pd=4.2u
XP2 ib2 ib2 vdd vdd sg13_hv_pmos w=2u ng=2 l=10u as=0.6p ad=0.6p ps=4.2u pd=4.2u
XPQ ibq ibq vdd vdd sg13_hv_pmos w=2u ng=2 l=10u as=0.6p ad=0.6p ps=4.2u pd=4.2u
XPC ibc ibc vdd vdd sg13_hv_pmos w=2u ng=2 l=10u as=0.6p ad=0.6p ps=4.2u pd=4.2u
XPO ibo ibo vdd vdd sg13_hv_pmos w=2u ng=2 l=10u as=0.6p ad=0.6p ps=4.2u pd=4.2u

.control
set num_threads=1
save v(vdd) v(vbn) v(ready) i(vm1) i(vm2) i(vmq) i(vcore)
set codes = ( 1023 16 )
set settle_worst = 0
set ready_worst = 0

* OPERATING POINT AT CODE 1023
op
let op_vbn = v(vbn)
let op_ready = v(ready)
let op_itune1 = i(vm1) * 1e9
let op_supply = i(vcore) * 1e9
echo "op_vbn_v = $&op_vbn"
echo "op_ready_v = $&op_ready"
echo "op_itune1_na = $&op_itune1"
echo "op_idd_na = $&op_supply"

foreach c $codes
  alterparam code = $c
  reset

  * Every node starts at zero, so no operating point is taken.
  tran 1u 6m 0 5u uic
  let ends = length(time) - 1
  let full = v(vdd)[ends]
  let index = 0
  while v(vdd)[index] lt 0.9 * full
    let index = index + 1
  end
  let t90 = time[index]

  * ITUNE SETTLING
  * The last sample outside 2 % of the final value, over all three outputs
  let off1 = abs(i(vm1) / i(vm1)[ends] - 1) gt 0.02
  let off2 = abs(i(vm2) / i(vm2)[ends] - 1) gt 0.02
  let offq = abs(i(vmq) / i(vmq)[ends] - 1) gt 0.02
  let off = off1 + off2 + offq
  let index = ends
  while index gt 0
    if off[index] gt 0
      break
    end
    let index = index - 1
  end
  let t_settle = (time[index] - t90) * 1e3
  if t_settle lt 0
    let t_settle = 0
  end

  * READY
  * The last sample below half supply. A READY still low at the end never rose.
  let low = v(ready) lt 0.5 * full
  let index = ends
  while index gt 0
    if low[index] gt 0
      break
    end
    let index = index - 1
  end
  let t_ready = (time[index] - t90) * 1e3
  if low[ends] gt 0
    let t_ready = 1e3
  end

  let supply_na = i(vcore)[ends] * 1e9
  let tune_na = i(vm1)[ends] * 1e9
  let line_v = v(vbn)[ends]
  echo "itune_settle_ms_$c = $&t_settle"
  echo "ready_ms_$c = $&t_ready"
  echo "idd_na_$c = $&supply_na"
  echo "itune1_na_$c = $&tune_na"
  echo "vbn_v_$c = $&line_v"
  if t_settle gt $settle_worst
    set settle_worst = "$&t_settle"
  end
  if t_ready gt $ready_worst
    set ready_worst = "$&t_ready"
  end
end

echo "itune_settle_ms = $settle_worst"
echo "ready_ms = $ready_worst"

* CODE 0
* The code pins at zero stand for VDDD absent. READY must stay low throughout.
alterparam code = 0
reset
tran 1u 6m 0 5u uic
let ready_code0_max_v = vecmax(v(ready))
print ready_code0_max_v
.endc

.end
