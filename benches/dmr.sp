gm_cell differential range, Gm at codes 16, 64, 256 and 1023, and the tail current at code 16

VDD vdd 0 {vdd}

* TUNE AND BIAS MIRRORS
ITUNE vdd tune_ref 112530p
XMTD tune_ref tune_ref 0 0 sg13_hv_nmos w=2u l=10u ng=1 as=0.8p ad=0.8p ps=4.8u pd=4.8u
XMTO itune tune_ref 0 0 sg13_hv_nmos w=2u l=10u ng=1 as=0.8p ad=0.8p ps=4.8u pd=4.8u
IBIAS vdd bias_ref 50n
XMBD bias_ref bias_ref 0 0 sg13_hv_nmos w=2u l=10u ng=1 as=0.8p ad=0.8p ps=4.8u pd=4.8u
XMBO ibias bias_ref 0 0 sg13_hv_nmos w=2u l=10u ng=1 as=0.8p ad=0.8p ps=4.8u pd=4.8u

* DIFFERENTIAL INPUT ABOUT VCM
VCM vcm 0 2.1
VDIFF vd 0 0
EP inp_source vcm vd 0 0.5
EN inn_source vcm vd 0 -0.5
RP inp_source inp 10k
RN inn_source inn 10k
XC vdd 0 inp inn out outq itune ibias gm_cell
VOUT out 0 2.1
VOUTQ outq 0 2.1

* M22 REPLICAS
* Two bench copies of M22 sit at V0 -/+ 5 mV with the drain voltage of M22. Their current
* difference over 10 mV is gm22 = beta (V0 - Vtn), so the expected tail current is 2 gm22 VDS.
EREPA ga 0 vol='v(xc.v0) - 5m'
EREPB gb 0 vol='v(xc.v0) + 5m'
EDRAIN dr 0 vol='v(xc.d22)'
VREPA dr da 0
VREPB dr db 0
XREPA_1 da ga ra_1 0 sg13_hv_nmos w=0.35u l=10u ng=1 as=0.14p ad=0.14p ps=1.5u pd=1.5u
XREPA_2 ra_1 ga ra_2 0 sg13_hv_nmos w=0.35u l=10u ng=1 as=0.14p ad=0.14p ps=1.5u pd=1.5u
XREPA_3 ra_2 ga ra_3 0 sg13_hv_nmos w=0.35u l=10u ng=1 as=0.14p ad=0.14p ps=1.5u pd=1.5u
XREPA_4 ra_3 ga 0 0 sg13_hv_nmos w=0.35u l=10u ng=1 as=0.14p ad=0.14p ps=1.5u pd=1.5u
XREPB_1 db gb rb_1 0 sg13_hv_nmos w=0.35u l=10u ng=1 as=0.14p ad=0.14p ps=1.5u pd=1.5u
XREPB_2 rb_1 gb rb_2 0 sg13_hv_nmos w=0.35u l=10u ng=1 as=0.14p ad=0.14p ps=1.5u pd=1.5u
XREPB_3 rb_2 gb rb_3 0 sg13_hv_nmos w=0.35u l=10u ng=1 as=0.14p ad=0.14p ps=1.5u pd=1.5u
XREPB_4 rb_3 gb 0 0 sg13_hv_nmos w=0.35u l=10u ng=1 as=0.14p ad=0.14p ps=1.5u pd=1.5u

.control
set num_threads=1
save i(vout) i(voutq) v(xc.a) v(xc.s) i(vrepa) i(vrepb) @n.xc.xm29.nsg13_hv_nmos[ids]

* CODE 1023
alter itune dc = 112530p
dc VDIFF -0.8 0.8 0.02
let gm = deriv(i(vout))
meas dc gm0 find gm at=0
let limit = 0.9 * gm0
meas dc neg when gm=limit rise=1
meas dc pos when gm=limit fall=last
let range = 500 * (pos - neg - abs(pos + neg))
let gm_ns = gm0 * 1e9
let vds_sweep = v(xc.a) - v(xc.s)
meas dc vds find vds_sweep at=0
let vds_mv = vds * 1000
set dmr_1023 = "$&range"
set gm_1023 = "$&gm_ns"
set vds_1023 = "$&vds_mv"
let gmq = deriv(i(voutq))
meas dc gmq0 find gmq at=0
let ratio = gmq0 / gm0
set outq_ratio = "$&ratio"

* CODE 256
alter itune dc = 28160p
dc VDIFF -0.8 0.8 0.02
let gm = deriv(i(vout))
meas dc gm0 find gm at=0
let limit = 0.9 * gm0
meas dc neg when gm=limit rise=1
meas dc pos when gm=limit fall=last
let range = 500 * (pos - neg - abs(pos + neg))
let gm_ns = gm0 * 1e9
let vds_sweep = v(xc.a) - v(xc.s)
meas dc vds find vds_sweep at=0
let vds_mv = vds * 1000
set dmr_256 = "$&range"
set gm_256 = "$&gm_ns"
set vds_256 = "$&vds_mv"

* CODE 64
alter itune dc = 7040p
dc VDIFF -0.8 0.8 0.02
let gm = deriv(i(vout))
meas dc gm0 find gm at=0
let limit = 0.9 * gm0
meas dc neg when gm=limit rise=1
meas dc pos when gm=limit fall=last
let range = 500 * (pos - neg - abs(pos + neg))
let gm_ns = gm0 * 1e9
let vds_sweep = v(xc.a) - v(xc.s)
meas dc vds find vds_sweep at=0
let vds_mv = vds * 1000
set dmr_64 = "$&range"
set gm_64 = "$&gm_ns"
set vds_64 = "$&vds_mv"

* CODE 16
alter itune dc = 1760p
dc VDIFF -0.8 0.8 0.02
let gm = deriv(i(vout))
meas dc gm0 find gm at=0
let limit = 0.9 * gm0
meas dc neg when gm=limit rise=1
meas dc pos when gm=limit fall=last
let range = 500 * (pos - neg - abs(pos + neg))
let gm_ns = gm0 * 1e9
let vds_sweep = v(xc.a) - v(xc.s)
meas dc vds find vds_sweep at=0
let vds_mv = vds * 1000
set dmr_16 = "$&range"
set gm_16 = "$&gm_ns"
set vds_16 = "$&vds_mv"
meas dc i0 find @n.xc.xm29.nsg13_hv_nmos[ids] at=0
let gm22 = (i(vrepb) - i(vrepa)) / 10m
meas dc gm22_0 find gm22 at=0
let i0_na = i0 * 1e9
let i0_expected_na = 2 * gm22_0 * vds * 1e9
set i0_16 = "$&i0_na"
set i0_16_expected = "$&i0_expected_na"

* SUMMARY
compose ranges values $dmr_1023 $dmr_256 $dmr_64 $dmr_16
let dmr_min_mv = vecmin(ranges)
let dmr_spread_pct = 100 * (vecmax(ranges) - dmr_min_mv) / vecmax(ranges)
echo "dmr_min_mv = $&dmr_min_mv"
echo "dmr_spread_pct = $&dmr_spread_pct"
echo "dmr_1023_mv = $dmr_1023"
echo "dmr_256_mv = $dmr_256"
echo "dmr_64_mv = $dmr_64"
echo "dmr_16_mv = $dmr_16"
echo "gm_1023_ns = $gm_1023"
echo "gm_256_ns = $gm_256"
echo "gm_64_ns = $gm_64"
echo "gm_16_ns = $gm_16"
echo "outq_ratio = $outq_ratio"
echo "vds_1023_mv = $vds_1023"
echo "vds_16_mv = $vds_16"
echo "i0_16_na = $i0_16"
echo "i0_16_expected_na = $i0_16_expected"
.endc
.end
