gm_cell differential range, Gm at codes 16, 64, 256 and 1023, VDS against R I_B, and the tail current at codes 16 and 44

* SCHEDULE
* One transient from every node at 0 V powers the cell up at code 1023 and steps the code down
* to 256, 64, 44 and 16. At each code the input holds at zero and the cell is read over the last
* quarter of the hold. The input then goes to +0.8 V, ramps down to -0.8 V and up to +0.8 V, and
* returns to zero. Code 44 holds only. A leg is 0.8 V of ramp: 3 s at code 16, 1 s at code 64
* and 0.5 s above, so the output lags by about the same input at every code. Longer legs at the
* high codes would only add run time in the recovery from overload, where the extracted cell
* rings and the solver takes microsecond steps. The 1 ms step leaves at most 1.6 mV of input
* between points.
.param tail_only=0
.param pace=1
.param held={tail_only}                        ; 1 holds the input at zero for the tail figures alone
.param stretch={pace}                          ; 2 runs every leg at half the rate
.param leg_1023={held > 0.5 ? 1m : 0.5 * stretch}
.param leg_256={held > 0.5 ? 1m : 0.5 * stretch}
.param leg_64={held > 0.5 ? 1m : 1 * stretch}
.param leg_16={held > 0.5 ? 1m : 3 * stretch}
.param max_step={held > 0.5 ? 200u : 1m}
.param ramp=100u                                ; supply ramp and code steps
.param hold_1023=3m hold_256=3m hold_64=10m hold_44=15m hold_16=60m
.param sweep_1023={hold_1023}
.param start_256={sweep_1023 + 5 * leg_1023 + ramp}
.param sweep_256={start_256 + hold_256}
.param start_64={sweep_256 + 5 * leg_256 + ramp}
.param sweep_64={start_64 + hold_64}
.param start_44={sweep_64 + 5 * leg_64 + ramp}
.param end_44={start_44 + hold_44}
.param start_16={end_44 + ramp}
.param sweep_16={start_16 + hold_16}
.param tran_stop={sweep_16 + 5 * leg_16}

VDD vdd 0 pwl(0 0 {ramp} {vdd})
VCODE code 0 pwl(0 1023 {start_256 - ramp} 1023 {start_256} 256 {start_64 - ramp} 256 {start_64} 64
+ {start_44 - ramp} 64 {start_44} 44 {end_44} 44 {start_16} 16)
VSWEEP sweep 0 pwl(0 0
+ {sweep_1023} 0 {sweep_1023 + leg_1023 / 2} 0.8 {sweep_1023 + 2.5 * leg_1023} -0.8 {sweep_1023 + 4.5 * leg_1023} 0.8 {sweep_1023 + 5 * leg_1023} 0
+ {sweep_256} 0 {sweep_256 + leg_256 / 2} 0.8 {sweep_256 + 2.5 * leg_256} -0.8 {sweep_256 + 4.5 * leg_256} 0.8 {sweep_256 + 5 * leg_256} 0
+ {sweep_64} 0 {sweep_64 + leg_64 / 2} 0.8 {sweep_64 + 2.5 * leg_64} -0.8 {sweep_64 + 4.5 * leg_64} 0.8 {sweep_64 + 5 * leg_64} 0
+ {sweep_16} 0 {sweep_16 + leg_16 / 2} 0.8 {sweep_16 + 2.5 * leg_16} -0.8 {sweep_16 + 4.5 * leg_16} 0.8 {sweep_16 + 5 * leg_16} 0)
VWINDOW window 0 pwl(0 0
+ {0.75 * hold_1023} 0 {0.75 * hold_1023 + 1u} 1 {sweep_1023} 1 {sweep_1023 + 1u} 0
+ {sweep_256 - hold_256 / 4} 0 {sweep_256 - hold_256 / 4 + 1u} 1 {sweep_256} 1 {sweep_256 + 1u} 0
+ {sweep_64 - hold_64 / 4} 0 {sweep_64 - hold_64 / 4 + 1u} 1 {sweep_64} 1 {sweep_64 + 1u} 0
+ {end_44 - hold_44 / 4} 0 {end_44 - hold_44 / 4 + 1u} 1 {end_44} 1 {end_44 + 1u} 0
+ {sweep_16 - hold_16 / 4} 0 {sweep_16 - hold_16 / 4 + 1u} 1 {sweep_16} 1 {sweep_16 + 1u} 0)
BDIFF vd 0 v = (1 - held) * v(sweep)

* TUNE AND BIAS MIRRORS
* Bench devices take no mismatch (mm_ok=0), so a sample varies the cell alone.
BTUNE vdd tune_ref i = 110p * v(code) ; one LSB, 112.53 nA at code 1023
XMTD tune_ref tune_ref 0 0 sg13_hv_nmos w=2u l=10u ng=1 as=0.8p ad=0.8p ps=4.8u pd=4.8u mm_ok=0
XMTO tune_sink tune_ref 0 0 sg13_hv_nmos w=2u l=10u ng=1 as=0.8p ad=0.8p ps=4.8u pd=4.8u mm_ok=0
VITUNE itune tune_sink 0
IBIAS vdd bias_ref 50n
XMBD bias_ref bias_ref 0 0 sg13_hv_nmos w=2u l=10u ng=1 as=0.8p ad=0.8p ps=4.8u pd=4.8u mm_ok=0
XMBO ibias bias_ref 0 0 sg13_hv_nmos w=2u l=10u ng=1 as=0.8p ad=0.8p ps=4.8u pd=4.8u mm_ok=0

* DIFFERENTIAL INPUT ABOUT VCM
VCM vcm 0 pwl(0 0 {ramp} 2.1)
EP inp_source vcm vd 0 0.5
EN inn_source vcm vd 0 -0.5
RP inp_source inp 10k
RN inn_source inn 10k
XC vdd 0 inp inn out outq itune ibias 0 vdd gm_cell
VOUT out 0 pwl(0 0 {ramp} 2.1)
VOUTQ outq 0 pwl(0 0 {ramp} 2.1)

* M22 REPLICAS
* Two bench copies of M22 sit at V0 -/+ 5 mV with the drain voltage of M22. Their current
* difference over 10 mV is gm22 = beta (V0 - Vtn), so the expected tail current is 2 gm22 VDS,
* and their mean is I22.
EREPA ga 0 vol='v(xc.v0) - 5m'
EREPB gb 0 vol='v(xc.v0) + 5m'
EDRAIN dr 0 vol='v(xc.d22)'
VREPA dr da 0
VREPB dr db 0
XREPA_1 da ga ra_1 0 sg13_hv_nmos w=0.35u l=10u ng=1 as=0.14p ad=0.14p ps=1.5u pd=1.5u mm_ok=0
XREPA_2 ra_1 ga ra_2 0 sg13_hv_nmos w=0.35u l=10u ng=1 as=0.14p ad=0.14p ps=1.5u pd=1.5u mm_ok=0
XREPA_3 ra_2 ga ra_3 0 sg13_hv_nmos w=0.35u l=10u ng=1 as=0.14p ad=0.14p ps=1.5u pd=1.5u mm_ok=0
XREPA_4 ra_3 ga 0 0 sg13_hv_nmos w=0.35u l=10u ng=1 as=0.14p ad=0.14p ps=1.5u pd=1.5u mm_ok=0
XREPB_1 db gb rb_1 0 sg13_hv_nmos w=0.35u l=10u ng=1 as=0.14p ad=0.14p ps=1.5u pd=1.5u mm_ok=0
XREPB_2 rb_1 gb rb_2 0 sg13_hv_nmos w=0.35u l=10u ng=1 as=0.14p ad=0.14p ps=1.5u pd=1.5u mm_ok=0
XREPB_3 rb_2 gb rb_3 0 sg13_hv_nmos w=0.35u l=10u ng=1 as=0.14p ad=0.14p ps=1.5u pd=1.5u mm_ok=0
XREPB_4 rb_3 gb 0 0 sg13_hv_nmos w=0.35u l=10u ng=1 as=0.14p ad=0.14p ps=1.5u pd=1.5u mm_ok=0

* SOLVER
* The ramp from 0 V passes through weak inversion everywhere, where the default truncation
* tolerance takes steps that Newton cannot follow. Where the extracted cell comes out of overload
* at code 256 it rings, and long steps stopped there on "timestep too small": second-order gear
* at 5 ms (tt), and backward Euler (maxord=1) at 4 and 5 ms and once at 2 ms (ss_0c_3v0).
* Backward Euler at 1 ms ran at every corner and at half the sweep rate.
.option trtol=1 maxord=1
.tran {max_step} {tran_stop} 0 {max_step} uic

.control
set num_threads=1
save v(code) v(vd) v(window) i(vout) i(voutq) v(xc.a) v(xc.b) v(xc.s) v(xc.tail) v(xc.tc)
+ i(vrepa) i(vrepb) i(vitune) @n.xc.xm29.nsg13_hv_nmos[ids] @n.xc.xm1c.nsg13_hv_pmos[ids]
run

* RECORD
* benches/post/dmr_range.py reads it and prints the figures. The merged extraction keeps the
* schematic's device names but draws M29 and M1C with drain and source swapped, so their
* currents are taken as magnitudes. M1C's current flows through RD and R from tail to tc, and
* ITUNE is read at the bench's sink, so R and I_B come from the run at every corner.
let code_value = v(code)
let vdiff = v(vd)
let window_flag = v(window)
let iout = i(vout)
let ioutq = i(voutq)
let vds = (v(xc.a) + v(xc.b)) / 2 - v(xc.s)
let i0 = abs(@n.xc.xm29.nsg13_hv_nmos[ids])
let irepa = i(vrepa)
let irepb = i(vrepb)
let itune_pin = i(vitune)
let r_drop = v(xc.tail) - v(xc.tc)
let i_r = abs(@n.xc.xm1c.nsg13_hv_pmos[ids])
set wr_singlescale
set wr_vecnames
wrdata dmr_record.txt code_value vdiff window_flag iout ioutq vds i0 irepa irepb itune_pin r_drop i_r
let points = length(vdiff)
echo "record_points = $&points"
.endc
.end
