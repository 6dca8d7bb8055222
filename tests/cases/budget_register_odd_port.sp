.subckt tau_register VDD VSS VC SWD PREN SEL0 SEL1 SEL2 SEL3 CTB0 TRIM LDC LDF
Ru0 VC a0 {15.625k*res_scale}
.ends
