.subckt tgate A B EN ENB VDD VSS
* nMOS carries the low end of 1.7 to 2.5 V, pMOS the rest
* L = 1u keeps the off leakage and the hold-node charge injection low
XMN A EN B VSS sg13_hv_nmos w=1u l=1u ng=1 as=0.4p ad=0.4p ps=2.8u pd=2.8u
XMP A ENB B VDD sg13_hv_pmos w=2u l=1u ng=1 as=0.8p ad=0.8p ps=4.8u pd=4.8u
.ends tgate
