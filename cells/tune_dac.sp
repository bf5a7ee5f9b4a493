.subckt tune_dac VDD VSS VBN T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 B0 B1 B2 B3 B4 B5 ITUNE1 ITUNE2 ITUNEQ

* ITUNE1 ARRAY
X1_T0 ITUNE1 VBN S1_T0 VSS tune_dac_sink fingers=64
X1_T1 ITUNE1 VBN S1_T1 VSS tune_dac_sink fingers=64
X1_T2 ITUNE1 VBN S1_T2 VSS tune_dac_sink fingers=64
X1_T3 ITUNE1 VBN S1_T3 VSS tune_dac_sink fingers=64
X1_T4 ITUNE1 VBN S1_T4 VSS tune_dac_sink fingers=64
X1_T5 ITUNE1 VBN S1_T5 VSS tune_dac_sink fingers=64
X1_T6 ITUNE1 VBN S1_T6 VSS tune_dac_sink fingers=64
X1_T7 ITUNE1 VBN S1_T7 VSS tune_dac_sink fingers=64
X1_T8 ITUNE1 VBN S1_T8 VSS tune_dac_sink fingers=64
X1_T9 ITUNE1 VBN S1_T9 VSS tune_dac_sink fingers=64
X1_T10 ITUNE1 VBN S1_T10 VSS tune_dac_sink fingers=64
X1_T11 ITUNE1 VBN S1_T11 VSS tune_dac_sink fingers=64
X1_T12 ITUNE1 VBN S1_T12 VSS tune_dac_sink fingers=64
X1_T13 ITUNE1 VBN S1_T13 VSS tune_dac_sink fingers=64
X1_T14 ITUNE1 VBN S1_T14 VSS tune_dac_sink fingers=64
X1_B5 ITUNE1 VBN S1_B5 VSS tune_dac_sink fingers=32
X1_B4 ITUNE1 VBN S1_B4 VSS tune_dac_sink fingers=16
X1_B3 ITUNE1 VBN S1_B3 VSS tune_dac_sink fingers=8
X1_B2 ITUNE1 VBN S1_B2 VSS tune_dac_sink fingers=4
X1_B1 ITUNE1 VBN S1_B1 VSS tune_dac_sink fingers=2
X1_B0 ITUNE1 VBN S1_B0 VSS tune_dac_sink fingers=1

* ITUNE1 SELECTS
XSW1_T0 S1_T0 T0 VSS VSS sg13_hv_nmos w=0.3u l=0.625u as=0.12p ad=0.12p ps=1.4u pd=1.4u ; L = 40u / fingers, same drop per LSB in every group, 21 narrow devices leak little
XSW1_T1 S1_T1 T1 VSS VSS sg13_hv_nmos w=0.3u l=0.625u as=0.12p ad=0.12p ps=1.4u pd=1.4u
XSW1_T2 S1_T2 T2 VSS VSS sg13_hv_nmos w=0.3u l=0.625u as=0.12p ad=0.12p ps=1.4u pd=1.4u
XSW1_T3 S1_T3 T3 VSS VSS sg13_hv_nmos w=0.3u l=0.625u as=0.12p ad=0.12p ps=1.4u pd=1.4u
XSW1_T4 S1_T4 T4 VSS VSS sg13_hv_nmos w=0.3u l=0.625u as=0.12p ad=0.12p ps=1.4u pd=1.4u
XSW1_T5 S1_T5 T5 VSS VSS sg13_hv_nmos w=0.3u l=0.625u as=0.12p ad=0.12p ps=1.4u pd=1.4u
XSW1_T6 S1_T6 T6 VSS VSS sg13_hv_nmos w=0.3u l=0.625u as=0.12p ad=0.12p ps=1.4u pd=1.4u
XSW1_T7 S1_T7 T7 VSS VSS sg13_hv_nmos w=0.3u l=0.625u as=0.12p ad=0.12p ps=1.4u pd=1.4u
XSW1_T8 S1_T8 T8 VSS VSS sg13_hv_nmos w=0.3u l=0.625u as=0.12p ad=0.12p ps=1.4u pd=1.4u
XSW1_T9 S1_T9 T9 VSS VSS sg13_hv_nmos w=0.3u l=0.625u as=0.12p ad=0.12p ps=1.4u pd=1.4u
XSW1_T10 S1_T10 T10 VSS VSS sg13_hv_nmos w=0.3u l=0.625u as=0.12p ad=0.12p ps=1.4u pd=1.4u
XSW1_T11 S1_T11 T11 VSS VSS sg13_hv_nmos w=0.3u l=0.625u as=0.12p ad=0.12p ps=1.4u pd=1.4u
XSW1_T12 S1_T12 T12 VSS VSS sg13_hv_nmos w=0.3u l=0.625u as=0.12p ad=0.12p ps=1.4u pd=1.4u
XSW1_T13 S1_T13 T13 VSS VSS sg13_hv_nmos w=0.3u l=0.625u as=0.12p ad=0.12p ps=1.4u pd=1.4u
XSW1_T14 S1_T14 T14 VSS VSS sg13_hv_nmos w=0.3u l=0.625u as=0.12p ad=0.12p ps=1.4u pd=1.4u
XSW1_B5 S1_B5 B5 VSS VSS sg13_hv_nmos w=0.3u l=1.25u as=0.12p ad=0.12p ps=1.4u pd=1.4u
XSW1_B4 S1_B4 B4 VSS VSS sg13_hv_nmos w=0.3u l=2.5u as=0.12p ad=0.12p ps=1.4u pd=1.4u
XSW1_B3 S1_B3 B3 VSS VSS sg13_hv_nmos w=0.3u l=5u as=0.12p ad=0.12p ps=1.4u pd=1.4u
XSW1_B2 S1_B2 B2 VSS VSS sg13_hv_nmos w=0.3u l=10u as=0.12p ad=0.12p ps=1.4u pd=1.4u
XSW1_B1A S1_B1 B1 S1_B1_1 VSS sg13_hv_nmos w=0.3u l=10u as=0.12p ad=0.12p ps=1.4u pd=1.4u
XSW1_B1B S1_B1_1 B1 VSS VSS sg13_hv_nmos w=0.3u l=10u as=0.12p ad=0.12p ps=1.4u pd=1.4u
XSW1_B0A S1_B0 B0 S1_B0_1 VSS sg13_hv_nmos w=0.3u l=10u as=0.12p ad=0.12p ps=1.4u pd=1.4u
XSW1_B0B S1_B0_1 B0 S1_B0_2 VSS sg13_hv_nmos w=0.3u l=10u as=0.12p ad=0.12p ps=1.4u pd=1.4u
XSW1_B0C S1_B0_2 B0 S1_B0_3 VSS sg13_hv_nmos w=0.3u l=10u as=0.12p ad=0.12p ps=1.4u pd=1.4u
XSW1_B0D S1_B0_3 B0 VSS VSS sg13_hv_nmos w=0.3u l=10u as=0.12p ad=0.12p ps=1.4u pd=1.4u

* ITUNE2 ARRAY
X2_T0 ITUNE2 VBN S2_T0 VSS tune_dac_sink fingers=64
X2_T1 ITUNE2 VBN S2_T1 VSS tune_dac_sink fingers=64
X2_T2 ITUNE2 VBN S2_T2 VSS tune_dac_sink fingers=64
X2_T3 ITUNE2 VBN S2_T3 VSS tune_dac_sink fingers=64
X2_T4 ITUNE2 VBN S2_T4 VSS tune_dac_sink fingers=64
X2_T5 ITUNE2 VBN S2_T5 VSS tune_dac_sink fingers=64
X2_T6 ITUNE2 VBN S2_T6 VSS tune_dac_sink fingers=64
X2_T7 ITUNE2 VBN S2_T7 VSS tune_dac_sink fingers=64
X2_T8 ITUNE2 VBN S2_T8 VSS tune_dac_sink fingers=64
X2_T9 ITUNE2 VBN S2_T9 VSS tune_dac_sink fingers=64
X2_T10 ITUNE2 VBN S2_T10 VSS tune_dac_sink fingers=64
X2_T11 ITUNE2 VBN S2_T11 VSS tune_dac_sink fingers=64
X2_T12 ITUNE2 VBN S2_T12 VSS tune_dac_sink fingers=64
X2_T13 ITUNE2 VBN S2_T13 VSS tune_dac_sink fingers=64
X2_T14 ITUNE2 VBN S2_T14 VSS tune_dac_sink fingers=64
X2_B5 ITUNE2 VBN S2_B5 VSS tune_dac_sink fingers=32
X2_B4 ITUNE2 VBN S2_B4 VSS tune_dac_sink fingers=16
X2_B3 ITUNE2 VBN S2_B3 VSS tune_dac_sink fingers=8
X2_B2 ITUNE2 VBN S2_B2 VSS tune_dac_sink fingers=4
X2_B1 ITUNE2 VBN S2_B1 VSS tune_dac_sink fingers=2
X2_B0 ITUNE2 VBN S2_B0 VSS tune_dac_sink fingers=1

* ITUNE2 SELECTS
XSW2_T0 S2_T0 T0 VSS VSS sg13_hv_nmos w=0.3u l=0.625u as=0.12p ad=0.12p ps=1.4u pd=1.4u ; L = 40u / fingers, same drop per LSB in every group, 21 narrow devices leak little
XSW2_T1 S2_T1 T1 VSS VSS sg13_hv_nmos w=0.3u l=0.625u as=0.12p ad=0.12p ps=1.4u pd=1.4u
XSW2_T2 S2_T2 T2 VSS VSS sg13_hv_nmos w=0.3u l=0.625u as=0.12p ad=0.12p ps=1.4u pd=1.4u
XSW2_T3 S2_T3 T3 VSS VSS sg13_hv_nmos w=0.3u l=0.625u as=0.12p ad=0.12p ps=1.4u pd=1.4u
XSW2_T4 S2_T4 T4 VSS VSS sg13_hv_nmos w=0.3u l=0.625u as=0.12p ad=0.12p ps=1.4u pd=1.4u
XSW2_T5 S2_T5 T5 VSS VSS sg13_hv_nmos w=0.3u l=0.625u as=0.12p ad=0.12p ps=1.4u pd=1.4u
XSW2_T6 S2_T6 T6 VSS VSS sg13_hv_nmos w=0.3u l=0.625u as=0.12p ad=0.12p ps=1.4u pd=1.4u
XSW2_T7 S2_T7 T7 VSS VSS sg13_hv_nmos w=0.3u l=0.625u as=0.12p ad=0.12p ps=1.4u pd=1.4u
XSW2_T8 S2_T8 T8 VSS VSS sg13_hv_nmos w=0.3u l=0.625u as=0.12p ad=0.12p ps=1.4u pd=1.4u
XSW2_T9 S2_T9 T9 VSS VSS sg13_hv_nmos w=0.3u l=0.625u as=0.12p ad=0.12p ps=1.4u pd=1.4u
XSW2_T10 S2_T10 T10 VSS VSS sg13_hv_nmos w=0.3u l=0.625u as=0.12p ad=0.12p ps=1.4u pd=1.4u
XSW2_T11 S2_T11 T11 VSS VSS sg13_hv_nmos w=0.3u l=0.625u as=0.12p ad=0.12p ps=1.4u pd=1.4u
XSW2_T12 S2_T12 T12 VSS VSS sg13_hv_nmos w=0.3u l=0.625u as=0.12p ad=0.12p ps=1.4u pd=1.4u
XSW2_T13 S2_T13 T13 VSS VSS sg13_hv_nmos w=0.3u l=0.625u as=0.12p ad=0.12p ps=1.4u pd=1.4u
XSW2_T14 S2_T14 T14 VSS VSS sg13_hv_nmos w=0.3u l=0.625u as=0.12p ad=0.12p ps=1.4u pd=1.4u
XSW2_B5 S2_B5 B5 VSS VSS sg13_hv_nmos w=0.3u l=1.25u as=0.12p ad=0.12p ps=1.4u pd=1.4u
XSW2_B4 S2_B4 B4 VSS VSS sg13_hv_nmos w=0.3u l=2.5u as=0.12p ad=0.12p ps=1.4u pd=1.4u
XSW2_B3 S2_B3 B3 VSS VSS sg13_hv_nmos w=0.3u l=5u as=0.12p ad=0.12p ps=1.4u pd=1.4u
XSW2_B2 S2_B2 B2 VSS VSS sg13_hv_nmos w=0.3u l=10u as=0.12p ad=0.12p ps=1.4u pd=1.4u
XSW2_B1A S2_B1 B1 S2_B1_1 VSS sg13_hv_nmos w=0.3u l=10u as=0.12p ad=0.12p ps=1.4u pd=1.4u
XSW2_B1B S2_B1_1 B1 VSS VSS sg13_hv_nmos w=0.3u l=10u as=0.12p ad=0.12p ps=1.4u pd=1.4u
XSW2_B0A S2_B0 B0 S2_B0_1 VSS sg13_hv_nmos w=0.3u l=10u as=0.12p ad=0.12p ps=1.4u pd=1.4u
XSW2_B0B S2_B0_1 B0 S2_B0_2 VSS sg13_hv_nmos w=0.3u l=10u as=0.12p ad=0.12p ps=1.4u pd=1.4u
XSW2_B0C S2_B0_2 B0 S2_B0_3 VSS sg13_hv_nmos w=0.3u l=10u as=0.12p ad=0.12p ps=1.4u pd=1.4u
XSW2_B0D S2_B0_3 B0 VSS VSS sg13_hv_nmos w=0.3u l=10u as=0.12p ad=0.12p ps=1.4u pd=1.4u

* ITUNEQ ARRAY
XQ_T0 ITUNEQ VBN SQ_T0 VSS tune_dac_sink fingers=64
XQ_T1 ITUNEQ VBN SQ_T1 VSS tune_dac_sink fingers=64
XQ_T2 ITUNEQ VBN SQ_T2 VSS tune_dac_sink fingers=64
XQ_T3 ITUNEQ VBN SQ_T3 VSS tune_dac_sink fingers=64
XQ_T4 ITUNEQ VBN SQ_T4 VSS tune_dac_sink fingers=64
XQ_T5 ITUNEQ VBN SQ_T5 VSS tune_dac_sink fingers=64
XQ_T6 ITUNEQ VBN SQ_T6 VSS tune_dac_sink fingers=64
XQ_T7 ITUNEQ VBN SQ_T7 VSS tune_dac_sink fingers=64
XQ_T8 ITUNEQ VBN SQ_T8 VSS tune_dac_sink fingers=64
XQ_T9 ITUNEQ VBN SQ_T9 VSS tune_dac_sink fingers=64
XQ_T10 ITUNEQ VBN SQ_T10 VSS tune_dac_sink fingers=64
XQ_T11 ITUNEQ VBN SQ_T11 VSS tune_dac_sink fingers=64
XQ_T12 ITUNEQ VBN SQ_T12 VSS tune_dac_sink fingers=64
XQ_T13 ITUNEQ VBN SQ_T13 VSS tune_dac_sink fingers=64
XQ_T14 ITUNEQ VBN SQ_T14 VSS tune_dac_sink fingers=64
XQ_B5 ITUNEQ VBN SQ_B5 VSS tune_dac_sink fingers=32
XQ_B4 ITUNEQ VBN SQ_B4 VSS tune_dac_sink fingers=16
XQ_B3 ITUNEQ VBN SQ_B3 VSS tune_dac_sink fingers=8
XQ_B2 ITUNEQ VBN SQ_B2 VSS tune_dac_sink fingers=4
XQ_B1 ITUNEQ VBN SQ_B1 VSS tune_dac_sink fingers=2
XQ_B0 ITUNEQ VBN SQ_B0 VSS tune_dac_sink fingers=1

* ITUNEQ SELECTS
XSWQ_T0 SQ_T0 T0 VSS VSS sg13_hv_nmos w=0.3u l=0.625u as=0.12p ad=0.12p ps=1.4u pd=1.4u ; L = 40u / fingers, same drop per LSB in every group, 21 narrow devices leak little
XSWQ_T1 SQ_T1 T1 VSS VSS sg13_hv_nmos w=0.3u l=0.625u as=0.12p ad=0.12p ps=1.4u pd=1.4u
XSWQ_T2 SQ_T2 T2 VSS VSS sg13_hv_nmos w=0.3u l=0.625u as=0.12p ad=0.12p ps=1.4u pd=1.4u
XSWQ_T3 SQ_T3 T3 VSS VSS sg13_hv_nmos w=0.3u l=0.625u as=0.12p ad=0.12p ps=1.4u pd=1.4u
XSWQ_T4 SQ_T4 T4 VSS VSS sg13_hv_nmos w=0.3u l=0.625u as=0.12p ad=0.12p ps=1.4u pd=1.4u
XSWQ_T5 SQ_T5 T5 VSS VSS sg13_hv_nmos w=0.3u l=0.625u as=0.12p ad=0.12p ps=1.4u pd=1.4u
XSWQ_T6 SQ_T6 T6 VSS VSS sg13_hv_nmos w=0.3u l=0.625u as=0.12p ad=0.12p ps=1.4u pd=1.4u
XSWQ_T7 SQ_T7 T7 VSS VSS sg13_hv_nmos w=0.3u l=0.625u as=0.12p ad=0.12p ps=1.4u pd=1.4u
XSWQ_T8 SQ_T8 T8 VSS VSS sg13_hv_nmos w=0.3u l=0.625u as=0.12p ad=0.12p ps=1.4u pd=1.4u
XSWQ_T9 SQ_T9 T9 VSS VSS sg13_hv_nmos w=0.3u l=0.625u as=0.12p ad=0.12p ps=1.4u pd=1.4u
XSWQ_T10 SQ_T10 T10 VSS VSS sg13_hv_nmos w=0.3u l=0.625u as=0.12p ad=0.12p ps=1.4u pd=1.4u
XSWQ_T11 SQ_T11 T11 VSS VSS sg13_hv_nmos w=0.3u l=0.625u as=0.12p ad=0.12p ps=1.4u pd=1.4u
XSWQ_T12 SQ_T12 T12 VSS VSS sg13_hv_nmos w=0.3u l=0.625u as=0.12p ad=0.12p ps=1.4u pd=1.4u
XSWQ_T13 SQ_T13 T13 VSS VSS sg13_hv_nmos w=0.3u l=0.625u as=0.12p ad=0.12p ps=1.4u pd=1.4u
XSWQ_T14 SQ_T14 T14 VSS VSS sg13_hv_nmos w=0.3u l=0.625u as=0.12p ad=0.12p ps=1.4u pd=1.4u
XSWQ_B5 SQ_B5 B5 VSS VSS sg13_hv_nmos w=0.3u l=1.25u as=0.12p ad=0.12p ps=1.4u pd=1.4u
XSWQ_B4 SQ_B4 B4 VSS VSS sg13_hv_nmos w=0.3u l=2.5u as=0.12p ad=0.12p ps=1.4u pd=1.4u
XSWQ_B3 SQ_B3 B3 VSS VSS sg13_hv_nmos w=0.3u l=5u as=0.12p ad=0.12p ps=1.4u pd=1.4u
XSWQ_B2 SQ_B2 B2 VSS VSS sg13_hv_nmos w=0.3u l=10u as=0.12p ad=0.12p ps=1.4u pd=1.4u
XSWQ_B1A SQ_B1 B1 SQ_B1_1 VSS sg13_hv_nmos w=0.3u l=10u as=0.12p ad=0.12p ps=1.4u pd=1.4u
XSWQ_B1B SQ_B1_1 B1 VSS VSS sg13_hv_nmos w=0.3u l=10u as=0.12p ad=0.12p ps=1.4u pd=1.4u
XSWQ_B0A SQ_B0 B0 SQ_B0_1 VSS sg13_hv_nmos w=0.3u l=10u as=0.12p ad=0.12p ps=1.4u pd=1.4u
XSWQ_B0B SQ_B0_1 B0 SQ_B0_2 VSS sg13_hv_nmos w=0.3u l=10u as=0.12p ad=0.12p ps=1.4u pd=1.4u
XSWQ_B0C SQ_B0_2 B0 SQ_B0_3 VSS sg13_hv_nmos w=0.3u l=10u as=0.12p ad=0.12p ps=1.4u pd=1.4u
XSWQ_B0D SQ_B0_3 B0 VSS VSS sg13_hv_nmos w=0.3u l=10u as=0.12p ad=0.12p ps=1.4u pd=1.4u

* WIRING
CwITUNE1 ITUNE1 VSS 20f ; array drains and route to the cell
CwITUNE2 ITUNE2 VSS 20f
CwITUNEQ ITUNEQ VSS 20f
.ends

* UNIT SINK
* One finger is one LSB, and every weight is a whole number of these fingers,
* so thermometer units and binary bits are built from one device. Junctions
* count (fingers + 1) / 2 shared diffusion stripes of 0.4u.
.subckt tune_dac_sink OUT VBN SRC VSS fingers=1
XN1 OUT VBN N1 VSS sg13_hv_nmos w={fingers*0.5u} ng={fingers} l=10u as={(fingers+1)*0.5u*0.2u} ad={(fingers+1)*0.5u*0.2u} ps={(fingers+1)*0.9u} pd={(fingers+1)*0.9u} ; 8 x L = 10u stack, 40 um2 a finger for matching, weak inversion at 110 pA
XN2 N1 VBN N2 VSS sg13_hv_nmos w={fingers*0.5u} ng={fingers} l=10u as={(fingers+1)*0.5u*0.2u} ad={(fingers+1)*0.5u*0.2u} ps={(fingers+1)*0.9u} pd={(fingers+1)*0.9u}
XN3 N2 VBN N3 VSS sg13_hv_nmos w={fingers*0.5u} ng={fingers} l=10u as={(fingers+1)*0.5u*0.2u} ad={(fingers+1)*0.5u*0.2u} ps={(fingers+1)*0.9u} pd={(fingers+1)*0.9u}
XN4 N3 VBN N4 VSS sg13_hv_nmos w={fingers*0.5u} ng={fingers} l=10u as={(fingers+1)*0.5u*0.2u} ad={(fingers+1)*0.5u*0.2u} ps={(fingers+1)*0.9u} pd={(fingers+1)*0.9u}
XN5 N4 VBN N5 VSS sg13_hv_nmos w={fingers*0.5u} ng={fingers} l=10u as={(fingers+1)*0.5u*0.2u} ad={(fingers+1)*0.5u*0.2u} ps={(fingers+1)*0.9u} pd={(fingers+1)*0.9u}
XN6 N5 VBN N6 VSS sg13_hv_nmos w={fingers*0.5u} ng={fingers} l=10u as={(fingers+1)*0.5u*0.2u} ad={(fingers+1)*0.5u*0.2u} ps={(fingers+1)*0.9u} pd={(fingers+1)*0.9u}
XN7 N6 VBN N7 VSS sg13_hv_nmos w={fingers*0.5u} ng={fingers} l=10u as={(fingers+1)*0.5u*0.2u} ad={(fingers+1)*0.5u*0.2u} ps={(fingers+1)*0.9u} pd={(fingers+1)*0.9u}
XN8 N7 VBN SRC VSS sg13_hv_nmos w={fingers*0.5u} ng={fingers} l=10u as={(fingers+1)*0.5u*0.2u} ad={(fingers+1)*0.5u*0.2u} ps={(fingers+1)*0.9u} pd={(fingers+1)*0.9u}
.ends
