.subckt gm_cell VDD VSS INP INN OUT OUTQ ITUNE IBIAS DIV4H DIV4B

* TUNE MIRROR
XM13 ITUNE ITUNE VDD VDD sg13_hv_pmos w=16u l=10u ng=8 as=6.4p ad=6.4p ps=38.4u pd=38.4u ; 8 fingers of 2u x 10u, the unit of every tune copy

* TIA
* M0, M3A and M3B are cascoded to one drain voltage, so the tail is exactly 3 I_B and M1C
* gets the I_B that M1A and M1B do not take. At code 16 an error of 0.3 % between the
* branch currents is already 0.1 mV of VDS.
XM0_1 t0 ITUNE m0_1 VDD sg13_hv_pmos w=84u l=10u ng=42 as=33.6p ad=33.6p ps=201.6u pd=201.6u ; 3 I_B, built as XM3A
XM0_2 m0_1 ITUNE VDD VDD sg13_hv_pmos w=84u l=10u ng=42 as=33.6p ad=33.6p ps=201.6u pd=201.6u
XM0C tail vb1 t0 VDD sg13_hv_pmos w=12u l=2u ng=6 as=4.8p ad=4.8p ps=28.8u pd=28.8u
XM3A_1 t3a ITUNE m3a_1 VDD sg13_hv_pmos w=28u l=10u ng=14 as=11.2p ad=11.2p ps=67.2u pd=67.2u ; I_B = 7/8 I_tune, two 14u x 10u in parallel by two in series, 560 um2
XM3A_2 m3a_1 ITUNE VDD VDD sg13_hv_pmos w=28u l=10u ng=14 as=11.2p ad=11.2p ps=67.2u pd=67.2u
XM3AC oa vb1 t3a VDD sg13_hv_pmos w=4u l=2u ng=2 as=1.6p ad=1.6p ps=9.6u pd=9.6u ; same current density as XM0C
XM3B_1 t3b ITUNE m3b_1 VDD sg13_hv_pmos w=28u l=10u ng=14 as=11.2p ad=11.2p ps=67.2u pd=67.2u
XM3B_2 m3b_1 ITUNE VDD VDD sg13_hv_pmos w=28u l=10u ng=14 as=11.2p ad=11.2p ps=67.2u pd=67.2u
XM3BC ob vb1 t3b VDD sg13_hv_pmos w=4u l=2u ng=2 as=1.6p ad=1.6p ps=9.6u pd=9.6u
XM1A da a sa sa sg13_hv_pmos w=40u l=10u ng=4 as=16p ad=16p ps=83.2u pd=83.2u ; weak inversion, bulk on source
XM1B db b sb sb sg13_hv_pmos w=40u l=10u ng=4 as=16p ad=16p ps=83.2u pd=83.2u
XM1C dc s tc tc sg13_hv_pmos w=40u l=10u ng=4 as=16p ad=16p ps=83.2u pd=83.2u
XRDA_1 tail rda_1 VSS rhigh w=0.5u l=224u b=0 ; RD = R / 2, R / 4 left 39 degrees of differential margin at code 1023
XRDA_2 rda_1 sa VSS rhigh w=0.5u l=224u b=0
XRDB_1 tail rdb_1 VSS rhigh w=0.5u l=224u b=0
XRDB_2 rdb_1 sb VSS rhigh w=0.5u l=224u b=0
XRDC_1 tail rdc_1 VSS rhigh w=0.5u l=224u b=0
XRDC_2 rdc_1 tr VSS rhigh w=0.5u l=224u b=0
XR_1 tr r_1 VSS rhigh w=0.5u l=224u b=0 ; R = 2.9 Mohm, VDS = R I_B = 0.29 V at code 1023
XR_2 r_1 r_2 VSS rhigh w=0.5u l=224u b=0
XR_3 r_2 r_3 VSS rhigh w=0.5u l=224u b=0
XR_4 r_3 tc VSS rhigh w=0.5u l=224u b=0

* TIA MIRRORS
* Cascoded, so M2A sits at the drain voltage of M2AD. The cascode gates take dc, the drain of
* M1C, whose weak diode puts them about 3 UT above the mirror's VGS at every code.
* XM2AL and XM2BL only drop one VGS. With the whole of oa across the cascode, avalanche
* current in it took 0.3 % of I_B at code 16, which gave 0.4 mV of VDS.
XM2AL oa oa la VSS sg13_hv_nmos w=1u l=10u ng=1 as=0.4p ad=0.4p ps=2.8u pd=2.8u
XM2AC la dc xa VSS sg13_hv_nmos w=4u l=10u ng=1 as=1.6p ad=1.6p ps=8.8u pd=8.8u
XM2A xa da VSS VSS sg13_hv_nmos w=100u l=10u ng=10 as=40p ad=40p ps=208u pd=208u ; 1000 um2, 0.22 mV of Vt sigma
XM2ADC da dc xad VSS sg13_hv_nmos w=4u l=10u ng=1 as=1.6p ad=1.6p ps=8.8u pd=8.8u
XM2AD xad da VSS VSS sg13_hv_nmos w=100u l=10u ng=10 as=40p ad=40p ps=208u pd=208u
XM2BL ob ob lb VSS sg13_hv_nmos w=1u l=10u ng=1 as=0.4p ad=0.4p ps=2.8u pd=2.8u
XM2BC lb dc xb VSS sg13_hv_nmos w=4u l=10u ng=1 as=1.6p ad=1.6p ps=8.8u pd=8.8u
XM2B xb db VSS VSS sg13_hv_nmos w=100u l=10u ng=10 as=40p ad=40p ps=208u pd=208u
XM2BDC db dc xbd VSS sg13_hv_nmos w=4u l=10u ng=1 as=1.6p ad=1.6p ps=8.8u pd=8.8u
XM2BD xbd db VSS VSS sg13_hv_nmos w=100u l=10u ng=10 as=40p ad=40p ps=208u pd=208u
XM2CD_1 dc dc m2cd_1 VSS sg13_hv_nmos w=0.3u l=7.5u ng=1 as=0.12p ad=0.12p ps=1.4u pd=1.4u ; 0.3u x 15u in two segments, 1/20 of a cascode, cascode bias
XM2CD_2 m2cd_1 dc VSS VSS sg13_hv_nmos w=0.3u l=7.5u ng=1 as=0.12p ad=0.12p ps=1.4u pd=1.4u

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
* It must carry DC. With the tie through a series cap the cell could stay after overload
* with one drain on its clamp, and pMOS that conduct only at large |a - b| did not stop
* the limit cycle.
XRX_1 a rx_1 VSS rhigh w=0.5u l=1544u b=0 ; R_X = 20 Mohm, 40 Mohm still rang 1.1 mV p-p after a 0.8 V step
XRX_2 rx_1 rx_2 VSS rhigh w=0.5u l=1544u b=0
XRX_3 rx_2 rx_3 VSS rhigh w=0.5u l=1544u b=0
XRX_4 rx_3 b VSS rhigh w=0.5u l=1544u b=0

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
XM3_1 c3 oa m3_1 VDD sg13_hv_pmos w=15u l=10u ng=50 as=6p ad=6p ps=70u pd=70u ; 50 fingers of 0.3u: M5 and M6 copy 1/25 and 14/25 of it
XM3_2 m3_1 oa m3_2 VDD sg13_hv_pmos w=15u l=10u ng=50 as=6p ad=6p ps=70u pd=70u
XM3_3 m3_2 oa m3_3 VDD sg13_hv_pmos w=15u l=10u ng=50 as=6p ad=6p ps=70u pd=70u
XM3_4 m3_3 oa m3_4 VDD sg13_hv_pmos w=15u l=10u ng=50 as=6p ad=6p ps=70u pd=70u
XM3_5 m3_4 oa VDD VDD sg13_hv_pmos w=15u l=10u ng=50 as=6p ad=6p ps=70u pd=70u
XM4_1 c4 ob m4_1 VDD sg13_hv_pmos w=15u l=10u ng=50 as=6p ad=6p ps=70u pd=70u
XM4_2 m4_1 ob m4_2 VDD sg13_hv_pmos w=15u l=10u ng=50 as=6p ad=6p ps=70u pd=70u
XM4_3 m4_2 ob m4_3 VDD sg13_hv_pmos w=15u l=10u ng=50 as=6p ad=6p ps=70u pd=70u
XM4_4 m4_3 ob m4_4 VDD sg13_hv_pmos w=15u l=10u ng=50 as=6p ad=6p ps=70u pd=70u
XM4_5 m4_4 ob VDD VDD sg13_hv_pmos w=15u l=10u ng=50 as=6p ad=6p ps=70u pd=70u
XM3C a vb1 c3 VDD sg13_hv_pmos w=28u l=1u ng=28 as=11.2p ad=11.2p ps=78.4u pd=78.4u ; carries the pair side current
XM4C b vb1 c4 VDD sg13_hv_pmos w=28u l=1u ng=28 as=11.2p ad=11.2p ps=78.4u pd=78.4u

* OUTPUT COPIES
XM5_1 c5 oa m5_1 VDD sg13_hv_pmos w=1.2u l=10u ng=4 as=0.48p ad=0.48p ps=5.6u pd=5.6u ; k_out = 1/25 in M3's 0.3u fingers, L = 100u, longer adds transit lag
XM5_2 m5_1 oa m5_2 VDD sg13_hv_pmos w=1.2u l=10u ng=4 as=0.48p ad=0.48p ps=5.6u pd=5.6u
XM5_3 m5_2 oa m5_3 VDD sg13_hv_pmos w=1.2u l=10u ng=4 as=0.48p ad=0.48p ps=5.6u pd=5.6u
XM5_4 m5_3 oa m5_4 VDD sg13_hv_pmos w=1.2u l=10u ng=4 as=0.48p ad=0.48p ps=5.6u pd=5.6u
XM5_5 m5_4 oa m5_5 VDD sg13_hv_pmos w=1.2u l=10u ng=4 as=0.48p ad=0.48p ps=5.6u pd=5.6u
XM5_6 m5_5 oa m5_6 VDD sg13_hv_pmos w=1.2u l=10u ng=4 as=0.48p ad=0.48p ps=5.6u pd=5.6u
XM5_7 m5_6 oa m5_7 VDD sg13_hv_pmos w=1.2u l=10u ng=4 as=0.48p ad=0.48p ps=5.6u pd=5.6u
XM5_8 m5_7 oa m5_8 VDD sg13_hv_pmos w=1.2u l=10u ng=4 as=0.48p ad=0.48p ps=5.6u pd=5.6u
XM5_9 m5_8 oa m5_9 VDD sg13_hv_pmos w=1.2u l=10u ng=4 as=0.48p ad=0.48p ps=5.6u pd=5.6u
XM5_10 m5_9 oa VDD VDD sg13_hv_pmos w=1.2u l=10u ng=4 as=0.48p ad=0.48p ps=5.6u pd=5.6u
XM5Q_1 c5q oa m5q_1 VDD sg13_hv_pmos w=0.6u l=10u ng=2 as=0.24p ad=0.24p ps=2.8u pd=2.8u ; 2 fingers, 12 segments, 5/12 of M5
XM5Q_2 m5q_1 oa m5q_2 VDD sg13_hv_pmos w=0.6u l=10u ng=2 as=0.24p ad=0.24p ps=2.8u pd=2.8u
XM5Q_3 m5q_2 oa m5q_3 VDD sg13_hv_pmos w=0.6u l=10u ng=2 as=0.24p ad=0.24p ps=2.8u pd=2.8u
XM5Q_4 m5q_3 oa m5q_4 VDD sg13_hv_pmos w=0.6u l=10u ng=2 as=0.24p ad=0.24p ps=2.8u pd=2.8u
XM5Q_5 m5q_4 oa m5q_5 VDD sg13_hv_pmos w=0.6u l=10u ng=2 as=0.24p ad=0.24p ps=2.8u pd=2.8u
XM5Q_6 m5q_5 oa m5q_6 VDD sg13_hv_pmos w=0.6u l=10u ng=2 as=0.24p ad=0.24p ps=2.8u pd=2.8u
XM5Q_7 m5q_6 oa m5q_7 VDD sg13_hv_pmos w=0.6u l=10u ng=2 as=0.24p ad=0.24p ps=2.8u pd=2.8u
XM5Q_8 m5q_7 oa m5q_8 VDD sg13_hv_pmos w=0.6u l=10u ng=2 as=0.24p ad=0.24p ps=2.8u pd=2.8u
XM5Q_9 m5q_8 oa m5q_9 VDD sg13_hv_pmos w=0.6u l=10u ng=2 as=0.24p ad=0.24p ps=2.8u pd=2.8u
XM5Q_10 m5q_9 oa m5q_10 VDD sg13_hv_pmos w=0.6u l=10u ng=2 as=0.24p ad=0.24p ps=2.8u pd=2.8u
XM5Q_11 m5q_10 oa m5q_11 VDD sg13_hv_pmos w=0.6u l=10u ng=2 as=0.24p ad=0.24p ps=2.8u pd=2.8u
XM5Q_12 m5q_11 oa VDD VDD sg13_hv_pmos w=0.6u l=10u ng=2 as=0.24p ad=0.24p ps=2.8u pd=2.8u
XM6_1 c6 ob m6_1 VDD sg13_hv_pmos w=8.4u l=10u ng=28 as=3.36p ad=3.36p ps=39.2u pd=39.2u ; 14/25 of M4 into the 14 : 1 fold
XM6_2 m6_1 ob m6_2 VDD sg13_hv_pmos w=8.4u l=10u ng=28 as=3.36p ad=3.36p ps=39.2u pd=39.2u
XM6_3 m6_2 ob m6_3 VDD sg13_hv_pmos w=8.4u l=10u ng=28 as=3.36p ad=3.36p ps=39.2u pd=39.2u
XM6_4 m6_3 ob m6_4 VDD sg13_hv_pmos w=8.4u l=10u ng=28 as=3.36p ad=3.36p ps=39.2u pd=39.2u
XM6_5 m6_4 ob VDD VDD sg13_hv_pmos w=8.4u l=10u ng=28 as=3.36p ad=3.36p ps=39.2u pd=39.2u

* DIV4 SPLITTERS
* Each copy feeds four equal cascode units with a common source. Unit A always goes to its
* output. Units B to D go to the output through vb1_keep with DIV4 low and to VSS through
* vb1_dump with DIV4 high, so the copies, oa and ob never see DIV4. Only unit A's share
* of the mismatch counts with DIV4 high, and the units keep their area on DC gate lines.
* Switches at the unit drains leaked less into OUT but stopped the transient operating
* point of the stability bench on "timestep too small".
XM7A_1 OUT vb1 m7a_1 VDD sg13_hv_pmos w=10u l=10u ng=2 as=4p ad=4p ps=21.6u pd=21.6u ; 300 um2 a unit, 0.5 % for unit A, narrow for little drain leakage on OUT
XM7A_2 m7a_1 vb1 m7a_2 VDD sg13_hv_pmos w=10u l=10u ng=2 as=4p ad=4p ps=21.6u pd=21.6u
XM7A_3 m7a_2 vb1 c5 VDD sg13_hv_pmos w=10u l=10u ng=2 as=4p ad=4p ps=21.6u pd=21.6u
XM7B_1 OUT vb1_keep m7b_1 VDD sg13_hv_pmos w=10u l=10u ng=2 as=4p ad=4p ps=21.6u pd=21.6u
XM7B_2 m7b_1 vb1_keep m7b_2 VDD sg13_hv_pmos w=10u l=10u ng=2 as=4p ad=4p ps=21.6u pd=21.6u
XM7B_3 m7b_2 vb1_keep c5 VDD sg13_hv_pmos w=10u l=10u ng=2 as=4p ad=4p ps=21.6u pd=21.6u
XM7BX_1 VSS vb1_dump m7bx_1 VDD sg13_hv_pmos w=10u l=10u ng=2 as=4p ad=4p ps=21.6u pd=21.6u
XM7BX_2 m7bx_1 vb1_dump m7bx_2 VDD sg13_hv_pmos w=10u l=10u ng=2 as=4p ad=4p ps=21.6u pd=21.6u
XM7BX_3 m7bx_2 vb1_dump c5 VDD sg13_hv_pmos w=10u l=10u ng=2 as=4p ad=4p ps=21.6u pd=21.6u
XM7C_1 OUT vb1_keep m7c_1 VDD sg13_hv_pmos w=10u l=10u ng=2 as=4p ad=4p ps=21.6u pd=21.6u
XM7C_2 m7c_1 vb1_keep m7c_2 VDD sg13_hv_pmos w=10u l=10u ng=2 as=4p ad=4p ps=21.6u pd=21.6u
XM7C_3 m7c_2 vb1_keep c5 VDD sg13_hv_pmos w=10u l=10u ng=2 as=4p ad=4p ps=21.6u pd=21.6u
XM7CX_1 VSS vb1_dump m7cx_1 VDD sg13_hv_pmos w=10u l=10u ng=2 as=4p ad=4p ps=21.6u pd=21.6u
XM7CX_2 m7cx_1 vb1_dump m7cx_2 VDD sg13_hv_pmos w=10u l=10u ng=2 as=4p ad=4p ps=21.6u pd=21.6u
XM7CX_3 m7cx_2 vb1_dump c5 VDD sg13_hv_pmos w=10u l=10u ng=2 as=4p ad=4p ps=21.6u pd=21.6u
XM7D_1 OUT vb1_keep m7d_1 VDD sg13_hv_pmos w=10u l=10u ng=2 as=4p ad=4p ps=21.6u pd=21.6u
XM7D_2 m7d_1 vb1_keep m7d_2 VDD sg13_hv_pmos w=10u l=10u ng=2 as=4p ad=4p ps=21.6u pd=21.6u
XM7D_3 m7d_2 vb1_keep c5 VDD sg13_hv_pmos w=10u l=10u ng=2 as=4p ad=4p ps=21.6u pd=21.6u
XM7DX_1 VSS vb1_dump m7dx_1 VDD sg13_hv_pmos w=10u l=10u ng=2 as=4p ad=4p ps=21.6u pd=21.6u
XM7DX_2 m7dx_1 vb1_dump m7dx_2 VDD sg13_hv_pmos w=10u l=10u ng=2 as=4p ad=4p ps=21.6u pd=21.6u
XM7DX_3 m7dx_2 vb1_dump c5 VDD sg13_hv_pmos w=10u l=10u ng=2 as=4p ad=4p ps=21.6u pd=21.6u
XM7QA_1 OUTQ vb1 m7qa_1 VDD sg13_hv_pmos w=2u l=10u ng=1 as=0.8p ad=0.8p ps=4.8u pd=4.8u ; 60 um2 a unit, tap only
XM7QA_2 m7qa_1 vb1 m7qa_2 VDD sg13_hv_pmos w=2u l=10u ng=1 as=0.8p ad=0.8p ps=4.8u pd=4.8u
XM7QA_3 m7qa_2 vb1 c5q VDD sg13_hv_pmos w=2u l=10u ng=1 as=0.8p ad=0.8p ps=4.8u pd=4.8u
XM7QB_1 OUTQ vb1_keep m7qb_1 VDD sg13_hv_pmos w=2u l=10u ng=1 as=0.8p ad=0.8p ps=4.8u pd=4.8u
XM7QB_2 m7qb_1 vb1_keep m7qb_2 VDD sg13_hv_pmos w=2u l=10u ng=1 as=0.8p ad=0.8p ps=4.8u pd=4.8u
XM7QB_3 m7qb_2 vb1_keep c5q VDD sg13_hv_pmos w=2u l=10u ng=1 as=0.8p ad=0.8p ps=4.8u pd=4.8u
XM7QBX_1 VSS vb1_dump m7qbx_1 VDD sg13_hv_pmos w=2u l=10u ng=1 as=0.8p ad=0.8p ps=4.8u pd=4.8u
XM7QBX_2 m7qbx_1 vb1_dump m7qbx_2 VDD sg13_hv_pmos w=2u l=10u ng=1 as=0.8p ad=0.8p ps=4.8u pd=4.8u
XM7QBX_3 m7qbx_2 vb1_dump c5q VDD sg13_hv_pmos w=2u l=10u ng=1 as=0.8p ad=0.8p ps=4.8u pd=4.8u
XM7QC_1 OUTQ vb1_keep m7qc_1 VDD sg13_hv_pmos w=2u l=10u ng=1 as=0.8p ad=0.8p ps=4.8u pd=4.8u
XM7QC_2 m7qc_1 vb1_keep m7qc_2 VDD sg13_hv_pmos w=2u l=10u ng=1 as=0.8p ad=0.8p ps=4.8u pd=4.8u
XM7QC_3 m7qc_2 vb1_keep c5q VDD sg13_hv_pmos w=2u l=10u ng=1 as=0.8p ad=0.8p ps=4.8u pd=4.8u
XM7QCX_1 VSS vb1_dump m7qcx_1 VDD sg13_hv_pmos w=2u l=10u ng=1 as=0.8p ad=0.8p ps=4.8u pd=4.8u
XM7QCX_2 m7qcx_1 vb1_dump m7qcx_2 VDD sg13_hv_pmos w=2u l=10u ng=1 as=0.8p ad=0.8p ps=4.8u pd=4.8u
XM7QCX_3 m7qcx_2 vb1_dump c5q VDD sg13_hv_pmos w=2u l=10u ng=1 as=0.8p ad=0.8p ps=4.8u pd=4.8u
XM7QD_1 OUTQ vb1_keep m7qd_1 VDD sg13_hv_pmos w=2u l=10u ng=1 as=0.8p ad=0.8p ps=4.8u pd=4.8u
XM7QD_2 m7qd_1 vb1_keep m7qd_2 VDD sg13_hv_pmos w=2u l=10u ng=1 as=0.8p ad=0.8p ps=4.8u pd=4.8u
XM7QD_3 m7qd_2 vb1_keep c5q VDD sg13_hv_pmos w=2u l=10u ng=1 as=0.8p ad=0.8p ps=4.8u pd=4.8u
XM7QDX_1 VSS vb1_dump m7qdx_1 VDD sg13_hv_pmos w=2u l=10u ng=1 as=0.8p ad=0.8p ps=4.8u pd=4.8u
XM7QDX_2 m7qdx_1 vb1_dump m7qdx_2 VDD sg13_hv_pmos w=2u l=10u ng=1 as=0.8p ad=0.8p ps=4.8u pd=4.8u
XM7QDX_3 m7qdx_2 vb1_dump c5q VDD sg13_hv_pmos w=2u l=10u ng=1 as=0.8p ad=0.8p ps=4.8u pd=4.8u
XM8A_1 f vb1 c6 VDD sg13_hv_pmos w=60u l=10u ng=12 as=24p ad=24p ps=129.6u pd=129.6u ; 600 um2 a unit, 0.4 % for unit A
XM8B_1 f vb1_keep c6 VDD sg13_hv_pmos w=60u l=10u ng=12 as=24p ad=24p ps=129.6u pd=129.6u
XM8BX_1 VSS vb1_dump c6 VDD sg13_hv_pmos w=60u l=10u ng=12 as=24p ad=24p ps=129.6u pd=129.6u
XM8C_1 f vb1_keep c6 VDD sg13_hv_pmos w=60u l=10u ng=12 as=24p ad=24p ps=129.6u pd=129.6u
XM8CX_1 VSS vb1_dump c6 VDD sg13_hv_pmos w=60u l=10u ng=12 as=24p ad=24p ps=129.6u pd=129.6u
XM8D_1 f vb1_keep c6 VDD sg13_hv_pmos w=60u l=10u ng=12 as=24p ad=24p ps=129.6u pd=129.6u
XM8DX_1 VSS vb1_dump c6 VDD sg13_hv_pmos w=60u l=10u ng=12 as=24p ad=24p ps=129.6u pd=129.6u

* DIV4 GATE LINES
XMKP vb1_keep DIV4H vb1 VDD sg13_hv_pmos w=1u l=0.4u ng=1 as=0.4p ad=0.4p ps=2.8u pd=2.8u ; keep line on vb1 with DIV4 low
XMKN vb1_keep DIV4B vb1 VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.4p ad=0.4p ps=2.8u pd=2.8u
XMKU vb1_keep DIV4B VDD VDD sg13_hv_pmos w=1u l=0.4u ng=1 as=0.4p ad=0.4p ps=2.8u pd=2.8u
XMDP vb1_dump DIV4B vb1 VDD sg13_hv_pmos w=1u l=0.4u ng=1 as=0.4p ad=0.4p ps=2.8u pd=2.8u ; dump line on vb1 with DIV4 high
XMDN vb1_dump DIV4H vb1 VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.4p ad=0.4p ps=2.8u pd=2.8u
XMDU vb1_dump DIV4H VDD VDD sg13_hv_pmos w=1u l=0.4u ng=1 as=0.4p ad=0.4p ps=2.8u pd=2.8u

* FOLD MIRRORS
XM9 f9 f VSS VSS sg13_hv_nmos w=224u l=10u ng=56 as=89.6p ad=89.6p ps=492.8u pd=492.8u ; 56 fingers of 4u, 14 x M10, 2240 um2
XM9T f9 f VSS VSS sg13_hv_nmos w=2.2u l=10u ng=1 as=0.88p ad=0.88p ps=5.2u pd=5.2u ; adds 1 % to M9, for its one segment against three in M10
XM11 f vb2 f9 VSS sg13_hv_nmos w=28u l=2u ng=4 as=11.2p ad=11.2p ps=59.2u pd=59.2u
XM10_1 f10 f m10_1 VSS sg13_hv_nmos w=48u l=10u ng=12 as=19.2p ad=19.2p ps=105.6u pd=105.6u ; 12 fingers of 4u, 3 segments, 1440 um2
XM10_2 m10_1 f m10_2 VSS sg13_hv_nmos w=48u l=10u ng=12 as=19.2p ad=19.2p ps=105.6u pd=105.6u
XM10_3 m10_2 f VSS VSS sg13_hv_nmos w=48u l=10u ng=12 as=19.2p ad=19.2p ps=105.6u pd=105.6u
XM12 OUT vb2 f10 VSS sg13_hv_nmos w=2u l=2u ng=1 as=0.8p ad=0.8p ps=4.8u pd=4.8u
XM10Q_1 f10q f m10q_1 VSS sg13_hv_nmos w=20u l=10u ng=5 as=8p ad=8p ps=44u pd=44u ; 5 fingers of 4u, 5/12 of M10
XM10Q_2 m10q_1 f m10q_2 VSS sg13_hv_nmos w=20u l=10u ng=5 as=8p ad=8p ps=44u pd=44u
XM10Q_3 m10q_2 f VSS VSS sg13_hv_nmos w=20u l=10u ng=5 as=8p ad=8p ps=44u pd=44u
XM12Q OUTQ vb2 f10q VSS sg13_hv_nmos w=0.84u l=2u ng=1 as=0.336p ad=0.336p ps=2.48u pd=2.48u

* FOLD PRE-CHARGE
* With DIV4 high at code 16 the fold diode gets about 0.1 nA for about 7 pF, which would
* take tens of milliseconds from 0 V. XCF lifts f by about a fifth of the supply ramp,
* above its settled voltage at code 16, and M9 pulls it most of the way down in 1 ms.
* It carries no DC current, so the operating point does not see it.
XCF VDD f cap_cmim w=34u l=34u ; 1.7 pF against about 7 pF of gates on f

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
XCA oa VDD cap_cmim w=20u l=20u ; 0.6 pF with the M3 gates
XCB ob VDD cap_cmim w=20u l=20u
* Only the differential loop sees XCAB, so it slows the loop that RD = R / 2 left fast at
* code 1023 without adding the TIA output cap that costs common-mode margin at code 16.
* A larger XCAB slows the loop at code 16, where the dmr bench's ramps then lag.
XCAB oa ob cap_cmim w=30u l=30u ; 1.35 pF, dominant pole of the differential loop
* The tail node moves only in common mode. Its 15 pF makes the a, b, s cluster the dominant
* pole of the common-mode loop, which otherwise has two integrating nodes (oa/ob and s).
XCS s VSS cap_cmim w=100u l=100u
.ends gm_cell
