.subckt tau_register VDD VSS VC SWD PREN SEL0 SEL1 SEL2 SEL3 CTB0 CTB1 CTB2 CTB3 CTB4 CTB5 CTB6 CTB7 LDC LDF
C0 VC VSS {0.9p*cap_scale}
Npre VC PREN VDD VDD pmos_rvt l=21n nfin=640
Ru0 VC a0 {15.625k*res_scale}
Ru1 VC a1 {15.625k*res_scale}
.ends
.subckt tau_slicer VDD VSS VC AZ CMP
Cin VC x {0.9p*cap_scale}
Cref x azb {0.54p*cap_scale}
Co1 o1 VSS {200f*cap_scale}
Cc o1 x2 {50f*cap_scale}
.ends
