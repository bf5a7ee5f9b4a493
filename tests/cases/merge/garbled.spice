.subckt cell VDD VSS A B
X0 A G S VSS sg13_hv_nmos ad=0.1p pd=1u as=0.2p ps=2u w=1u l=ten pre_layout=0
.ends
