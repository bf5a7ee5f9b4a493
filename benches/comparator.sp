comparator delay and supply current on a 300 V/s ramp

* SUPPLIES
Vdd vdd 0 {vdd}
Vddd vddd 0 {vddd}

* ENABLE THROUGH THE LEVEL SHIFTER
Ven en_lv 0 PWL(0 0 200u 0 200.1u {vddd})
Ren en_lv en_in 1k
Xup vdd vddd 0 en_in en enb level_up

* BIAS SINK
* A kit nMOS mirror stands in for bias_gen, so the pin can float when the switch opens.
Iref vdd nref 50n
XMref nref nref 0 0 sg13_hv_nmos w=1u l=4u ng=1 as=0.4p ad=0.4p ps=2.8u pd=2.8u
XMsink ibias nref 0 0 sg13_hv_nmos w=1u l=4u ng=1 as=0.4p ad=0.4p ps=2.8u pd=2.8u

* INPUTS
* INP ramps up through 2.4 V at 300 V/s, then back down.
Vinp inp_src 0 PWL(0 2.38 500u 2.38 633.333u 2.42 700u 2.42 833.333u 2.38)
Rinp inp_src inp 10k
Cinp inp 0 1p
Vinn inn_src 0 2.4
Rinn inn_src inn 10k
Cinn inn 0 1p

* DUT AND LOAD
Vmeas vdd vdd_dut 0
Xdut vdd_dut 0 inp inn out en enb ibias comparator
Xdown vddd 0 out out_lv level_down
Ehalf half 0 vdd 0 0.5

.control
set num_threads=1
save v(inp) v(inn) v(out) v(out_lv) v(half) i(Vmeas)
tran 0.05u 900u 0 0.2u

meas tran idd_off avg i(Vmeas) from=100u to=190u
meas tran idd_on avg i(Vmeas) from=400u to=490u
meas tran t_in_rise when v(inp)=v(inn) rise=1
meas tran t_out_rise when v(out)=v(half) rise=1
meas tran t_in_fall when v(inp)=v(inn) fall=1
meas tran t_out_fall when v(out)=v(half) fall=1
meas tran out_lv_high find v(out_lv) at=650u

let delay_rise_us = (t_out_rise - t_in_rise) * 1e6
let delay_fall_us = (t_out_fall - t_in_fall) * 1e6
let delay_us = max(delay_rise_us, delay_fall_us)
let idd_on_ua = idd_on * 1e6
let idd_off_na = idd_off * 1e9
let out_lv_v = out_lv_high
print delay_rise_us delay_fall_us delay_us idd_on_ua idd_off_na out_lv_v
.endc
.end
