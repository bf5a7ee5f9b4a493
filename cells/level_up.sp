.subckt level_up VDD VDDD VSS IN OUT OUTB

* INPUT INVERTER ON VDDD
XMNI INB IN VSS VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.4p ad=0.4p ps=2.8u pd=2.8u
XMPI INB IN VDDD VDDD sg13_hv_pmos w=3u l=0.4u ng=1 as=1.2p ad=1.2p ps=6.8u pd=6.8u  $ hv pMOS is weak at 1.08 V

* CROSS-COUPLED LATCH
* Pull-downs see only VDDD on their gates, so they are wide and the pMOS
* loads long and narrow to win at VDDD 1.08 V against VDD 3.6 V.
* The latch powers up with OUT low: XMP1 is four times XMP2 and NB carries
* the larger wiring load, so NA wins the race while VDD rises with VDDD still
* below threshold (or absent). The test-mode switches thus start in filter
* mode and do not flip over together when VDDD arrives.
XMN1 NA IN VSS VSS sg13_hv_nmos w=8u l=0.45u ng=2 as=1.6p ad=1.6p ps=10.4u pd=10.4u
XMN2 NB INB VSS VSS sg13_hv_nmos w=8u l=0.45u ng=2 as=1.6p ad=1.6p ps=10.4u pd=10.4u
XMP1 NA NB VDD VDD sg13_hv_pmos w=1.2u l=3u ng=1 as=0.48p ad=0.48p ps=3.2u pd=3.2u  $ 4 x XMP2 sets the power-up state; XMN1 still wins by far
XMP2 NB NA VDD VDD sg13_hv_pmos w=0.3u l=3u ng=1 as=0.12p ad=0.12p ps=1.4u pd=1.4u

* OUTPUT BUFFERS
* NA is low when IN is high
XMN3 OUT NA VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.2p ad=0.2p ps=1.8u pd=1.8u
XMP3 OUT NA VDD VDD sg13_hv_pmos w=1u l=0.4u ng=1 as=0.4p ad=0.4p ps=2.8u pd=2.8u
XMN4 OUTB NB VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.2p ad=0.2p ps=1.8u pd=1.8u
XMP4 OUTB NB VDD VDD sg13_hv_pmos w=1u l=0.4u ng=1 as=0.4p ad=0.4p ps=2.8u pd=2.8u

Cw1 NA VSS 2f  $ latch wiring
Cw2 NB VSS 10f  $ latch wiring and a power-up load, see XMP1
.ends level_up
