.subckt out_buf_core VDD VSS INP INN OUT IBIAS

* BIAS
XB0 IBIAS IBIAS B0 VDD sg13_hv_pmos w=1u l=10u as=0.4p ad=0.4p ps=2.8u pd=2.8u ; IBIAS diode, 50 nA
XB0S B0 IBIAS VDD VDD sg13_hv_pmos w=1u l=10u as=0.4p ad=0.4p ps=2.8u pd=2.8u
XB1 NB IBIAS B1 VDD sg13_hv_pmos w=1u l=10u as=0.4p ad=0.4p ps=2.8u pd=2.8u
XB1S B1 IBIAS VDD VDD sg13_hv_pmos w=1u l=10u as=0.4p ad=0.4p ps=2.8u pd=2.8u
XB2 NB NB B2 VSS sg13_hv_nmos w=1u l=10u as=0.4p ad=0.4p ps=2.8u pd=2.8u ; tail unit, 50 nA
XB2S B2 NB VSS VSS sg13_hv_nmos w=1u l=10u as=0.4p ad=0.4p ps=2.8u pd=2.8u
XT TAIL NB T1 VSS sg13_hv_nmos w=8u ng=8 l=10u as=1.8p ad=1.8p ps=12.6u pd=12.6u ; 8 units, 400 nA
XTS T1 NB VSS VSS sg13_hv_nmos w=8u ng=8 l=10u as=1.8p ad=1.8p ps=12.6u pd=12.6u

* INPUT PAIR
XM1 D1 INP TAIL VSS sg13_hv_nmos w=40u ng=4 l=10u as=10p ad=10p ps=52u pd=52u ; 400 um2 each for flicker noise
XM2 OUT INN TAIL VSS sg13_hv_nmos w=40u ng=4 l=10u as=10p ad=10p ps=52u pd=52u

* MIRROR LOAD
XM3 D1 D1 M3 VDD sg13_hv_pmos w=2u l=10u as=0.8p ad=0.8p ps=4.8u pd=4.8u ; W/L = 2u/20u keeps gm below the pair's, so its flicker noise is divided down
XM3S M3 D1 VDD VDD sg13_hv_pmos w=2u l=10u as=0.8p ad=0.8p ps=4.8u pd=4.8u
XM4 OUT D1 M4 VDD sg13_hv_pmos w=2u l=10u as=0.8p ad=0.8p ps=4.8u pd=4.8u
XM4S M4 D1 VDD VDD sg13_hv_pmos w=2u l=10u as=0.8p ad=0.8p ps=4.8u pd=4.8u

* WIRING
CwD1 D1 VSS 5f ; mirror gate line
CwTAIL TAIL VSS 5f
.ends

* The loop is closed here at the pin, so the stability bench can open it on
* out_buf_core with the same devices.
.subckt out_buf VDD VSS IN OUT IBIAS
Xcore VDD VSS IN OUT OUT IBIAS out_buf_core
CwOUT OUT VSS 20f ; route to the pin driver
.ends
