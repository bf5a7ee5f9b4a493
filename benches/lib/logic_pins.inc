* LOGIC
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/benches/cosim/ctrl.inc

* The clock stays digital, so its edges cost the analog solver no steps.
Vclk_rate clk_rate 0 1
Aclk clk_rate clk clock_100k
.model clock_100k d_osc cntl_array=[0 1] freq_array=[100k 100k] duty_cycle=0.5

Xctrl vddd 0 clk rst_n test start code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 div4_pin cmpo
+ ready t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 b0 b1 b2 b3 b4 b5 div4 hold ph tm cen
+ count0 count1 count2 count3 count4 count5 count6 count7 count8 count9 count10 count11 count12 count13
+ done ovf err ctrl_cosim
