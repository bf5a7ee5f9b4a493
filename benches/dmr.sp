gm_cell differential range, Gm at codes 16, 64, 256 and 1023, and the tail current at codes 16 and 44

VDD vdd 0 {vdd}

* PATH
* One DC sweep of VPATH walks the whole bench from the operating point at code 1023 and zero
* input, in steps of 20 mV or 3.5 % of ITUNE, so Newton starts every point from the one before.
* A sweep that starts at a far input, or a new sweep at each code, is solved from scratch, and
* there Newton fails with one pair device off and, at ff_0c_3v6, at code 16 even at zero input.
* At each code the input goes out to +0.8 V, back to zero, out to -0.8 V and back to zero.
VPATH path 0 0
BCODE code 0 v = exp(pwl(v(path),
+ 0, 6.93049477, 4, 6.93049477,
+ 5, 5.54517744, 9, 5.54517744,
+ 10, 4.15888308, 14, 4.15888308,
+ 15, 3.78418963,
+ 16, 2.77258872, 20, 2.77258872))
BDIFF vd 0 v = (1 - tail_only) * pwl(v(path),
+ 0, 0, 1, 0.8, 2, 0, 3, -0.8, 4, 0,
+ 5, 0, 6, 0.8, 7, 0, 8, -0.8, 9, 0,
+ 10, 0, 11, 0.8, 12, 0, 13, -0.8, 14, 0,
+ 16, 0, 17, 0.8, 18, 0, 19, -0.8, 20, 0)

* TUNE AND BIAS MIRRORS
* Bench devices take no mismatch (mm_ok=0), so a sample varies the cell alone.
BTUNE vdd tune_ref i = 110p * v(code) ; one LSB, 112.53 nA at code 1023
XMTD tune_ref tune_ref 0 0 sg13_hv_nmos w=2u l=10u ng=1 as=0.8p ad=0.8p ps=4.8u pd=4.8u mm_ok=0
XMTO itune tune_ref 0 0 sg13_hv_nmos w=2u l=10u ng=1 as=0.8p ad=0.8p ps=4.8u pd=4.8u mm_ok=0
IBIAS vdd bias_ref 50n
XMBD bias_ref bias_ref 0 0 sg13_hv_nmos w=2u l=10u ng=1 as=0.8p ad=0.8p ps=4.8u pd=4.8u mm_ok=0
XMBO ibias bias_ref 0 0 sg13_hv_nmos w=2u l=10u ng=1 as=0.8p ad=0.8p ps=4.8u pd=4.8u mm_ok=0

* DIFFERENTIAL INPUT ABOUT VCM
VCM vcm 0 2.1
EP inp_source vcm vd 0 0.5
EN inn_source vcm vd 0 -0.5
RP inp_source inp 10k
RN inn_source inn 10k
XC vdd 0 inp inn out outq itune ibias gm_cell
VOUT out 0 2.1
VOUTQ outq 0 2.1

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

* TAIL SENSE
* An extracted netlist renames its devices, so I0 is read from a bench copy of M29 at the gate
* and drain voltages of M29. The copy has no mismatch of its own, so the mismatch run sets
* tail_only=1 and reads M29 itself, which exists only in the schematic. That run also holds the
* input at zero, because the first mismatch sample fell back beyond +0.56 V at code 256.
.param tail_only=0
.csparam probe_m29={tail_only}
ESENSE gs 0 vol='v(xc.t40)'
EDSENSE ds 0 vol='v(xc.s)'
VSENSE ds dsense 0
XSENSE dsense gs 0 0 sg13_hv_nmos w=20u l=4u ng=2 as=8p ad=8p ps=41.6u pd=41.6u mm_ok=0

.control
set num_threads=1
save v(code) v(vd) i(vout) i(voutq) v(xc.a) v(xc.s) i(vrepa) i(vrepb) i(vsense)
if probe_m29 gt 0.5
  save @n.xc.xm29.nsg13_hv_nmos[ids]
end
dc VPATH 0 20 0.025

* PATH RECORD
* benches/post/dmr_range.py reads it and prints the figures.
let code_value = v(code)
let vdiff = v(vd)
let iout = i(vout)
let ioutq = i(voutq)
let vds = v(xc.a) - v(xc.s)
if probe_m29 gt 0.5
  let i0 = @n.xc.xm29.nsg13_hv_nmos[ids]
else
  let i0 = i(vsense)
end
let irepa = i(vrepa)
let irepb = i(vrepb)
set wr_singlescale
set wr_vecnames
wrdata dmr_path.txt code_value vdiff iout ioutq vds i0 irepa irepb
let points = length(vdiff)
echo "path_points = $&points"
.endc
.end
