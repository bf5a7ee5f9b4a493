.subckt gm_cell VDD VSS INP INN OUT OUTQ ITUNE IBIAS

* TUNE MIRROR
XM13 ITUNE ITUNE VDD VDD sg13_hv_pmos w=16u l=10u ng=8 as=6.4p ad=6.4p ps=38.4u pd=38.4u ; 8 fingers of 2u x 10u, the unit of every tune copy

* TIA
XM0 tail ITUNE VDD VDD sg13_hv_pmos w=42u l=10u ng=21 as=16.8p ad=16.8p ps=100.8u pd=100.8u ; 3 I_B
XM3A oa ITUNE VDD VDD sg13_hv_pmos w=14u l=10u ng=7 as=5.6p ad=5.6p ps=33.6u pd=33.6u ; I_B = 7/8 I_tune, 98 nA at code 1023
XM3B ob ITUNE VDD VDD sg13_hv_pmos w=14u l=10u ng=7 as=5.6p ad=5.6p ps=33.6u pd=33.6u
XM1A da a sa sa sg13_hv_pmos w=40u l=10u ng=4 as=16p ad=16p ps=83.2u pd=83.2u ; weak inversion, bulk on source
XM1B db b sb sb sg13_hv_pmos w=40u l=10u ng=4 as=16p ad=16p ps=83.2u pd=83.2u
XM1C dc s tc tc sg13_hv_pmos w=40u l=10u ng=4 as=16p ad=16p ps=83.2u pd=83.2u
XRDA_1 tail rda_1 VSS rhigh w=0.5u l=672u b=0 ; RD = 1.5 R, holds the TIA gm near 1/RD at high codes
XRDA_2 rda_1 sa VSS rhigh w=0.5u l=672u b=0
XRDB_1 tail rdb_1 VSS rhigh w=0.5u l=672u b=0
XRDB_2 rdb_1 sb VSS rhigh w=0.5u l=672u b=0
XRDC_1 tail rdc_1 VSS rhigh w=0.5u l=672u b=0
XRDC_2 rdc_1 tr VSS rhigh w=0.5u l=672u b=0
XR_1 tr r_1 VSS rhigh w=0.5u l=224u b=0 ; R = 2.9 Mohm, VDS = R I_B = 0.29 V at code 1023
XR_2 r_1 r_2 VSS rhigh w=0.5u l=224u b=0
XR_3 r_2 r_3 VSS rhigh w=0.5u l=224u b=0
XR_4 r_3 tc VSS rhigh w=0.5u l=224u b=0
XM2AD da da VSS VSS sg13_hv_nmos w=4u l=10u ng=1 as=1.6p ad=1.6p ps=8.8u pd=8.8u
XM2A oa da VSS VSS sg13_hv_nmos w=4u l=10u ng=1 as=1.6p ad=1.6p ps=8.8u pd=8.8u
XM2BD db db VSS VSS sg13_hv_nmos w=4u l=10u ng=1 as=1.6p ad=1.6p ps=8.8u pd=8.8u
XM2B ob db VSS VSS sg13_hv_nmos w=4u l=10u ng=1 as=1.6p ad=1.6p ps=8.8u pd=8.8u
XM2CD dc dc VSS VSS sg13_hv_nmos w=4u l=10u ng=1 as=1.6p ad=1.6p ps=8.8u pd=8.8u ; dummy load, M1C at the VDS of M1A

* INPUT PAIR
XM1_1 a INP m1_1 VSS sg13_hv_nmos w=0.35u l=10u ng=1 as=0.14p ad=0.14p ps=1.5u pd=1.5u ; beta about 1.1 uA/V2 in triode
XM1_2 m1_1 INP m1_2 VSS sg13_hv_nmos w=0.35u l=10u ng=1 as=0.14p ad=0.14p ps=1.5u pd=1.5u
XM1_3 m1_2 INP m1_3 VSS sg13_hv_nmos w=0.35u l=10u ng=1 as=0.14p ad=0.14p ps=1.5u pd=1.5u
XM1_4 m1_3 INP s VSS sg13_hv_nmos w=0.35u l=10u ng=1 as=0.14p ad=0.14p ps=1.5u pd=1.5u
XM2_1 b INN m2_1 VSS sg13_hv_nmos w=0.35u l=10u ng=1 as=0.14p ad=0.14p ps=1.5u pd=1.5u
XM2_2 m2_1 INN m2_2 VSS sg13_hv_nmos w=0.35u l=10u ng=1 as=0.14p ad=0.14p ps=1.5u pd=1.5u
XM2_3 m2_2 INN m2_3 VSS sg13_hv_nmos w=0.35u l=10u ng=1 as=0.14p ad=0.14p ps=1.5u pd=1.5u
XM2_4 m2_3 INN s VSS sg13_hv_nmos w=0.35u l=10u ng=1 as=0.14p ad=0.14p ps=1.5u pd=1.5u

* DRAIN TIE
* With one pair device weak or off, its drain is tied to the other, regulated drain, so that
* side's loop sees a resistive drain instead of a second integrator. At balance it carries
* no current. A TIA offset adds its voltage over R_X to the output, so R_X is kept large.
XRX_1 a rx_1 VSS rhigh w=0.5u l=1544u b=0 ; R_X = 10 Mohm, largest value that settles a 0.8 V step
XRX_2 rx_1 b VSS rhigh w=0.5u l=1544u b=0

* DRAIN CLAMPS
* With one pair device off, its drain sits on the clamp at the pull-up current, about one
* threshold above s. That side's TIA input is then off and its M3 or M4 stays off, so the
* loop of that side is open instead of ringing on a drain loaded by capacitance alone.
XMKA a a s VSS sg13_hv_nmos w=0.3u l=10u ng=1 as=0.12p ad=0.12p ps=1.4u pd=1.4u ; conducts only well above the 0.3 V largest VDS
XMKB b b s VSS sg13_hv_nmos w=0.3u l=10u ng=1 as=0.12p ad=0.12p ps=1.4u pd=1.4u
XMPA_1 a ITUNE mpa_1 VDD sg13_hv_pmos w=0.3u l=10u ng=1 as=0.12p ad=0.12p ps=1.4u pd=1.4u ; I_tune / 107, about 1 % of a side
XMPA_2 mpa_1 ITUNE VDD VDD sg13_hv_pmos w=0.3u l=10u ng=1 as=0.12p ad=0.12p ps=1.4u pd=1.4u
XMPB_1 b ITUNE mpb_1 VDD sg13_hv_pmos w=0.3u l=10u ng=1 as=0.12p ad=0.12p ps=1.4u pd=1.4u
XMPB_2 mpb_1 ITUNE VDD VDD sg13_hv_pmos w=0.3u l=10u ng=1 as=0.12p ad=0.12p ps=1.4u pd=1.4u

* DRIVE AND OUTPUT DIVISION
XM3_1 c3 oa m3_1 VDD sg13_hv_pmos w=16.8u l=10u ng=56 as=6.72p ad=6.72p ps=78.4u pd=78.4u ; 56 fingers of M5's 0.3u, k_out = 1/28
XM3_2 m3_1 oa m3_2 VDD sg13_hv_pmos w=16.8u l=10u ng=56 as=6.72p ad=6.72p ps=78.4u pd=78.4u
XM3_3 m3_2 oa m3_3 VDD sg13_hv_pmos w=16.8u l=10u ng=56 as=6.72p ad=6.72p ps=78.4u pd=78.4u
XM3_4 m3_3 oa m3_4 VDD sg13_hv_pmos w=16.8u l=10u ng=56 as=6.72p ad=6.72p ps=78.4u pd=78.4u
XM3_5 m3_4 oa VDD VDD sg13_hv_pmos w=16.8u l=10u ng=56 as=6.72p ad=6.72p ps=78.4u pd=78.4u
XM4_1 c4 ob m4_1 VDD sg13_hv_pmos w=16.8u l=10u ng=56 as=6.72p ad=6.72p ps=78.4u pd=78.4u
XM4_2 m4_1 ob m4_2 VDD sg13_hv_pmos w=16.8u l=10u ng=56 as=6.72p ad=6.72p ps=78.4u pd=78.4u
XM4_3 m4_2 ob m4_3 VDD sg13_hv_pmos w=16.8u l=10u ng=56 as=6.72p ad=6.72p ps=78.4u pd=78.4u
XM4_4 m4_3 ob m4_4 VDD sg13_hv_pmos w=16.8u l=10u ng=56 as=6.72p ad=6.72p ps=78.4u pd=78.4u
XM4_5 m4_4 ob VDD VDD sg13_hv_pmos w=16.8u l=10u ng=56 as=6.72p ad=6.72p ps=78.4u pd=78.4u
XM3C a vb1 c3 VDD sg13_hv_pmos w=28u l=1u ng=28 as=11.2p ad=11.2p ps=78.4u pd=78.4u ; 28 x M7
XM4C b vb1 c4 VDD sg13_hv_pmos w=28u l=1u ng=28 as=11.2p ad=11.2p ps=78.4u pd=78.4u
XM5_1 c5 oa m5_1 VDD sg13_hv_pmos w=0.6u l=10u ng=2 as=0.24p ad=0.24p ps=2.8u pd=2.8u ; 2 fingers, 5 segments
XM5_2 m5_1 oa m5_2 VDD sg13_hv_pmos w=0.6u l=10u ng=2 as=0.24p ad=0.24p ps=2.8u pd=2.8u
XM5_3 m5_2 oa m5_3 VDD sg13_hv_pmos w=0.6u l=10u ng=2 as=0.24p ad=0.24p ps=2.8u pd=2.8u
XM5_4 m5_3 oa m5_4 VDD sg13_hv_pmos w=0.6u l=10u ng=2 as=0.24p ad=0.24p ps=2.8u pd=2.8u
XM5_5 m5_4 oa VDD VDD sg13_hv_pmos w=0.6u l=10u ng=2 as=0.24p ad=0.24p ps=2.8u pd=2.8u
XM6_1 c6 ob m6_1 VDD sg13_hv_pmos w=0.6u l=10u ng=2 as=0.24p ad=0.24p ps=2.8u pd=2.8u
XM6_2 m6_1 ob m6_2 VDD sg13_hv_pmos w=0.6u l=10u ng=2 as=0.24p ad=0.24p ps=2.8u pd=2.8u
XM6_3 m6_2 ob m6_3 VDD sg13_hv_pmos w=0.6u l=10u ng=2 as=0.24p ad=0.24p ps=2.8u pd=2.8u
XM6_4 m6_3 ob m6_4 VDD sg13_hv_pmos w=0.6u l=10u ng=2 as=0.24p ad=0.24p ps=2.8u pd=2.8u
XM6_5 m6_4 ob VDD VDD sg13_hv_pmos w=0.6u l=10u ng=2 as=0.24p ad=0.24p ps=2.8u pd=2.8u
XM5Q_1 c5q oa m5q_1 VDD sg13_hv_pmos w=0.3u l=10u ng=1 as=0.12p ad=0.12p ps=1.4u pd=1.4u ; 1 finger, 6 segments, 5/12 of M5
XM5Q_2 m5q_1 oa m5q_2 VDD sg13_hv_pmos w=0.3u l=10u ng=1 as=0.12p ad=0.12p ps=1.4u pd=1.4u
XM5Q_3 m5q_2 oa m5q_3 VDD sg13_hv_pmos w=0.3u l=10u ng=1 as=0.12p ad=0.12p ps=1.4u pd=1.4u
XM5Q_4 m5q_3 oa m5q_4 VDD sg13_hv_pmos w=0.3u l=10u ng=1 as=0.12p ad=0.12p ps=1.4u pd=1.4u
XM5Q_5 m5q_4 oa m5q_5 VDD sg13_hv_pmos w=0.3u l=10u ng=1 as=0.12p ad=0.12p ps=1.4u pd=1.4u
XM5Q_6 m5q_5 oa VDD VDD sg13_hv_pmos w=0.3u l=10u ng=1 as=0.12p ad=0.12p ps=1.4u pd=1.4u
XM6Q_1 c6q ob m6q_1 VDD sg13_hv_pmos w=0.3u l=10u ng=1 as=0.12p ad=0.12p ps=1.4u pd=1.4u
XM6Q_2 m6q_1 ob m6q_2 VDD sg13_hv_pmos w=0.3u l=10u ng=1 as=0.12p ad=0.12p ps=1.4u pd=1.4u
XM6Q_3 m6q_2 ob m6q_3 VDD sg13_hv_pmos w=0.3u l=10u ng=1 as=0.12p ad=0.12p ps=1.4u pd=1.4u
XM6Q_4 m6q_3 ob m6q_4 VDD sg13_hv_pmos w=0.3u l=10u ng=1 as=0.12p ad=0.12p ps=1.4u pd=1.4u
XM6Q_5 m6q_4 ob m6q_5 VDD sg13_hv_pmos w=0.3u l=10u ng=1 as=0.12p ad=0.12p ps=1.4u pd=1.4u
XM6Q_6 m6q_5 ob VDD VDD sg13_hv_pmos w=0.3u l=10u ng=1 as=0.12p ad=0.12p ps=1.4u pd=1.4u
XM7 OUT vb1 c5 VDD sg13_hv_pmos w=1u l=1u ng=1 as=0.4p ad=0.4p ps=2.8u pd=2.8u
XM8 f vb1 c6 VDD sg13_hv_pmos w=1u l=1u ng=1 as=0.4p ad=0.4p ps=2.8u pd=2.8u
XM7Q OUTQ vb1 c5q VDD sg13_hv_pmos w=1u l=1u ng=1 as=0.4p ad=0.4p ps=2.8u pd=2.8u
XM8Q fq vb1 c6q VDD sg13_hv_pmos w=1u l=1u ng=1 as=0.4p ad=0.4p ps=2.8u pd=2.8u

* FOLD MIRRORS
XM9_1 f9 f m9_1 VSS sg13_hv_nmos w=0.3u l=10u ng=1 as=0.12p ad=0.12p ps=1.4u pd=1.4u
XM9_2 m9_1 f m9_2 VSS sg13_hv_nmos w=0.3u l=10u ng=1 as=0.12p ad=0.12p ps=1.4u pd=1.4u
XM9_3 m9_2 f VSS VSS sg13_hv_nmos w=0.3u l=10u ng=1 as=0.12p ad=0.12p ps=1.4u pd=1.4u
XM11 f vb2 f9 VSS sg13_hv_nmos w=1u l=2u ng=1 as=0.4p ad=0.4p ps=2.8u pd=2.8u
XM10_1 f10 f m10_1 VSS sg13_hv_nmos w=0.3u l=10u ng=1 as=0.12p ad=0.12p ps=1.4u pd=1.4u
XM10_2 m10_1 f m10_2 VSS sg13_hv_nmos w=0.3u l=10u ng=1 as=0.12p ad=0.12p ps=1.4u pd=1.4u
XM10_3 m10_2 f VSS VSS sg13_hv_nmos w=0.3u l=10u ng=1 as=0.12p ad=0.12p ps=1.4u pd=1.4u
XM12 OUT vb2 f10 VSS sg13_hv_nmos w=1u l=2u ng=1 as=0.4p ad=0.4p ps=2.8u pd=2.8u
XM9Q_1 f9q fq m9q_1 VSS sg13_hv_nmos w=0.3u l=10u ng=1 as=0.12p ad=0.12p ps=1.4u pd=1.4u
XM9Q_2 m9q_1 fq m9q_2 VSS sg13_hv_nmos w=0.3u l=10u ng=1 as=0.12p ad=0.12p ps=1.4u pd=1.4u
XM9Q_3 m9q_2 fq VSS VSS sg13_hv_nmos w=0.3u l=10u ng=1 as=0.12p ad=0.12p ps=1.4u pd=1.4u
XM11Q fq vb2 f9q VSS sg13_hv_nmos w=1u l=2u ng=1 as=0.4p ad=0.4p ps=2.8u pd=2.8u
XM10Q_1 f10q fq m10q_1 VSS sg13_hv_nmos w=0.3u l=10u ng=1 as=0.12p ad=0.12p ps=1.4u pd=1.4u
XM10Q_2 m10q_1 fq m10q_2 VSS sg13_hv_nmos w=0.3u l=10u ng=1 as=0.12p ad=0.12p ps=1.4u pd=1.4u
XM10Q_3 m10q_2 fq VSS VSS sg13_hv_nmos w=0.3u l=10u ng=1 as=0.12p ad=0.12p ps=1.4u pd=1.4u
XM12Q OUTQ vb2 f10q VSS sg13_hv_nmos w=1u l=2u ng=1 as=0.4p ad=0.4p ps=2.8u pd=2.8u

* WAKE-UP
* The gate of XMSC is held one XMSD gate voltage above VSS, so it conducts only while s is
* near VSS, below the input common-mode floor. Its current, mirrored 1:1, is drawn from oa
* and ob and turns M3 and M4 on until s rises. The pull fades exponentially as s rises, so it
* has no switching node for Newton to trip on and is negligible anywhere in the live range.
XMSG vg ITUNE VDD VDD sg13_hv_pmos w=0.3u l=10u ng=1 as=0.12p ad=0.12p ps=1.4u pd=1.4u ; I_tune / 53
XMSD vg vg VSS VSS sg13_hv_nmos w=1u l=10u ng=1 as=0.4p ad=0.4p ps=2.8u pd=2.8u
XMSC h vg s VSS sg13_hv_nmos w=20u l=10u ng=2 as=8p ad=8p ps=41.6u pd=41.6u ; 20 times XMSD, 0.38 I_tune with s at VSS
XMHD h h VDD VDD sg13_hv_pmos w=0.3u l=10u ng=1 as=0.12p ad=0.12p ps=1.4u pd=1.4u
XMHM wk h VDD VDD sg13_hv_pmos w=0.3u l=10u ng=1 as=0.12p ad=0.12p ps=1.4u pd=1.4u
XMWD wk wk VSS VSS sg13_hv_nmos w=0.3u l=10u ng=1 as=0.12p ad=0.12p ps=1.4u pd=1.4u
XMWA oa wk VSS VSS sg13_hv_nmos w=0.3u l=10u ng=1 as=0.12p ad=0.12p ps=1.4u pd=1.4u
XMWB ob wk VSS VSS sg13_hv_nmos w=0.3u l=10u ng=1 as=0.12p ad=0.12p ps=1.4u pd=1.4u

* TAIL SINK
XM29 s t40 VSS VSS sg13_hv_nmos w=20u l=4u ng=2 as=8p ad=8p ps=41.6u pd=41.6u ; two fingers of M40, I0 = 2 (I21 - I22)
XM40 t40 t40 VSS VSS sg13_hv_nmos w=10u l=4u ng=1 as=4p ad=4p ps=20.8u pd=20.8u

* I0 GENERATOR
XM31 g21 ITUNE VDD VDD sg13_hv_pmos w=8u l=10u ng=4 as=3.2p ad=3.2p ps=19.2u pd=19.2u ; I_R1 = I_tune / 2
XR1_1 g21 r1_1 VSS rhigh w=0.5u l=224u b=0 ; R1 = 7/4 R, so I_R1 R1 = VDS
XR1_2 r1_1 r1_2 VSS rhigh w=0.5u l=224u b=0
XR1_3 r1_2 r1_3 VSS rhigh w=0.5u l=224u b=0
XR1_4 r1_3 r1_4 VSS rhigh w=0.5u l=224u b=0
XR1_5 r1_4 r1_5 VSS rhigh w=0.5u l=224u b=0
XR1_6 r1_5 r1_6 VSS rhigh w=0.5u l=224u b=0
XR1_7 r1_6 v0 VSS rhigh w=0.5u l=224u b=0
XM21_1 d21 g21 m21_1 VSS sg13_hv_nmos w=0.35u l=10u ng=1 as=0.14p ad=0.14p ps=1.5u pd=1.5u ; replica of M1
XM21_2 m21_1 g21 m21_2 VSS sg13_hv_nmos w=0.35u l=10u ng=1 as=0.14p ad=0.14p ps=1.5u pd=1.5u
XM21_3 m21_2 g21 m21_3 VSS sg13_hv_nmos w=0.35u l=10u ng=1 as=0.14p ad=0.14p ps=1.5u pd=1.5u
XM21_4 m21_3 g21 VSS VSS sg13_hv_nmos w=0.35u l=10u ng=1 as=0.14p ad=0.14p ps=1.5u pd=1.5u
XM22_1 d22 v0 m22_1 VSS sg13_hv_nmos w=0.35u l=10u ng=1 as=0.14p ad=0.14p ps=1.5u pd=1.5u ; replica of M1
XM22_2 m22_1 v0 m22_2 VSS sg13_hv_nmos w=0.35u l=10u ng=1 as=0.14p ad=0.14p ps=1.5u pd=1.5u
XM22_3 m22_2 v0 m22_3 VSS sg13_hv_nmos w=0.35u l=10u ng=1 as=0.14p ad=0.14p ps=1.5u pd=1.5u
XM22_4 m22_3 v0 VSS VSS sg13_hv_nmos w=0.35u l=10u ng=1 as=0.14p ad=0.14p ps=1.5u pd=1.5u
XM21C n vcn d21 VSS sg13_hv_nmos w=10u l=2u ng=1 as=4p ad=4p ps=20.8u pd=20.8u ; equal drain voltages for M21 and M22
XM22C q22 vcn d22 VSS sg13_hv_nmos w=10u l=2u ng=1 as=4p ad=4p ps=20.8u pd=20.8u
XM23 k22 k22 VDD VDD sg13_hv_pmos w=4u l=10u ng=1 as=1.6p ad=1.6p ps=8.8u pd=8.8u
XM24 q22 q22 k22 VDD sg13_hv_pmos w=4u l=10u ng=1 as=1.6p ad=1.6p ps=8.8u pd=8.8u
XM25 k25 k22 VDD VDD sg13_hv_pmos w=4u l=10u ng=1 as=1.6p ad=1.6p ps=8.8u pd=8.8u
XM26 n q22 k25 VDD sg13_hv_pmos w=4u l=10u ng=1 as=1.6p ad=1.6p ps=8.8u pd=8.8u
XM37 k37 k37 VDD VDD sg13_hv_pmos w=2u l=10u ng=1 as=0.8p ad=0.8p ps=4.8u pd=4.8u
XM38 n n k37 VDD sg13_hv_pmos w=2u l=10u ng=1 as=0.8p ad=0.8p ps=4.8u pd=4.8u
XM27 k27 k37 VDD VDD sg13_hv_pmos w=2u l=10u ng=1 as=0.8p ad=0.8p ps=4.8u pd=4.8u
XM28 t40 n k27 VDD sg13_hv_pmos w=2u l=10u ng=1 as=0.8p ad=0.8p ps=4.8u pd=4.8u

* WILSON
XMB0 IBIAS IBIAS VDD VDD sg13_hv_pmos w=4u l=10u ng=2 as=1.6p ad=1.6p ps=9.6u pd=9.6u ; IBIAS diode, 50 nA
XMB1 x IBIAS VDD VDD sg13_hv_pmos w=8u l=10u ng=4 as=3.2p ad=3.2p ps=19.2u pd=19.2u ; 100 nA, above the largest I_R1
XM34_1 x v0 m34_1 VSS sg13_hv_nmos w=0.35u l=10u ng=1 as=0.14p ad=0.14p ps=1.5u pd=1.5u
XM34_2 m34_1 v0 m34_2 VSS sg13_hv_nmos w=0.35u l=10u ng=1 as=0.14p ad=0.14p ps=1.5u pd=1.5u
XM34_3 m34_2 v0 VSS VSS sg13_hv_nmos w=0.35u l=10u ng=1 as=0.14p ad=0.14p ps=1.5u pd=1.5u
XM36 VDD x v0 VSS sg13_hv_nmos w=2u l=2u ng=1 as=0.8p ad=0.8p ps=4.8u pd=4.8u
XM35_1 v0 v0 m35_1 VSS sg13_hv_nmos w=0.35u l=10u ng=1 as=0.14p ad=0.14p ps=1.5u pd=1.5u ; 3 of the 4 M22 segments
XM35_2 m35_1 v0 m35_2 VSS sg13_hv_nmos w=0.35u l=10u ng=1 as=0.14p ad=0.14p ps=1.5u pd=1.5u
XM35_3 m35_2 v0 VSS VSS sg13_hv_nmos w=0.35u l=10u ng=1 as=0.14p ad=0.14p ps=1.5u pd=1.5u

* CASCODE BIAS
XMB4 vcn IBIAS VDD VDD sg13_hv_pmos w=2u l=10u ng=1 as=0.8p ad=0.8p ps=4.8u pd=4.8u ; 25 nA
XMB5 vcn vcn vb2 VSS sg13_hv_nmos w=4u l=4u ng=1 as=1.6p ad=1.6p ps=8.8u pd=8.8u ; one VGS above vb2 for the replica cascodes
XMB6_1 vb2 vb2 mb6_1 VSS sg13_hv_nmos w=0.3u l=10u ng=1 as=0.12p ad=0.12p ps=1.4u pd=1.4u
XMB6_2 mb6_1 vb2 mb6_2 VSS sg13_hv_nmos w=0.3u l=10u ng=1 as=0.12p ad=0.12p ps=1.4u pd=1.4u
XMB6_3 mb6_2 vb2 mb6_3 VSS sg13_hv_nmos w=0.3u l=10u ng=1 as=0.12p ad=0.12p ps=1.4u pd=1.4u
XMB6_4 mb6_3 vb2 VSS VSS sg13_hv_nmos w=0.3u l=10u ng=1 as=0.12p ad=0.12p ps=1.4u pd=1.4u
XMB7_1 vb1 vb2 mb7_1 VSS sg13_hv_nmos w=0.3u l=10u ng=1 as=0.12p ad=0.12p ps=1.4u pd=1.4u
XMB7_2 mb7_1 vb2 mb7_2 VSS sg13_hv_nmos w=0.3u l=10u ng=1 as=0.12p ad=0.12p ps=1.4u pd=1.4u
XMB7_3 mb7_2 vb2 mb7_3 VSS sg13_hv_nmos w=0.3u l=10u ng=1 as=0.12p ad=0.12p ps=1.4u pd=1.4u
XMB7_4 mb7_3 vb2 VSS VSS sg13_hv_nmos w=0.3u l=10u ng=1 as=0.12p ad=0.12p ps=1.4u pd=1.4u
XMB3_1 vb1 vb1 mb3_1 VDD sg13_hv_pmos w=0.5u l=10u ng=1 as=0.2p ad=0.2p ps=1.8u pd=1.8u
XMB3_2 mb3_1 vb1 mb3_2 VDD sg13_hv_pmos w=0.5u l=10u ng=1 as=0.2p ad=0.2p ps=1.8u pd=1.8u
XMB3_3 mb3_2 vb1 mb3_3 VDD sg13_hv_pmos w=0.5u l=10u ng=1 as=0.2p ad=0.2p ps=1.8u pd=1.8u
XMB3_4 mb3_3 vb1 VDD VDD sg13_hv_pmos w=0.5u l=10u ng=1 as=0.2p ad=0.2p ps=1.8u pd=1.8u

* COMPENSATION
XCA oa VDD cap_cmim w=20u l=20u ; 0.6 pF with the M3 gates, dominant pole of the differential loop
XCB ob VDD cap_cmim w=20u l=20u
* The tail node moves only in common mode. Its 15 pF makes the a, b, s cluster the dominant
* pole of the common-mode loop, which otherwise has two integrating nodes (oa/ob and s).
XCS s VSS cap_cmim w=100u l=100u
.ends gm_cell
