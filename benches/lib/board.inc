* LOGIC SUPPLY
VDDD vddd 0 {vddd}

* REFERENCE CURRENT FROM ITS OWN BENCH SUPPLY
VREFS iref_supply 0 {vdd}
IREF iref_supply iref 100n
RREF iref 0 1G
CREF iref 0 1p
* The tester's source has compliance up to its own supply, not the 100 V that 100 nA into 1 G gives.
DREF iref iref_supply reference_clamp
.model reference_clamp D(is=1e-15)

* COMMON MODE THROUGH ITS SOURCE IMPEDANCE
VCMS vcm_source 0 2.1
RCM vcm_source vcm 10k
CCM vcm 0 10p

* PIN LOAD
CL vout 0 10p

* RANGE
* DIV4 low: the filter benches on this board read the cells' full output division.
VDIV4 div4_source 0 0
RDIV4 div4_source div4 1k

* DEVICE UNDER TEST
XDUT vdd vddd 0 vin vcm vout iref t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14
+ b0 b1 b2 b3 b4 b5 div4 tm ph hold cen cmpo ready anntune

* CONVERGENCE
* The biquad's DC loop has a very high gain, so the operating point starts from the common mode.
* No rshunt: 1 pA/V on Y needs 2 pA from G2, which reads as 4 mV of offset at the 4 Hz code.
.nodeset v(xdut.x)=2.1 v(xdut.y)=2.1 v(vout)=2.1

* KLU solves the whole filter about ten times faster than Sparse. The noise bench selects Sparse
* again, because KLU breaks .noise.
.option klu
