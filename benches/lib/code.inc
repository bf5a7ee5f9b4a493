* DAC selects at VDDD levels from the parameter code
VT0 t0_src 0 {vddd*(floor(code/64) > 0)}
RT0 t0_src t0 1k
VT1 t1_src 0 {vddd*(floor(code/64) > 1)}
RT1 t1_src t1 1k
VT2 t2_src 0 {vddd*(floor(code/64) > 2)}
RT2 t2_src t2 1k
VT3 t3_src 0 {vddd*(floor(code/64) > 3)}
RT3 t3_src t3 1k
VT4 t4_src 0 {vddd*(floor(code/64) > 4)}
RT4 t4_src t4 1k
VT5 t5_src 0 {vddd*(floor(code/64) > 5)}
RT5 t5_src t5 1k
VT6 t6_src 0 {vddd*(floor(code/64) > 6)}
RT6 t6_src t6 1k
VT7 t7_src 0 {vddd*(floor(code/64) > 7)}
RT7 t7_src t7 1k
VT8 t8_src 0 {vddd*(floor(code/64) > 8)}
RT8 t8_src t8 1k
VT9 t9_src 0 {vddd*(floor(code/64) > 9)}
RT9 t9_src t9 1k
VT10 t10_src 0 {vddd*(floor(code/64) > 10)}
RT10 t10_src t10 1k
VT11 t11_src 0 {vddd*(floor(code/64) > 11)}
RT11 t11_src t11 1k
VT12 t12_src 0 {vddd*(floor(code/64) > 12)}
RT12 t12_src t12 1k
VT13 t13_src 0 {vddd*(floor(code/64) > 13)}
RT13 t13_src t13 1k
VT14 t14_src 0 {vddd*(floor(code/64) > 14)}
RT14 t14_src t14 1k
VB0 b0_src 0 {vddd*(floor(code/1) - 2*floor(code/2))}
RB0 b0_src b0 1k
VB1 b1_src 0 {vddd*(floor(code/2) - 2*floor(code/4))}
RB1 b1_src b1 1k
VB2 b2_src 0 {vddd*(floor(code/4) - 2*floor(code/8))}
RB2 b2_src b2 1k
VB3 b3_src 0 {vddd*(floor(code/8) - 2*floor(code/16))}
RB3 b3_src b3 1k
VB4 b4_src 0 {vddd*(floor(code/16) - 2*floor(code/32))}
RB4 b4_src b4 1k
VB5 b5_src 0 {vddd*(floor(code/32) - 2*floor(code/64))}
RB5 b5_src b5 1k
