anntune corner frequency and Q at codes 1023 and 16
.param code=1023
.include cells/anntune.sp
.include benches/lib/board.inc
.include benches/lib/filter_mode.inc
.include benches/lib/code.inc

VDD vdd 0 {vdd}
VIN vin_source 0 dc 2.1 ac 1
RIN vin_source vin 10k

.control
set num_threads=1
save v(vout) v(vin) @n.xdut.xg1.xm29.nsg13_hv_nmos[ids] @n.xdut.xgq.xm29.nsg13_hv_nmos[ids] @n.xdut.xg2.xm29.nsg13_hv_nmos[ids]

* TOP CODE
* LIVE CHECK
* A dead tail generator or a latched loop is a valid operating point too, and its figures
* must not pass for the filter's, so each figure below is printed only when the filter lives.
op
let alive = (@n.xdut.xg1.xm29.nsg13_hv_nmos[ids] gt 0.1n) * (@n.xdut.xgq.xm29.nsg13_hv_nmos[ids] gt 0.1n)
let alive = alive * (@n.xdut.xg2.xm29.nsg13_hv_nmos[ids] gt 0.1n) * (abs(v(vout) - v(vin)) lt 0.1)
echo "live = $&alive"
set alive = "$&alive"
ac dec 40 0.1 2k
meas ac gain_dc find vdb(vout) at=0.1
let level_3db = gain_dc - 3
meas ac f0_top when vdb(vout)=level_3db fall=1
meas ac f90_top when vp(vout)=-1.5707963 fall=1
meas ac peak_top find vm(vout) when vp(vout)=-1.5707963 fall=1
let q_top = peak_top / 10^(gain_dc/20)
if $alive gt 0
  echo "f0_top_hz = $&f0_top"
  echo "q_top = $&q_top"
end

* BOTTOM OF THE USABLE RANGE
alterparam code=16
reset
op
let alive = (@n.xdut.xg1.xm29.nsg13_hv_nmos[ids] gt 0.1n) * (@n.xdut.xgq.xm29.nsg13_hv_nmos[ids] gt 0.1n)
let alive = alive * (@n.xdut.xg2.xm29.nsg13_hv_nmos[ids] gt 0.1n) * (abs(v(vout) - v(vin)) lt 0.1)
echo "live = $&alive"
set alive = "$&alive"
ac dec 40 0.01 200
meas ac gain_dc16 find vdb(vout) at=0.01
let level16 = gain_dc16 - 3
meas ac f0_bottom when vdb(vout)=level16 fall=1
meas ac peak_bottom find vm(vout) when vp(vout)=-1.5707963 fall=1
let q_bottom = peak_bottom / 10^(gain_dc16/20)
if $alive gt 0
  echo "f0_bottom_hz = $&f0_bottom"
  echo "q_bottom = $&q_bottom"
end
.endc
.end
