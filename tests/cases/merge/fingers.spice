* three fingers of one device, the middle one drawn the other way round
.subckt cell VDD VSS A B
X0 A G S VSS sg13_hv_nmos ad=0.1p pd=1u as=0.2p ps=2u w=1u l=10u pre_layout=0
X1 S G A VSS sg13_hv_nmos ad=0.2p pd=2u as=0.1p ps=1u w=1u l=10u pre_layout=0
X2 A G S VSS sg13_hv_nmos ad=0.1p pd=1u as=0.2p ps=2u w=1u l=10u pre_layout=0
X3 B G S VSS sg13_hv_nmos ad=0.1p pd=1u as=0.1p ps=1u w=2u l=10u pre_layout=0
C0 A B 3f
C1 B A 2f
C2 A VSS 0.05f
Rfloat0 n1 0 1e15
.ends
