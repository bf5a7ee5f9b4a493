anntune supply current in filter mode at code 1023, DIV4 low
.param code=1023
.include cells/anntune.sp
.include benches/lib/board.inc
.include benches/lib/filter_mode.inc
.include benches/lib/code.inc

VDD vdd 0 {vdd}
VIN vin_source 0 2.1
RIN vin_source vin 10k

.control
set num_threads=1
save v(vout) v(vin) @n.xdut.xg1.xm29.nsg13_hv_nmos[ids] @n.xdut.xgq.xm29.nsg13_hv_nmos[ids] @n.xdut.xg2.xm29.nsg13_hv_nmos[ids] i(VDD) i(VDDD)

* LIVE CHECK
* A dead tail generator or a latched loop is a valid operating point too, and its figures
* must not pass for the filter's, so figures are printed only when the filter lives.
op
let alive = (@n.xdut.xg1.xm29.nsg13_hv_nmos[ids] gt 0.1n) * (@n.xdut.xgq.xm29.nsg13_hv_nmos[ids] gt 0.1n)
let alive = alive * (@n.xdut.xg2.xm29.nsg13_hv_nmos[ids] gt 0.1n) * (abs(v(vout) - v(vin)) lt 0.1)
echo "live = $&alive"
set alive = "$&alive"
tran 20u 20m

* A transient that stopped early leaves no settled window, and must print no figure.
let end = time[length(time) - 1]
if end * $alive gt 19.99m
  meas tran idd_mean avg i(VDD) from=10m to=20m
  meas tran iddd_mean avg i(VDDD) from=10m to=20m
  let idd_ua = -idd_mean * 1e6
  let iddd_na = -iddd_mean * 1e9
  echo "idd_ua = $&idd_ua"
  echo "iddd_na = $&iddd_na"
else
  echo "supply: transient stopped at $&end s"
end
.endc
.end
