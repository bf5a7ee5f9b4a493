tune_dac and bias_gen DC transfer

* SUPPLIES AND REFERENCE
Vdd vdd 0 {vdd}
Vload vload 0 {vdd}
Vss vss 0 0
Iref vdd iref 100n
Rref vdd iref 1G
Cref vdd iref 1p

* BLOCKS
Xbias vdd vss iref vbn sense1 ib1 ib2 ibq ibc ibo ready readyb bias_gen
Xdac vdd vss vbn t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 b0 b1 b2 b3 b4 b5 itune1 itune2 ituneq tune_dac

* DAC OUTPUTS HELD AT 2.0 V
Vtune1 itune1 0 2.0
Vtune2 itune2 0 2.0
Vtuneq ituneq 0 2.0

* READY SENSE PIN
* bias_gen's ITUNE1 pin is held at 2.0 V, so READY stays high and its
* detector draws only its threshold current. A diode fed by a copy of ITUNE1
* sent many sweep points to gmin stepping and tripled the run time.
Vsense1 sense1 0 2.0

* BIAS LOADS
* IB1 is held by a source for the compliance sweep. The others see a pMOS
* diode like the one at each block's IBIAS pin.
Vib1 ib1 0 2.3
Vib2 vload pb2 0
Xpb2 ib2 ib2 pb2 pb2 sg13_hv_pmos w=2u ng=2 l=10u as=0.6p ad=0.6p ps=4.2u pd=4.2u
Vibq vload pbq 0
Xpbq ibq ibq pbq pbq sg13_hv_pmos w=2u ng=2 l=10u as=0.6p ad=0.6p ps=4.2u pd=4.2u
Vibc vload pbc 0
Xpbc ibc ibc pbc pbc sg13_hv_pmos w=2u ng=2 l=10u as=0.6p ad=0.6p ps=4.2u pd=4.2u
Vibo vload pbo 0
Xpbo ibo ibo pbo pbo sg13_hv_pmos w=2u ng=2 l=10u as=0.6p ad=0.6p ps=4.2u pd=4.2u

* CODE TO SELECTS
Vcode code 0 0
Bt0 st0 0 V = {vddd} * u(floor((v(code) + 0.5) / 64) - 0.5)
Rt0 st0 t0 1k
Bt1 st1 0 V = {vddd} * u(floor((v(code) + 0.5) / 64) - 1 - 0.5)
Rt1 st1 t1 1k
Bt2 st2 0 V = {vddd} * u(floor((v(code) + 0.5) / 64) - 2 - 0.5)
Rt2 st2 t2 1k
Bt3 st3 0 V = {vddd} * u(floor((v(code) + 0.5) / 64) - 3 - 0.5)
Rt3 st3 t3 1k
Bt4 st4 0 V = {vddd} * u(floor((v(code) + 0.5) / 64) - 4 - 0.5)
Rt4 st4 t4 1k
Bt5 st5 0 V = {vddd} * u(floor((v(code) + 0.5) / 64) - 5 - 0.5)
Rt5 st5 t5 1k
Bt6 st6 0 V = {vddd} * u(floor((v(code) + 0.5) / 64) - 6 - 0.5)
Rt6 st6 t6 1k
Bt7 st7 0 V = {vddd} * u(floor((v(code) + 0.5) / 64) - 7 - 0.5)
Rt7 st7 t7 1k
Bt8 st8 0 V = {vddd} * u(floor((v(code) + 0.5) / 64) - 8 - 0.5)
Rt8 st8 t8 1k
Bt9 st9 0 V = {vddd} * u(floor((v(code) + 0.5) / 64) - 9 - 0.5)
Rt9 st9 t9 1k
Bt10 st10 0 V = {vddd} * u(floor((v(code) + 0.5) / 64) - 10 - 0.5)
Rt10 st10 t10 1k
Bt11 st11 0 V = {vddd} * u(floor((v(code) + 0.5) / 64) - 11 - 0.5)
Rt11 st11 t11 1k
Bt12 st12 0 V = {vddd} * u(floor((v(code) + 0.5) / 64) - 12 - 0.5)
Rt12 st12 t12 1k
Bt13 st13 0 V = {vddd} * u(floor((v(code) + 0.5) / 64) - 13 - 0.5)
Rt13 st13 t13 1k
Bt14 st14 0 V = {vddd} * u(floor((v(code) + 0.5) / 64) - 14 - 0.5)
Rt14 st14 t14 1k
Bb0 sb0 0 V = {vddd} * (floor((v(code) + 0.5) / 1) - 2 * floor((v(code) + 0.5) / 2))
Rb0 sb0 b0 1k
Bb1 sb1 0 V = {vddd} * (floor((v(code) + 0.5) / 2) - 2 * floor((v(code) + 0.5) / 4))
Rb1 sb1 b1 1k
Bb2 sb2 0 V = {vddd} * (floor((v(code) + 0.5) / 4) - 2 * floor((v(code) + 0.5) / 8))
Rb2 sb2 b2 1k
Bb3 sb3 0 V = {vddd} * (floor((v(code) + 0.5) / 8) - 2 * floor((v(code) + 0.5) / 16))
Rb3 sb3 b3 1k
Bb4 sb4 0 V = {vddd} * (floor((v(code) + 0.5) / 16) - 2 * floor((v(code) + 0.5) / 32))
Rb4 sb4 b4 1k
Bb5 sb5 0 V = {vddd} * (floor((v(code) + 0.5) / 32) - 2 * floor((v(code) + 0.5) / 64))
Rb5 sb5 b5 1k

.control
set num_threads=1
save code vbn iref vdd i(vtune1) i(vtune2) i(vtuneq) i(vdd) i(vib1) i(vib2) i(vibq) i(vibc) i(vibo)

* ALL CODES
dc vcode 0 1023 1
let i1 = -i(vtune1)
let i2 = -i(vtune2)
let iq = -i(vtuneq)
let lsb = (i1[1023] - i1[0]) / 1023
let lsb_pa = lsb * 1e12
print lsb_pa
let itune_1023_na = i1[1023] * 1e9
print itune_1023_na

* BINARY BITS AND THERMOMETER UNITS
let bit0_lsb = (i1[1] - i1[0]) / lsb
let bit1_lsb = (i1[2] - i1[0]) / lsb
let bit2_lsb = (i1[4] - i1[0]) / lsb
let bit3_lsb = (i1[8] - i1[0]) / lsb
let bit4_lsb = (i1[16] - i1[0]) / lsb
let bit5_lsb = (i1[32] - i1[0]) / lsb
print bit0_lsb bit1_lsb bit2_lsb bit3_lsb bit4_lsb bit5_lsb
let unit_min_lsb = 1e9
let unit_max_lsb = 0
let k = 0
while k < 15
  let unit = (i1[64 * k + 64] - i1[64 * k]) / lsb
  if unit < unit_min_lsb
    let unit_min_lsb = unit
  end
  if unit > unit_max_lsb
    let unit_max_lsb = unit
  end
  let k = k + 1
end
print unit_min_lsb unit_max_lsb

* STEPS
let step = (i1[1,1023] - i1[0,1022]) / lsb
let dnl_worst_lsb = vecmax(abs(step - 1))
let down = step le 0
let nonmonotonic_carries = mean(down) * length(down)
print dnl_worst_lsb nonmonotonic_carries

* OUTPUT MATCH AND LEAKAGE
let mean_1023 = (i1[1023] + i2[1023] + iq[1023]) / 3
let spread12 = abs(i1[1023] - i2[1023])
let spread1q = abs(i1[1023] - iq[1023])
let spread2q = abs(i2[1023] - iq[1023])
let spread_a = (spread12 + spread1q + abs(spread12 - spread1q)) / 2
let spread = (spread_a + spread2q + abs(spread_a - spread2q)) / 2
let mismatch_1023_pct = 100 * spread / mean_1023
print mismatch_1023_pct
let leak_a = (i1[0] + i2[0] + abs(i1[0] - i2[0])) / 2
let leak_code0_pa = 1e12 * (leak_a + iq[0] + abs(leak_a - iq[0])) / 2
print leak_code0_pa

* SUPPLY AT CODE 1023
let idd_bias_ua = -i(vdd)[1023] * 1e6
let idd_ua = idd_bias_ua + (i1[1023] + i2[1023] + iq[1023]) * 1e6
print idd_bias_ua idd_ua
let vbn_v = vbn[1023]
print vbn_v
let iref_na = (100n + (vdd[1023] - iref[1023]) / 1G) * 1e9
print iref_na

* BIAS OUTPUTS
let ib1_na = -i(vib1)[1023] * 1e9
let ib2_na = i(vib2)[1023] * 1e9
let ibq_na = i(vibq)[1023] * 1e9
let ibc_na = i(vibc)[1023] * 1e9
let ibo_na = i(vibo)[1023] * 1e9
print ib1_na ib2_na ibq_na ibc_na ibo_na

* COMPLIANCE
alter vcode dc = 1023
dc vtune1 1.8 2.6 0.8
let itune_vout_pct = 100 * (i(vtune1)[1] - i(vtune1)[0]) / i(vtune1)[0]
print itune_vout_pct
dc vib1 1.5 3.0 1.5
let ib_span_pct = 100 * (i(vib1)[1] - i(vib1)[0]) / i(vib1)[0]
print ib_span_pct
.endc

.end
