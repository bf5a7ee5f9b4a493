.subckt bias_gen VDD VSS IREF VBN ITUNE1 IB1 IB2 IBQ IBC IBO READY READYB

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
XP2A D PG P2 VDD sg13_hv_pmos w=2u ng=2 l=10u as=0.6p ad=0.6p ps=4.2u pd=4.2u
XP2B P2 PG VDD VDD sg13_hv_pmos w=2u ng=2 l=10u as=0.6p ad=0.6p ps=4.2u pd=4.2u

* DAC REPLICA
* The replica sinks the reference current from D, and the follower below
* closes the loop on its gate, so its current matches the reference at any
* follower VGS. The select replica is held on from VDD.
XD1 D VBN D1 VSS sg13_hv_nmos w=51.5u ng=103 l=10u as=10.4p ad=10.4p ps=93.6u pd=93.6u ; 103 unit fingers, 8 x L = 10u as in the DAC
XD2 D1 VBN D2 VSS sg13_hv_nmos w=51.5u ng=103 l=10u as=10.4p ad=10.4p ps=93.6u pd=93.6u
XD3 D2 VBN D3 VSS sg13_hv_nmos w=51.5u ng=103 l=10u as=10.4p ad=10.4p ps=93.6u pd=93.6u
XD4 D3 VBN D4 VSS sg13_hv_nmos w=51.5u ng=103 l=10u as=10.4p ad=10.4p ps=93.6u pd=93.6u
XD5 D4 VBN D5 VSS sg13_hv_nmos w=51.5u ng=103 l=10u as=10.4p ad=10.4p ps=93.6u pd=93.6u
XD6 D5 VBN D6 VSS sg13_hv_nmos w=51.5u ng=103 l=10u as=10.4p ad=10.4p ps=93.6u pd=93.6u
XD7 D6 VBN D7 VSS sg13_hv_nmos w=51.5u ng=103 l=10u as=10.4p ad=10.4p ps=93.6u pd=93.6u
XD8 D7 VBN D8 VSS sg13_hv_nmos w=51.5u ng=103 l=10u as=10.4p ad=10.4p ps=93.6u pd=93.6u
XDS D8 VDD VSS VSS sg13_hv_nmos w=0.6u l=0.78u as=0.24p ad=0.24p ps=2u pd=2u ; W/L = 103 x 0.3u/40u

* GATE LINE FOLLOWER
XF VDD D VBN VSS sg13_hv_nmos w=4u l=2u as=1.2p ad=1.2p ps=8.6u pd=8.6u ; weak inversion at 45 nA, sources microamps while slewing
XFS1 VBN IREF F1 VSS sg13_hv_nmos w=8u ng=8 l=10u as=1.8p ad=1.8p ps=12.6u pd=12.6u ; 8 fingers, 45 nA sets the line pole
XFS2 F1 IREF VSS VSS sg13_hv_nmos w=8u ng=8 l=10u as=1.8p ad=1.8p ps=12.6u pd=12.6u

* LOOP COMPENSATION
* D integrates on CC, and RZ puts a zero below crossover, so the line pole
* near 8 krad/s costs little phase. Crossover is about 28 krad/s at tt.
XRZ1 D Z1 VSS rhigh w=0.5u l=900u b=0 ; 6 x 2.7 Mohm, 16 Mohm zero resistor
XRZ2 Z1 Z2 VSS rhigh w=0.5u l=900u b=0
XRZ3 Z2 Z3 VSS rhigh w=0.5u l=900u b=0
XRZ4 Z3 Z4 VSS rhigh w=0.5u l=900u b=0
XRZ5 Z4 Z5 VSS rhigh w=0.5u l=900u b=0
XRZ6 Z5 Z VSS rhigh w=0.5u l=900u b=0
XCC Z VSS cap_cmim w=52u l=52u ; 4 pF

* SETTLING DETECTOR
* A 16-finger replica on the gate line, mirrored 1:4, is compared with one
* reference finger, so SET rises once the replicas carry about 77 % of their
* final current.
XE1 E VBN E1 VSS sg13_hv_nmos w=8u ng=16 l=10u as=1.7p ad=1.7p ps=15.3u pd=15.3u ; 16 unit fingers, 1.8 nA
XE2 E1 VBN E2 VSS sg13_hv_nmos w=8u ng=16 l=10u as=1.7p ad=1.7p ps=15.3u pd=15.3u
XE3 E2 VBN E3 VSS sg13_hv_nmos w=8u ng=16 l=10u as=1.7p ad=1.7p ps=15.3u pd=15.3u
XE4 E3 VBN E4 VSS sg13_hv_nmos w=8u ng=16 l=10u as=1.7p ad=1.7p ps=15.3u pd=15.3u
XE5 E4 VBN E5 VSS sg13_hv_nmos w=8u ng=16 l=10u as=1.7p ad=1.7p ps=15.3u pd=15.3u
XE6 E5 VBN E6 VSS sg13_hv_nmos w=8u ng=16 l=10u as=1.7p ad=1.7p ps=15.3u pd=15.3u
XE7 E6 VBN E7 VSS sg13_hv_nmos w=8u ng=16 l=10u as=1.7p ad=1.7p ps=15.3u pd=15.3u
XE8 E7 VBN E8 VSS sg13_hv_nmos w=8u ng=16 l=10u as=1.7p ad=1.7p ps=15.3u pd=15.3u
XES E8 VDD VSS VSS sg13_hv_nmos w=0.3u l=2.5u as=0.12p ad=0.12p ps=1.4u pd=1.4u ; W/L = 16 x 0.3u/40u
XEP E E VDD VDD sg13_hv_pmos w=2u l=10u as=0.8p ad=0.8p ps=4.8u pd=4.8u
XEC SET E VDD VDD sg13_hv_pmos w=8u ng=4 l=10u as=2p ad=2p ps=12u pd=12u ; 4 x the replica, 7.2 nA
XEN1 SET IREF EN VSS sg13_hv_nmos w=1u l=10u as=0.4p ad=0.4p ps=2.8u pd=2.8u ; one reference finger, 5.6 nA
XEN2 EN IREF VSS VSS sg13_hv_nmos w=1u l=10u as=0.4p ad=0.4p ps=2.8u pd=2.8u

* ITUNE1 DETECTOR
* A quarter of G1's tune diode is compared with DAC units on the gate line,
* so the threshold is a number of LSB at every corner. Two units (code 8)
* while READY is low, one (code 4) once it is high.
XT ON ITUNE1 VDD VDD sg13_hv_pmos w=4u ng=2 l=10u as=1.2p ad=1.2p ps=6.4u pd=6.4u ; 2 of XM13's 8 fingers
XU1A ON VBN U11 VSS sg13_hv_nmos w=0.5u l=10u as=0.2p ad=0.2p ps=1.8u pd=1.8u ; one DAC unit finger, 8 x L = 10u
XU1B U11 VBN U12 VSS sg13_hv_nmos w=0.5u l=10u as=0.2p ad=0.2p ps=1.8u pd=1.8u
XU1C U12 VBN U13 VSS sg13_hv_nmos w=0.5u l=10u as=0.2p ad=0.2p ps=1.8u pd=1.8u
XU1D U13 VBN U14 VSS sg13_hv_nmos w=0.5u l=10u as=0.2p ad=0.2p ps=1.8u pd=1.8u
XU1E U14 VBN U15 VSS sg13_hv_nmos w=0.5u l=10u as=0.2p ad=0.2p ps=1.8u pd=1.8u
XU1F U15 VBN U16 VSS sg13_hv_nmos w=0.5u l=10u as=0.2p ad=0.2p ps=1.8u pd=1.8u
XU1G U16 VBN U17 VSS sg13_hv_nmos w=0.5u l=10u as=0.2p ad=0.2p ps=1.8u pd=1.8u
XU1H U17 VBN U1 VSS sg13_hv_nmos w=0.5u l=10u as=0.2p ad=0.2p ps=1.8u pd=1.8u
XU1S U1 VDD U1A VSS sg13_hv_nmos w=0.3u l=10u as=0.12p ad=0.12p ps=1.4u pd=1.4u ; LSB select, 4 x 0.3u/10u
XU1T U1A VDD U1B VSS sg13_hv_nmos w=0.3u l=10u as=0.12p ad=0.12p ps=1.4u pd=1.4u
XU1U U1B VDD U1C VSS sg13_hv_nmos w=0.3u l=10u as=0.12p ad=0.12p ps=1.4u pd=1.4u
XU1V U1C VDD VSS VSS sg13_hv_nmos w=0.3u l=10u as=0.12p ad=0.12p ps=1.4u pd=1.4u
XU2A ON VBN U21 VSS sg13_hv_nmos w=0.5u l=10u as=0.2p ad=0.2p ps=1.8u pd=1.8u ; one DAC unit finger, 8 x L = 10u
XU2B U21 VBN U22 VSS sg13_hv_nmos w=0.5u l=10u as=0.2p ad=0.2p ps=1.8u pd=1.8u
XU2C U22 VBN U23 VSS sg13_hv_nmos w=0.5u l=10u as=0.2p ad=0.2p ps=1.8u pd=1.8u
XU2D U23 VBN U24 VSS sg13_hv_nmos w=0.5u l=10u as=0.2p ad=0.2p ps=1.8u pd=1.8u
XU2E U24 VBN U25 VSS sg13_hv_nmos w=0.5u l=10u as=0.2p ad=0.2p ps=1.8u pd=1.8u
XU2F U25 VBN U26 VSS sg13_hv_nmos w=0.5u l=10u as=0.2p ad=0.2p ps=1.8u pd=1.8u
XU2G U26 VBN U27 VSS sg13_hv_nmos w=0.5u l=10u as=0.2p ad=0.2p ps=1.8u pd=1.8u
XU2H U27 VBN U2 VSS sg13_hv_nmos w=0.5u l=10u as=0.2p ad=0.2p ps=1.8u pd=1.8u
XU2S U2 READYB U2A VSS sg13_hv_nmos w=0.3u l=10u as=0.12p ad=0.12p ps=1.4u pd=1.4u ; hysteresis unit, off while READY is high
XU2T U2A VDD U2B VSS sg13_hv_nmos w=0.3u l=10u as=0.12p ad=0.12p ps=1.4u pd=1.4u
XU2U U2B VDD U2C VSS sg13_hv_nmos w=0.3u l=10u as=0.12p ad=0.12p ps=1.4u pd=1.4u
XU2V U2C VDD VSS VSS sg13_hv_nmos w=0.3u l=10u as=0.12p ad=0.12p ps=1.4u pd=1.4u

* READY
* READY's pull-down is made stronger than its pull-up, so it stays near VSS
* while VDD is still below the device thresholds at power-up.
XGP1 READYB ON VDD VDD sg13_hv_pmos w=1u l=0.5u as=0.4p ad=0.4p ps=2.8u pd=2.8u ; NAND of ON and SET
XGP2 READYB SET VDD VDD sg13_hv_pmos w=1u l=0.5u as=0.4p ad=0.4p ps=2.8u pd=2.8u
XGN1 READYB ON G1 VSS sg13_hv_nmos w=0.5u l=2u as=0.2p ad=0.2p ps=1.8u pd=1.8u ; L = 2u limits crowbar current on slow edges
XGN2 G1 SET VSS VSS sg13_hv_nmos w=0.5u l=2u as=0.2p ad=0.2p ps=1.8u pd=1.8u
XIP READY READYB VDD VDD sg13_hv_pmos w=0.5u l=4u as=0.2p ad=0.2p ps=1.8u pd=1.8u
XIN READY READYB VSS VSS sg13_hv_nmos w=2u l=0.5u as=0.8p ad=0.8p ps=4.8u pd=4.8u

* WIRING
CwIREF IREF VSS 50f ; pad route
CwVBN VBN VSS 100f ; gate line across three arrays
.ends
