anntune output noise from 1 to 100 Hz at code 1023
.param code=1023
.include cells/anntune.sp
.include benches/lib/board.inc
.include benches/lib/filter_mode.inc
.include benches/lib/code.inc
.option sparse

VDD vdd 0 {vdd}
VIN vin_source 0 dc 2.1 ac 1
RIN vin_source vin 10k

.control
set num_threads=1
* LIVE CHECK
* A dead tail generator or a latched loop is a valid operating point too, and its figures
* must not pass for the filter's, so figures are printed only when the filter lives.
op
let alive = (@n.xdut.xg1.xm29.nsg13_hv_nmos[ids] gt 0.1n) * (@n.xdut.xgq.xm29.nsg13_hv_nmos[ids] gt 0.1n)
let alive = alive * (@n.xdut.xg2.xm29.nsg13_hv_nmos[ids] gt 0.1n) * (abs(v(vout) - v(vin)) lt 0.1)
echo "live = $&alive"
set alive = "$&alive"


* The last argument asks for one summary point, so noise2 holds each device's integrated share.
noise v(vout) VIN dec 20 1 100 1
setplot noise2
let vn_uv = onoise_total * 1e6
if $alive gt 0
  echo "vn_uv = $&vn_uv"
  print all gt noise_parts.txt
end
.endc
.end
