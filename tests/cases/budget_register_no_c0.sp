.subckt tau_register VDD VSS VC SWD PREN
Ru0 VC a0 {100k*res_scale}
.ends
.subckt tau_slicer VDD VSS VC AZ CMP
Cin VC x {8f*cap_scale}
Cref x azb {4.8f*cap_scale}
.ends
