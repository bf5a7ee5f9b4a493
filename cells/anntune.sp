.subckt anntune VDD VDDD VSS VIN VCM VOUT IREF T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14
+ B0 B1 B2 B3 B4 B5 DIV4 TM PH HOLD CEN CMPO READY

* BIAS AND TUNING
XBIAS VDD VSS IREF VBN IT1 IB1 IB2 IBQ IBC IBO RDYH RDYB bias_gen
XDAC VDD VSS VBN T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 B0 B1 B2 B3 B4 B5
+ IT1 IT2 ITQ tune_dac

* BIQUAD
XG1 VDD VSS VIN VOUT X VCM IT1 IB1 DIV4H DIV4B gm_cell
XGQ VDD VSS VCM X X X ITQ IBQ DIV4H DIV4B gm_cell
XG2 VDD VSS G2P G2N Y VCM IT2 IB2 DIV4H DIV4B gm_cell
XBUF VDD VSS Y VOUT IBO out_buf

* START-UP PRESET
* X and Y sit at VCM until the tuning currents and the cells are up, because at
* code 16 the cells alone would need about 100 ms to lift them from 0 V.
XSPX VCM X RDYB RDYH VDD VSS tgate
XSPY VCM Y RDYB RDYH VDD VSS tgate
XLRD VDDD VSS RDYH READY level_down

* 20 pF each as four 5 pF units, bottom plate on VSS
XC1A X VSS cap_cmim w=57.74u l=57.74u
XC1B X VSS cap_cmim w=57.74u l=57.74u
XC1C X VSS cap_cmim w=57.74u l=57.74u
XC1D X VSS cap_cmim w=57.74u l=57.74u
XC2A Y VSS cap_cmim w=57.74u l=57.74u
XC2B Y VSS cap_cmim w=57.74u l=57.74u
XC2C Y VSS cap_cmim w=57.74u l=57.74u
XC2D Y VSS cap_cmim w=57.74u l=57.74u

* RANGE SELECT TO 3.3 V
XLD4 VDD VDDD VSS DIV4 DIV4H DIV4B level_up

* TEST-MODE CONTROL TO 3.3 V
XLTM VDD VDDD VSS TM TMH TMB level_up
XLPH VDD VDDD VSS PH PHH PHB level_up
XLHO VDD VDDD VSS HOLD HOLDH HOLDB level_up
XLCE VDD VDDD VSS CEN CENH CENB level_up

* REFERENCE MUXES
* NA is VIN in ramp 1 and VCM in ramp 2, NB the other way round
XSNA1 VIN NA PHB PHH VDD VSS tgate
XSNA2 VCM NA PHH PHB VDD VSS tgate
XSNB1 VCM NB PHB PHH VDD VSS tgate
XSNB2 VIN NB PHH PHB VDD VSS tgate

* G2 INPUT SWITCHES
XSP1 X G2P TMB TMH VDD VSS tgate
XSP2 NA G2P TMH TMB VDD VSS tgate
XSN1 VCM G2N TMB TMH VDD VSS tgate
XSN2 NB G2N TMH TMB VDD VSS tgate

* RAMP RESET
XSHO NB Y HOLDH HOLDB VDD VSS tgate

* COMPARATOR
XCMP VDD VSS Y NA CMPH CENH CENB IBC comparator
XLDN VDDD VSS CMPH CMPO level_down

* WIRE LOAD ESTIMATES
Cw1 X VSS 40f
Cw2 Y VSS 40f
Cw3 VOUT VSS 30f
Cw4 G2P VSS 15f
Cw5 G2N VSS 15f
Cw6 NA VSS 20f
Cw7 NB VSS 20f
Cw8 IT1 VSS 20f
Cw9 IT2 VSS 20f
Cw10 ITQ VSS 20f
Cw11 DIV4H VSS 30f
Cw12 DIV4B VSS 30f
.ends anntune
