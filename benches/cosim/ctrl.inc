* Nodes: VDDD VSS, CLK (digital), RST_N TEST START CODE0..9 DIV4 COMP and READY in at VDDD levels,
* T0..14 B0..5 DIV4_OUT HOLD PH TM CEN out at VDDD levels, COUNT0..13 DONE OVF ERR (digital)
* Needs build/cosim/anntune_ctrl_cosim.vvp and the model line anntune_ctrl_vvp in the deck.
.subckt ctrl_cosim VDDD VSS CLK RST_N TEST START
+ CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 CODE6 CODE7 CODE8 CODE9 DIV4 COMP READY T0
+ T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12
+ T13 T14 B0 B1 B2 B3 B4 B5 DIV4_OUT HOLD PH TM CEN
+ COUNT0 COUNT1 COUNT2 COUNT3 COUNT4 COUNT5 COUNT6 COUNT7 COUNT8 COUNT9 COUNT10 COUNT11
+ COUNT12 COUNT13 DONE OVF ERR

* INPUT BRIDGES
* Both thresholds sit at VDDD/2, so a slow edge never reads as unknown.
Ain [RST_N TEST START COMP READY CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 CODE6 CODE7 CODE8 CODE9 DIV4]
+ [d_rst_n d_test d_start d_comp d_ready d_code0 d_code1 d_code2 d_code3 d_code4 d_code5 d_code6 d_code7 d_code8 d_code9
+ d_div4] ctrl_adc
.model ctrl_adc adc_bridge in_low={vddd/2} in_high={vddd/2}

* LOGIC
* d_cosim takes the output ports in order in one list, each from its top bit down.
Actrl [d_div4 CLK d_ready d_rst_n d_test d_start d_comp d_code9 d_code8 d_code7 d_code6 d_code5 d_code4 d_code3 d_code2 d_code1
+ d_code0]
+ [d_div4_out d_cen d_tm d_ph d_hold d_b5 d_b4 d_b3 d_b2 d_b1 d_b0 d_t14 d_t13 d_t12
+ d_t11 d_t10 d_t9 d_t8 d_t7 d_t6 d_t5 d_t4 d_t3 d_t2 d_t1 d_t0
+ ERR OVF DONE COUNT13 COUNT12 COUNT11 COUNT10 COUNT9 COUNT8 COUNT7 COUNT6 COUNT5 COUNT4 COUNT3 COUNT2 COUNT1 COUNT0] anntune_ctrl_vvp

* OUTPUT BRIDGES AND BUFFERS
Aout [d_t0 d_t1 d_t2 d_t3 d_t4 d_t5 d_t6 d_t7 d_t8 d_t9 d_t10 d_t11 d_t12 d_t13 d_t14 d_b0 d_b1 d_b2 d_b3 d_b4 d_b5 d_div4_out
+ d_hold d_ph d_tm d_cen]
+ [a_t0 a_t1 a_t2 a_t3 a_t4 a_t5 a_t6 a_t7 a_t8 a_t9 a_t10 a_t11 a_t12 a_t13 a_t14 a_b0 a_b1 a_b2 a_b3 a_b4 a_b5 a_div4_out
+ a_hold a_ph a_tm a_cen] ctrl_dac
.model ctrl_dac dac_bridge out_low=0 out_high={vddd} t_rise=20n t_fall=20n
Xbuf_t0 T0 a_t0 VDDD VSS sg13g2_buf_1
Xbuf_t1 T1 a_t1 VDDD VSS sg13g2_buf_1
Xbuf_t2 T2 a_t2 VDDD VSS sg13g2_buf_1
Xbuf_t3 T3 a_t3 VDDD VSS sg13g2_buf_1
Xbuf_t4 T4 a_t4 VDDD VSS sg13g2_buf_1
Xbuf_t5 T5 a_t5 VDDD VSS sg13g2_buf_1
Xbuf_t6 T6 a_t6 VDDD VSS sg13g2_buf_1
Xbuf_t7 T7 a_t7 VDDD VSS sg13g2_buf_1
Xbuf_t8 T8 a_t8 VDDD VSS sg13g2_buf_1
Xbuf_t9 T9 a_t9 VDDD VSS sg13g2_buf_1
Xbuf_t10 T10 a_t10 VDDD VSS sg13g2_buf_1
Xbuf_t11 T11 a_t11 VDDD VSS sg13g2_buf_1
Xbuf_t12 T12 a_t12 VDDD VSS sg13g2_buf_1
Xbuf_t13 T13 a_t13 VDDD VSS sg13g2_buf_1
Xbuf_t14 T14 a_t14 VDDD VSS sg13g2_buf_1
Xbuf_b0 B0 a_b0 VDDD VSS sg13g2_buf_1
Xbuf_b1 B1 a_b1 VDDD VSS sg13g2_buf_1
Xbuf_b2 B2 a_b2 VDDD VSS sg13g2_buf_1
Xbuf_b3 B3 a_b3 VDDD VSS sg13g2_buf_1
Xbuf_b4 B4 a_b4 VDDD VSS sg13g2_buf_1
Xbuf_b5 B5 a_b5 VDDD VSS sg13g2_buf_1
Xbuf_div4 DIV4_OUT a_div4_out VDDD VSS sg13g2_buf_1
Xbuf_hold HOLD a_hold VDDD VSS sg13g2_buf_1
Xbuf_ph PH a_ph VDDD VSS sg13g2_buf_1
Xbuf_tm TM a_tm VDDD VSS sg13g2_buf_1
Xbuf_cen CEN a_cen VDDD VSS sg13g2_buf_1
Cw_t0 T0 VSS 5f  $ route to the analog top
Cw_t1 T1 VSS 5f  $ route to the analog top
Cw_t2 T2 VSS 5f  $ route to the analog top
Cw_t3 T3 VSS 5f  $ route to the analog top
Cw_t4 T4 VSS 5f  $ route to the analog top
Cw_t5 T5 VSS 5f  $ route to the analog top
Cw_t6 T6 VSS 5f  $ route to the analog top
Cw_t7 T7 VSS 5f  $ route to the analog top
Cw_t8 T8 VSS 5f  $ route to the analog top
Cw_t9 T9 VSS 5f  $ route to the analog top
Cw_t10 T10 VSS 5f  $ route to the analog top
Cw_t11 T11 VSS 5f  $ route to the analog top
Cw_t12 T12 VSS 5f  $ route to the analog top
Cw_t13 T13 VSS 5f  $ route to the analog top
Cw_t14 T14 VSS 5f  $ route to the analog top
Cw_b0 B0 VSS 5f  $ route to the analog top
Cw_b1 B1 VSS 5f  $ route to the analog top
Cw_b2 B2 VSS 5f  $ route to the analog top
Cw_b3 B3 VSS 5f  $ route to the analog top
Cw_b4 B4 VSS 5f  $ route to the analog top
Cw_b5 B5 VSS 5f  $ route to the analog top
Cw_div4 DIV4_OUT VSS 5f  $ route to the analog top
Cw_hold HOLD VSS 5f  $ route to the analog top
Cw_ph PH VSS 5f  $ route to the analog top
Cw_tm TM VSS 5f  $ route to the analog top
Cw_cen CEN VSS 5f  $ route to the analog top
.ends ctrl_cosim
