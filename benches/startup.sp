anntune start-up against a live operating point, codes 1023 and 16
.param code=1023
.include cells/anntune.sp
.include benches/lib/board.inc
.include benches/lib/filter_mode.inc
.include benches/lib/code.inc

* VDD ramps in 100 us, after a short rest at zero
VDD vdd 0 PWL(0 0 10u 0 110u {vdd})
VIN vin_source 0 2.1
RIN vin_source vin 10k

.control
set num_threads=1
save v(xdut.xg1.a) v(xdut.xg1.s) @n.xdut.xg1.xm29.nsg13_hv_nmos[ids] v(xdut.xgq.a) v(xdut.xgq.s) @n.xdut.xgq.xm29.nsg13_hv_nmos[ids] v(xdut.xg2.a) v(xdut.xg2.s) @n.xdut.xg2.xm29.nsg13_hv_nmos[ids] v(vdd)

* REFERENCE AT CODE 1023
* The full-supply operating point is the reference only if every tail carries current,
* because a dead tail generator is a valid solution too. Results cross plots as variables.
op
let vds_ref = v(xdut.xg1.a) - v(xdut.xg1.s)
let i0_ref = @n.xdut.xg1.xm29.nsg13_hv_nmos[ids]
let live_xg1 = (i0_ref gt 0.1n) * (vds_ref gt 1m)
set vds_ref_xg1 = "$&vds_ref"
set i0_ref_xg1 = "$&i0_ref"
let vds_ref = v(xdut.xgq.a) - v(xdut.xgq.s)
let i0_ref = @n.xdut.xgq.xm29.nsg13_hv_nmos[ids]
let live_xgq = (i0_ref gt 0.1n) * (vds_ref gt 1m)
set vds_ref_xgq = "$&vds_ref"
set i0_ref_xgq = "$&i0_ref"
let vds_ref = v(xdut.xg2.a) - v(xdut.xg2.s)
let i0_ref = @n.xdut.xg2.xm29.nsg13_hv_nmos[ids]
let live_xg2 = (i0_ref gt 0.1n) * (vds_ref gt 1m)
set vds_ref_xg2 = "$&vds_ref"
set i0_ref_xg2 = "$&i0_ref"
let live = live_xg1 * live_xgq * live_xg2
echo "live_1023 = $&live"
set live = "$&live"

* RAMP AT CODE 1023
tran 2u 12m 0 10u
meas tran t90 when v(vdd)=0.9*vdd rise=1
let settle = 0
let vds = v(xdut.xg1.a) - v(xdut.xg1.s)
let tail = @n.xdut.xg1.xm29.nsg13_hv_nmos[ids]
let off = (abs(vds / $vds_ref_xg1 - 1) gt 0.05) + (abs(tail / $i0_ref_xg1 - 1) gt 0.05)
let index = length(off) - 1
* a cell still outside its band at the end of the record never settled
if off[index] gt 0
  let settle = 1
end
while index gt 0
  if off[index] gt 0
    break
  end
  let index = index - 1
end
let last = time[index]
if last gt settle
  let settle = last
end
let vds = v(xdut.xgq.a) - v(xdut.xgq.s)
let tail = @n.xdut.xgq.xm29.nsg13_hv_nmos[ids]
let off = (abs(vds / $vds_ref_xgq - 1) gt 0.05) + (abs(tail / $i0_ref_xgq - 1) gt 0.05)
let index = length(off) - 1
* a cell still outside its band at the end of the record never settled
if off[index] gt 0
  let settle = 1
end
while index gt 0
  if off[index] gt 0
    break
  end
  let index = index - 1
end
let last = time[index]
if last gt settle
  let settle = last
end
let vds = v(xdut.xg2.a) - v(xdut.xg2.s)
let tail = @n.xdut.xg2.xm29.nsg13_hv_nmos[ids]
let off = (abs(vds / $vds_ref_xg2 - 1) gt 0.05) + (abs(tail / $i0_ref_xg2 - 1) gt 0.05)
let index = length(off) - 1
* a cell still outside its band at the end of the record never settled
if off[index] gt 0
  let settle = 1
end
while index gt 0
  if off[index] gt 0
    break
  end
  let index = index - 1
end
let last = time[index]
if last gt settle
  let settle = last
end
* a transient that stopped early proves nothing
let end = time[length(time) - 1]
if end lt 11.99m
  let settle = 1
end
let live = $live
let settle_ms = (settle - t90) * 1e3 * live + 1e3 * (1 - live)
echo "settle_1023_ms = $&settle_ms"
set settle_1023 = "$&settle_ms"

* REFERENCE AT CODE 16
* The full-supply operating point is the reference only if every tail carries current,
* because a dead tail generator is a valid solution too. Results cross plots as variables.
alterparam code=16
reset
op
let vds_ref = v(xdut.xg1.a) - v(xdut.xg1.s)
let i0_ref = @n.xdut.xg1.xm29.nsg13_hv_nmos[ids]
let live_xg1 = (i0_ref gt 0.1n) * (vds_ref gt 1m)
set vds_ref_xg1 = "$&vds_ref"
set i0_ref_xg1 = "$&i0_ref"
let vds_ref = v(xdut.xgq.a) - v(xdut.xgq.s)
let i0_ref = @n.xdut.xgq.xm29.nsg13_hv_nmos[ids]
let live_xgq = (i0_ref gt 0.1n) * (vds_ref gt 1m)
set vds_ref_xgq = "$&vds_ref"
set i0_ref_xgq = "$&i0_ref"
let vds_ref = v(xdut.xg2.a) - v(xdut.xg2.s)
let i0_ref = @n.xdut.xg2.xm29.nsg13_hv_nmos[ids]
let live_xg2 = (i0_ref gt 0.1n) * (vds_ref gt 1m)
set vds_ref_xg2 = "$&vds_ref"
set i0_ref_xg2 = "$&i0_ref"
let live = live_xg1 * live_xgq * live_xg2
echo "live_16 = $&live"
set live = "$&live"

* RAMP AT CODE 16
tran 2u 12m 0 10u
meas tran t90 when v(vdd)=0.9*vdd rise=1
let settle = 0
let vds = v(xdut.xg1.a) - v(xdut.xg1.s)
let tail = @n.xdut.xg1.xm29.nsg13_hv_nmos[ids]
let off = (abs(vds / $vds_ref_xg1 - 1) gt 0.05) + (abs(tail / $i0_ref_xg1 - 1) gt 0.05)
let index = length(off) - 1
* a cell still outside its band at the end of the record never settled
if off[index] gt 0
  let settle = 1
end
while index gt 0
  if off[index] gt 0
    break
  end
  let index = index - 1
end
let last = time[index]
if last gt settle
  let settle = last
end
let vds = v(xdut.xgq.a) - v(xdut.xgq.s)
let tail = @n.xdut.xgq.xm29.nsg13_hv_nmos[ids]
let off = (abs(vds / $vds_ref_xgq - 1) gt 0.05) + (abs(tail / $i0_ref_xgq - 1) gt 0.05)
let index = length(off) - 1
* a cell still outside its band at the end of the record never settled
if off[index] gt 0
  let settle = 1
end
while index gt 0
  if off[index] gt 0
    break
  end
  let index = index - 1
end
let last = time[index]
if last gt settle
  let settle = last
end
let vds = v(xdut.xg2.a) - v(xdut.xg2.s)
let tail = @n.xdut.xg2.xm29.nsg13_hv_nmos[ids]
let off = (abs(vds / $vds_ref_xg2 - 1) gt 0.05) + (abs(tail / $i0_ref_xg2 - 1) gt 0.05)
let index = length(off) - 1
* a cell still outside its band at the end of the record never settled
if off[index] gt 0
  let settle = 1
end
while index gt 0
  if off[index] gt 0
    break
  end
  let index = index - 1
end
let last = time[index]
if last gt settle
  let settle = last
end
* a transient that stopped early proves nothing
let end = time[length(time) - 1]
if end lt 11.99m
  let settle = 1
end
let live = $live
let settle_ms = (settle - t90) * 1e3 * live + 1e3 * (1 - live)
echo "settle_16_ms = $&settle_ms"
set settle_16 = "$&settle_ms"

let first = $settle_1023
let second = $settle_16
let settle_ms = (first gt second) * first + (first le second) * second
echo "settle_ms = $&settle_ms"
.endc
.end
