anntune untrimmed input offset at the 4 Hz and 40 Hz codes of the typical corner
.param code=44
.include cells/anntune.sp
.include benches/lib/board.inc
.include benches/lib/filter_mode.inc
.include benches/lib/code.inc

VDD vdd 0 {vdd}
VIN vin_source 0 2.1
RIN vin_source vin 10k

.control
set num_threads=1
save v(vout) v(vin) @n.xdut.xg1.xm29.nsg13_hv_nmos[ids] @n.xdut.xgq.xm29.nsg13_hv_nmos[ids] @n.xdut.xg2.xm29.nsg13_hv_nmos[ids]

* The filter has unity gain at DC, so VOUT - VIN is the input-referred offset.
* LIVE CHECK
* A dead tail generator or a latched loop is a valid operating point too, and its figures
* must not pass for the filter's, so figures are printed only when the filter lives.
op
let alive = (@n.xdut.xg1.xm29.nsg13_hv_nmos[ids] gt 0.1n) * (@n.xdut.xgq.xm29.nsg13_hv_nmos[ids] gt 0.1n)
let alive = alive * (@n.xdut.xg2.xm29.nsg13_hv_nmos[ids] gt 0.1n) * (abs(v(vout) - v(vin)) lt 0.1)
echo "live = $&alive"
set alive = "$&alive"
let vos_4hz_mv = (v(vout) - v(vin)) * 1e3
if $alive gt 0
  echo "vos_4hz_mv = $&vos_4hz_mv"
end
alterparam code=440
reset
op
let alive = (@n.xdut.xg1.xm29.nsg13_hv_nmos[ids] gt 0.1n) * (@n.xdut.xgq.xm29.nsg13_hv_nmos[ids] gt 0.1n)
let alive = alive * (@n.xdut.xg2.xm29.nsg13_hv_nmos[ids] gt 0.1n) * (abs(v(vout) - v(vin)) lt 0.1)
echo "live = $&alive"
set alive = "$&alive"
let vos_40hz_mv = (v(vout) - v(vin)) * 1e3
if $alive gt 0
  echo "vos_40hz_mv = $&vos_40hz_mv"
end
.endc
.end
