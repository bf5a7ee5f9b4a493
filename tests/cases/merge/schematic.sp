.subckt cell VDD VSS A B
XMAIN S G A VSS sg13_hv_nmos w=3u l=10u ng=3 as=0.6p ad=0.6p ps=4u pd=4u ; three fingers
XSIDE B G S VSS sg13_hv_nmos w=2u l=10u ng=1 as=0.1p ad=0.1p ps=1u pd=1u
.ends
