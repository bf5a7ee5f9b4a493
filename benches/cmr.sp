gm_cell input common-mode floor at code 1023
.param code=1023

VDD vdd 0 {vdd}

* TUNE AND BIAS MIRRORS
ITUNE vdd tune_ref {code*110p}
XMTD tune_ref tune_ref 0 0 sg13_hv_nmos w=2u l=10u ng=1 as=0.8p ad=0.8p ps=4.8u pd=4.8u
XMTH ith tune_ref 0 0 sg13_hv_nmos w=2u l=10u ng=1 as=0.8p ad=0.8p ps=4.8u pd=4.8u
XMTL itl tune_ref 0 0 sg13_hv_nmos w=2u l=10u ng=1 as=0.8p ad=0.8p ps=4.8u pd=4.8u
IBIAS vdd bias_ref 50n
XMBD bias_ref bias_ref 0 0 sg13_hv_nmos w=2u l=10u ng=1 as=0.8p ad=0.8p ps=4.8u pd=4.8u
XMBH ibh bias_ref 0 0 sg13_hv_nmos w=2u l=10u ng=1 as=0.8p ad=0.8p ps=4.8u pd=4.8u
XMBL ibl bias_ref 0 0 sg13_hv_nmos w=2u l=10u ng=1 as=0.8p ad=0.8p ps=4.8u pd=4.8u

* COMMON MODE WITH +/-5 MV OF DIFFERENTIAL INPUT
* XHIGH sees +10 mV and XLOW -10 mV between INP and INN, so Gm is the difference of their
* output currents over 20 mV at each common-mode point.
VCM cm 0 2.1
VHP hps cm 5m
VHN cm hns 5m
VLP cm lps 5m
VLN lns cm 5m
RHP hps inph 10k
RHN hns innh 10k
RLP lps inpl 10k
RLN lns innl 10k
XHIGH vdd 0 inph innh outh outqh ith ibh 0 vdd gm_cell
XLOW vdd 0 inpl innl outl outql itl ibl 0 vdd gm_cell
VOUTH outh 0 2.1
VOUTQH outqh 0 2.1
VOUTL outl 0 2.1
VOUTQL outql 0 2.1

.control
set num_threads=1
save i(vouth) i(voutl)
dc VCM 1.0 2.6 0.02
let gm = (i(vouth) - i(voutl)) / 20m
meas dc gm_ref find gm at=2.1
let floor_level = 0.9 * gm_ref
meas dc vcm_min_v when gm=floor_level cross=last from=1.0 to=2.1
let gm_ref_ns = gm_ref * 1e9
echo "vcm_min_v = $&vcm_min_v"
echo "gm_2v1_ns = $&gm_ref_ns"
.endc
.end
