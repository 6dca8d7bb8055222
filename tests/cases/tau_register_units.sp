.subckt other VC a
R9 VC a 1k
.ends other
.subckt tau_register VDD VSS VC SWD PREN SEL0 SEL1 SEL2 SEL3 CTB0 CTB1 CTB2 CTB3 CTB4 CTB5 CTB6 CTB7 LDC LDF
C0 VC VSS {900f*cap_scale}
Ru0 VC a0 {15.625k*res_scale}
Ru1 a1 vc {15.625k*res_scale} $ either end may be VC
Ru2 VC
+ a1 {15.625k*res_scale}
Rlc VC lc {488.3*res_scale}
Rx a0 a1 1meg
Cb1 k1 VDD {0.5f*cap_scale}
Cb7 k7 VDD {120f*cap_scale}
.ends tau_register
