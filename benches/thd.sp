anntune distortion at 300 mV peak and 10 Hz with the corner set to 40 Hz
.param code=1023
.include cells/anntune.sp
.include benches/lib/board.inc
.include benches/lib/filter_mode.inc
.include benches/lib/code.inc

VDD vdd 0 {vdd}
VIN vin_source 0 dc 2.1 ac 1 sin(2.1 0.3 10)
RIN vin_source vin 10k

.control
set num_threads=1
save v(vout) v(vin) @n.xdut.xg1.xm29.nsg13_hv_nmos[ids] @n.xdut.xgq.xm29.nsg13_hv_nmos[ids] @n.xdut.xg2.xm29.nsg13_hv_nmos[ids]

* LIVE CHECK
* A dead tail generator or a latched loop is a valid operating point too, and its figures
* must not pass for the filter's, so figures are printed only when the filter lives.
op
let alive = (@n.xdut.xg1.xm29.nsg13_hv_nmos[ids] gt 0.1n) * (@n.xdut.xgq.xm29.nsg13_hv_nmos[ids] gt 0.1n)
let alive = alive * (@n.xdut.xg2.xm29.nsg13_hv_nmos[ids] gt 0.1n) * (abs(v(vout) - v(vin)) lt 0.1)
echo "live = $&alive"
set alive = "$&alive"

* CODE NEAREST 40 HZ
* Gm is close to linear in code, so one proportional step and one correction land on the nearest code.
ac dec 40 1 1k
meas ac dc_top find vdb(vout) at=1
let level_top = dc_top - 3
meas ac f_top when vdb(vout)=level_top fall=1
let code_first = floor(1023 * 40 / f_top + 0.5)
alterparam code=$&code_first
reset
ac dec 40 1 1k
meas ac dc_first find vdb(vout) at=1
let level_first = dc_first - 3
meas ac f_first when vdb(vout)=level_first fall=1
let code_40 = floor(code_first * 40 / f_first + 0.5)
alterparam code=$&code_40
reset
ac dec 40 1 1k
meas ac dc_40 find vdb(vout) at=1
let level_40 = dc_40 - 3
meas ac thd_corner_hz when vdb(vout)=level_40 fall=1
echo "thd_code = $&code_40"
echo "thd_corner_hz = $&thd_corner_hz"

* SINE RECORD
* The first 200 ms let the 40 Hz corner and the input coupling settle; two periods are kept.
if $alive gt 0
  tran 50u 400m 200m 50u
  wrdata thd_vout.txt v(vout)
end
.endc
.end
