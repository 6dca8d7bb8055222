.subckt tau_register VDD VSS VC SWD PREN SEL0 SEL1 SEL2 SEL3 CTB0 CTB1 CTB2 CTB3 CTB4 CTB5 CTB6 CTB7 LDC LDF
C0 VC VSS {0.9p*cap_scale}
Rpu0 VDD gb0 {50k*res_scale}
.ends
.subckt tau_slicer VDD VSS VC AZ CMP
Cin VC x {0.9p*cap_scale}
Cref x azb {0.54p*cap_scale}
.ends
