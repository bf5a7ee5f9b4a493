anntune settling after a code step from 1023 to 44, for the length of HOLD
.include cells/anntune.sp

* SUPPLIES AND PINS
VDD vdd 0 {vdd}
VDDD vddd 0 {vddd}
VREFS iref_supply 0 3.3
IREF iref_supply iref 100n
RREF iref 0 1G
CREF iref 0 1p
DREF iref iref_supply reference_clamp
.model reference_clamp D(is=1e-15)
VCMS vcm_source 0 2.1
RCM vcm_source vcm 10k
CCM vcm 0 10p
VINS vin_source 0 2.1
RIN vin_source vin 10k
CL vout 0 10p
VTM tm 0 0
VPH ph 0 0
VHO hold 0 0
VCE cen 0 0
VDIV4 div4 0 0
CCMPO cmpo 0 5f
CREADY ready 0 5f
.nodeset v(xdut.x)=2.1 v(xdut.y)=2.1 v(vout)=2.1
.option klu

* CODE 1023 TO 44 AT 100 US
* 44 keeps B2, B3 and B5; every other select falls.
Vt0 t0_source 0 PWL(0 {vddd} 100u {vddd} 100.02u 0)
Rt0 t0_source t0 1k
Vt1 t1_source 0 PWL(0 {vddd} 100u {vddd} 100.02u 0)
Rt1 t1_source t1 1k
Vt2 t2_source 0 PWL(0 {vddd} 100u {vddd} 100.02u 0)
Rt2 t2_source t2 1k
Vt3 t3_source 0 PWL(0 {vddd} 100u {vddd} 100.02u 0)
Rt3 t3_source t3 1k
Vt4 t4_source 0 PWL(0 {vddd} 100u {vddd} 100.02u 0)
Rt4 t4_source t4 1k
Vt5 t5_source 0 PWL(0 {vddd} 100u {vddd} 100.02u 0)
Rt5 t5_source t5 1k
Vt6 t6_source 0 PWL(0 {vddd} 100u {vddd} 100.02u 0)
Rt6 t6_source t6 1k
Vt7 t7_source 0 PWL(0 {vddd} 100u {vddd} 100.02u 0)
Rt7 t7_source t7 1k
Vt8 t8_source 0 PWL(0 {vddd} 100u {vddd} 100.02u 0)
Rt8 t8_source t8 1k
Vt9 t9_source 0 PWL(0 {vddd} 100u {vddd} 100.02u 0)
Rt9 t9_source t9 1k
Vt10 t10_source 0 PWL(0 {vddd} 100u {vddd} 100.02u 0)
Rt10 t10_source t10 1k
Vt11 t11_source 0 PWL(0 {vddd} 100u {vddd} 100.02u 0)
Rt11 t11_source t11 1k
Vt12 t12_source 0 PWL(0 {vddd} 100u {vddd} 100.02u 0)
Rt12 t12_source t12 1k
Vt13 t13_source 0 PWL(0 {vddd} 100u {vddd} 100.02u 0)
Rt13 t13_source t13 1k
Vt14 t14_source 0 PWL(0 {vddd} 100u {vddd} 100.02u 0)
Rt14 t14_source t14 1k
Vb0 b0_source 0 PWL(0 {vddd} 100u {vddd} 100.02u 0)
Rb0 b0_source b0 1k
Vb1 b1_source 0 PWL(0 {vddd} 100u {vddd} 100.02u 0)
Rb1 b1_source b1 1k
Vb2 b2_source 0 {vddd}
Rb2 b2_source b2 1k
Vb3 b3_source 0 {vddd}
Rb3 b3_source b3 1k
Vb4 b4_source 0 PWL(0 {vddd} 100u {vddd} 100.02u 0)
Rb4 b4_source b4 1k
Vb5 b5_source 0 {vddd}
Rb5 b5_source b5 1k

XDUT vdd vddd 0 vin vcm vout iref t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14
+ b0 b1 b2 b3 b4 b5 div4 tm ph hold cen cmpo ready anntune

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(xdut.xg2.a) v(xdut.xg2.s) @n.xdut.xg2.xm13.nsg13_hv_pmos[ids] @n.xdut.xg2.xm29.nsg13_hv_nmos[ids] @n.xdut.xg1.xm13.nsg13_hv_pmos[ids]
tran 1u 4m 0 5u
wrdata hold_settle.txt v(xdut.xg2.a) v(xdut.xg2.s) @n.xdut.xg2.xm13.nsg13_hv_pmos[ids] @n.xdut.xg2.xm29.nsg13_hv_nmos[ids] @n.xdut.xg1.xm13.nsg13_hv_pmos[ids]
.endc
.end
