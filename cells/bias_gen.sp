.subckt bias_gen VDD VSS IREF VBN IB1 IB2 IBQ IBC IBO

* REFERENCE DIODE
XR1 IREF IREF R1 VSS sg13_hv_nmos w=18u ng=18 l=10u as=3.8p ad=3.8p ps=26.6u pd=26.6u ; 18 mirror fingers of W/L = 1u/20u, 5.6 nA each
XR2 R1 IREF VSS VSS sg13_hv_nmos w=18u ng=18 l=10u as=3.8p ad=3.8p ps=26.6u pd=26.6u

* BIAS OUTPUTS
XO1A IB1 IREF O1 VSS sg13_hv_nmos w=9u ng=9 l=10u as=2p ad=2p ps=14u pd=14u ; 9 fingers, 50 nA, L = 20u for output resistance
XO1B O1 IREF VSS VSS sg13_hv_nmos w=9u ng=9 l=10u as=2p ad=2p ps=14u pd=14u
XO2A IB2 IREF O2 VSS sg13_hv_nmos w=9u ng=9 l=10u as=2p ad=2p ps=14u pd=14u
XO2B O2 IREF VSS VSS sg13_hv_nmos w=9u ng=9 l=10u as=2p ad=2p ps=14u pd=14u
XOQA IBQ IREF OQ VSS sg13_hv_nmos w=9u ng=9 l=10u as=2p ad=2p ps=14u pd=14u
XOQB OQ IREF VSS VSS sg13_hv_nmos w=9u ng=9 l=10u as=2p ad=2p ps=14u pd=14u
XOCA IBC IREF OC VSS sg13_hv_nmos w=9u ng=9 l=10u as=2p ad=2p ps=14u pd=14u
XOCB OC IREF VSS VSS sg13_hv_nmos w=9u ng=9 l=10u as=2p ad=2p ps=14u pd=14u
XOOA IBO IREF OO VSS sg13_hv_nmos w=9u ng=9 l=10u as=2p ad=2p ps=14u pd=14u
XOOB OO IREF VSS VSS sg13_hv_nmos w=9u ng=9 l=10u as=2p ad=2p ps=14u pd=14u

* DAC REFERENCE BRANCH
XK1 PG IREF K1 VSS sg13_hv_nmos w=2u ng=2 l=10u as=0.6p ad=0.6p ps=4.2u pd=4.2u ; 2 fingers, 11.1 nA
XK2 K1 IREF VSS VSS sg13_hv_nmos w=2u ng=2 l=10u as=0.6p ad=0.6p ps=4.2u pd=4.2u
XP1A PG PG P1 VDD sg13_hv_pmos w=2u ng=2 l=10u as=0.6p ad=0.6p ps=4.2u pd=4.2u ; 1:1, L = 20u
XP1B P1 PG VDD VDD sg13_hv_pmos w=2u ng=2 l=10u as=0.6p ad=0.6p ps=4.2u pd=4.2u
XP2A VBN PG P2 VDD sg13_hv_pmos w=2u ng=2 l=10u as=0.6p ad=0.6p ps=4.2u pd=4.2u
XP2B P2 PG VDD VDD sg13_hv_pmos w=2u ng=2 l=10u as=0.6p ad=0.6p ps=4.2u pd=4.2u

* DAC replica, 103 unit fingers. The branch runs 2% above 11.1 nA from the
* drain voltages of its two mirrors, so 103 rather than 101 fingers give
* 110 pA a finger. The select replica is held on from VDD.
XD1 VBN VBN D1 VSS sg13_hv_nmos w=51.5u ng=103 l=10u as=10.4p ad=10.4p ps=93.6u pd=93.6u ; 8 x L = 10u, the DAC unit
XD2 D1 VBN D2 VSS sg13_hv_nmos w=51.5u ng=103 l=10u as=10.4p ad=10.4p ps=93.6u pd=93.6u
XD3 D2 VBN D3 VSS sg13_hv_nmos w=51.5u ng=103 l=10u as=10.4p ad=10.4p ps=93.6u pd=93.6u
XD4 D3 VBN D4 VSS sg13_hv_nmos w=51.5u ng=103 l=10u as=10.4p ad=10.4p ps=93.6u pd=93.6u
XD5 D4 VBN D5 VSS sg13_hv_nmos w=51.5u ng=103 l=10u as=10.4p ad=10.4p ps=93.6u pd=93.6u
XD6 D5 VBN D6 VSS sg13_hv_nmos w=51.5u ng=103 l=10u as=10.4p ad=10.4p ps=93.6u pd=93.6u
XD7 D6 VBN D7 VSS sg13_hv_nmos w=51.5u ng=103 l=10u as=10.4p ad=10.4p ps=93.6u pd=93.6u
XD8 D7 VBN D8 VSS sg13_hv_nmos w=51.5u ng=103 l=10u as=10.4p ad=10.4p ps=93.6u pd=93.6u
XDS D8 VDD VSS VSS sg13_hv_nmos w=0.6u l=0.78u as=0.24p ad=0.24p ps=2u pd=2u ; W/L = 103 x 0.3u/40u

* WIRING
CwIREF IREF VSS 50f ; pad route
CwVBN VBN VSS 100f ; gate line across three arrays
.ends
