out_buf loop gain, DC transfer and noise

* SUPPLIES
Vdd vdd 0 {vdd}
Vddc vddc 0 {vdd}

* LOOP OPENED AT INN
* Tian's double injection at the feedback wire: Vprobe in series, Iprobe into
* the driven side. Y is modelled by C2 and a high source resistance.
Vcm cm 0 2.1
Rsrc cm inp 100meg
Cy inp 0 20p
Ibias ibias 0 50n
Xloop vdd 0 inp inn x ibias out_buf_core
Cpin x 0 10p
Cgm x 0 0.5p
Vprobe inn x dc 0 ac 0
Iprobe 0 x dc 0 ac 0

* CLOSED LOOP
Vin vin 0 2.1 ac 1
Rin vin in 1k
Ibiasc ibiasc 0 50n
Xbuf vddc 0 in out ibiasc out_buf
Cpinc out 0 10p
Cgmc out 0 0.5p

.control
set num_threads=1

* NOISE 1 TO 100 HZ
* Runs ahead of the save list, because ngspice drops .noise data under one.
noise v(out) vin dec 20 1 100
setplot noise2
let vn_uv = onoise_total * 1e6
print vn_uv

* LOOP GAIN AT 1.7, 2.1 AND 2.5 V
save x inn vin out i(vprobe) i(vddc)
set pm_least = 1000
set ugf_least = 0
foreach level 1.7 2.1 2.5
  alter vcm dc = $level
  alter vprobe ac = 1
  alter iprobe ac = 0
  ac dec 20 1 100meg
  let tv = -v(x) / v(inn)
  set voltplot = $curplot
  alter vprobe ac = 0
  alter iprobe ac = 1
  ac dec 20 1 100meg
  let iy = -i(vprobe)
  let ti = (1 - iy) / iy
  let tv = {$voltplot}.tv
  let loop = (tv * ti - 1) / (tv + ti + 2)
  let loop_mag = mag(loop)
  let loop_phase = 180 + cph(loop) * 180 / pi
  meas ac loop_ugf_hz when loop_mag = 1 fall = 1
  meas ac loop_pm_deg find loop_phase at = loop_ugf_hz
  if loop_pm_deg < $pm_least
    set pm_least = $&loop_pm_deg
    set ugf_least = $&loop_ugf_hz
  end
end
let pm_deg = $pm_least
let ugf_khz = $ugf_least / 1e3
print pm_deg ugf_khz

* DC TRANSFER
dc vin 1.6 2.6 0.01
meas dc vout_17_v find v(out) at = 1.7
meas dc vout_25_v find v(out) at = 2.5
meas dc vout_21_v find v(out) at = 2.1
let offset_mv = (vout_21_v - 2.1) * 1e3
let gain_error_pct = 100 * ((vout_25_v - vout_17_v) / 0.8 - 1)
print offset_mv gain_error_pct
let idd_ua = -i(vddc)[50] * 1e6
print idd_ua
.endc

.end
