.subckt level_down VDDD VSS IN OUT
* hv gates take the 3.3 V input directly on the VDDD rail
XMN1 INB IN VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.2p ad=0.2p ps=1.8u pd=1.8u
XMP1 INB IN VDDD VDDD sg13_hv_pmos w=1.5u l=0.4u ng=1 as=0.6p ad=0.6p ps=3.8u pd=3.8u
XMN2 OUT INB VSS VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.2p ad=0.2p ps=1.8u pd=1.8u
XMP2 OUT INB VDDD VDDD sg13_hv_pmos w=1.5u l=0.4u ng=1 as=0.6p ad=0.6p ps=3.8u pd=3.8u
Cw1 INB VSS 1f  $ short local wire
.ends level_down
