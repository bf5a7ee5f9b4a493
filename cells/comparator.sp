.subckt comparator VDD VSS INP INN OUT EN ENB IBIAS

* BIAS
* The series switch opens the IBIAS pin when disabled, so bias_gen's 50 nA stops too.
XMPB PB PB VDD VDD sg13_hv_pmos w=1u l=4u ng=1 as=0.4p ad=0.4p ps=2.8u pd=2.8u  $ L = 4u, mirror matching
XMPS PB ENB IBIAS VDD sg13_hv_pmos w=1u l=0.4u ng=1 as=0.4p ad=0.4p ps=2.8u pd=2.8u
XMPN NB PB VDD VDD sg13_hv_pmos w=1u l=4u ng=1 as=0.4p ad=0.4p ps=2.8u pd=2.8u
XMNB NB NB VSS VSS sg13_hv_nmos w=1u l=4u ng=1 as=0.4p ad=0.4p ps=2.8u pd=2.8u  $ 50 nA reference for the sinks

* INPUT STAGE
* 400 nA tail, pair in weak inversion for gm/ID
XMNT TAIL NB VSS VSS sg13_hv_nmos w=8u l=4u ng=8 as=3.2p ad=3.2p ps=17.6u pd=17.6u  $ 8 x MNB
XMN1 D1 INP TAIL VSS sg13_hv_nmos w=8u l=1u ng=2 as=3.2p ad=3.2p ps=17.6u pd=17.6u  $ 8 um2, about 2.5 mV sigma of Vt
XMN2 O1 INN TAIL VSS sg13_hv_nmos w=8u l=1u ng=2 as=3.2p ad=3.2p ps=17.6u pd=17.6u
XMP3 D1 D1 VDD VDD sg13_hv_pmos w=1u l=2u ng=1 as=0.4p ad=0.4p ps=2.8u pd=2.8u
XMP4 O1 D1 VDD VDD sg13_hv_pmos w=1u l=2u ng=1 as=0.4p ad=0.4p ps=2.8u pd=2.8u

* SECOND STAGE
* MP5 copies MP3 at the same current density, so O1 balances at zero input
XMP5 O2 O1 VDD VDD sg13_hv_pmos w=1u l=2u ng=1 as=0.4p ad=0.4p ps=2.8u pd=2.8u
XMN5 O2 NB VSS VSS sg13_hv_nmos w=4u l=4u ng=4 as=1.6p ad=1.6p ps=9.6u pd=9.6u  $ 200 nA, 4 x MNB

* OUTPUT INVERTER
XMN6 OUT O2 VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.2p ad=0.2p ps=1.8u pd=1.8u
XMP6 OUT O2 VDD VDD sg13_hv_pmos w=1u l=0.4u ng=1 as=0.4p ad=0.4p ps=2.8u pd=2.8u

* DISABLE
* Every bias line goes to its off rail and O2 is pulled high, so OUT is low.
XMPD1 PB EN VDD VDD sg13_hv_pmos w=0.5u l=0.4u ng=1 as=0.2p ad=0.2p ps=1.8u pd=1.8u
XMND1 NB ENB VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.2p ad=0.2p ps=1.8u pd=1.8u
XMPD2 O1 EN VDD VDD sg13_hv_pmos w=0.5u l=0.4u ng=1 as=0.2p ad=0.2p ps=1.8u pd=1.8u
XMPD3 O2 EN VDD VDD sg13_hv_pmos w=0.5u l=0.4u ng=1 as=0.2p ad=0.2p ps=1.8u pd=1.8u

Cw1 O1 VSS 2f  $ stage wiring
Cw2 O2 VSS 2f  $ stage wiring
Cw3 TAIL VSS 2f  $ pair wiring
.ends comparator
