test-mode logic in d_cosim with the comparator and shifters on a bench ramp

* SUPPLIES
Vdd vdd 0 {vdd}
Vddd vddd 0 {vddd}
Vcm vcm_src 0 2.1
Rcm vcm_src vcm 1k
Vin vin_src 0 2.4
Rin vin_src vin 1k

* LOGIC
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/benches/cosim/ctrl.inc
.model anntune_ctrl_vvp d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/anntune_ctrl_cosim.vvp"]

* The clock stays digital, so its edges cost the analog solver no steps.
Vclk_rate clk_rate 0 1
Aclk clk_rate clk clock_100k
.model clock_100k d_osc cntl_array=[0 1] freq_array=[100k 100k] duty_cycle=0.5

* PINS
Vrst rst_src 0 PWL(0 0 5u 0 5.1u {vddd})
Rrst rst_src rst_n 1k
Vtest test_src 0 PWL(0 0 20u 0 20.1u {vddd})
Rtest test_src test 1k
Vstart start_src 0 PWL(0 0 100u 0 100.1u {vddd} 150u {vddd} 150.1u 0)
Rstart start_src start 1k

* code 512, DIV4 low
Vhigh code_high 0 {vddd}
Rcode9 code_high code9 10k
Rcode0 code0 0 10k
Rcode1 code1 0 10k
Rcode2 code2 0 10k
Rcode3 code3 0 10k
Rcode4 code4 0 10k
Rcode5 code5 0 10k
Rcode6 code6 0 10k
Rcode7 code7 0 10k
Rcode8 code8 0 10k
Rdiv4 div4_pin 0 10k

Rready code_high ready 10k
Xctrl vddd 0 clk rst_n test start code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 div4_pin comp_lv
+ ready t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 b0 b1 b2 b3 b4 b5 div4 hold ph tm cen
+ count0 count1 count2 count3 count4 count5 count6 count7 count8 count9 count10 count11 count12 count13
+ done ovf err ctrl_cosim

* SHIFTERS
Xup_hold vdd vddd 0 hold hold_hv holdb_hv level_up
Xup_ph vdd vddd 0 ph ph_hv phb_hv level_up
Xup_tm vdd vddd 0 tm tm_hv tmb_hv level_up
Xup_cen vdd vddd 0 cen en_hv enb_hv level_up
Xdown vddd 0 comp_out comp_lv level_down

* RAMP NODE
* Y stands in for G2's output on C2. The bench source is 5.86 nS, one gm_cell at
* code 512, steered by PH as the test switches steer G2's inputs.
XC2 y 0 cap_cmim w=115.47u l=115.47u
Bg2 0 y I = 5.86n * (v(vin) - v(vcm)) * (1 - 2 * v(ph_hv) / v(vdd))

* TEST SWITCHES
Xhold y hold_to hold_hv holdb_hv vdd 0 tgate
Xhold_cm hold_to vcm phb_hv ph_hv vdd 0 tgate
Xhold_in hold_to vin ph_hv phb_hv vdd 0 tgate
Xref_in ref vin phb_hv ph_hv vdd 0 tgate
Xref_cm ref vcm ph_hv phb_hv vdd 0 tgate
Cw_ref ref 0 10f  $ comparator input wiring
Cw_hold hold_to 0 5f  $ switch wiring

* COMPARATOR
Iref vdd nref 50n
XMref nref nref 0 0 sg13_hv_nmos w=1u l=4u ng=1 as=0.4p ad=0.4p ps=2.8u pd=2.8u
XMsink ibias nref 0 0 sg13_hv_nmos w=1u l=4u ng=1 as=0.4p ad=0.4p ps=2.8u pd=2.8u
Xcomp vdd 0 y ref comp_out en_hv enb_hv ibias comparator

.control
set num_threads=1
save v(y) v(ref) v(hold_hv) v(ph_hv) v(comp_out)
tran 1u 20m 0 1u

* ramp lengths seen on the analog nodes
meas tran t_release1 when v(hold_hv)=1.65 fall=1
meas tran t_trip1 when v(y)=v(ref) rise=1 from=t_release1
meas tran t_release2 when v(hold_hv)=1.65 fall=2
meas tran t_trip2 when v(y)=v(ref) fall=1 from=t_release2
let ramp1_ms = (t_trip1 - t_release1) * 1e3
let ramp2_ms = (t_trip2 - t_release2) * 1e3
let count_expected = (t_trip1 - t_release1 + t_trip2 - t_release2) * 100e3

* status read from the digital nodes
let count = 0
let weight = 1
foreach bit count0 count1 count2 count3 count4 count5 count6 count7 count8 count9 count10 count11 count12 count13
  let trace = $bit
  let count = count + weight * trace[length(trace) - 1]
  let weight = weight * 2
end
let trace = done
let done_flag = trace[length(trace) - 1]
let trace = err
let err_flag = trace[length(trace) - 1]
let trace = ovf
let ovf_flag = trace[length(trace) - 1]
echo "count = $&count"
echo "count_expected = $&count_expected"
echo "done = $&done_flag"
echo "err = $&err_flag"
echo "ovf = $&ovf_flag"
print ramp1_ms ramp2_ms
.endc
.end
