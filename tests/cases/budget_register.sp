.subckt tau_register VDD VSS VC SWD PREN
C0 VC VSS {118f*cap_scale}
Npre VC PREN VDD VDD pmos_rvt l=21n nfin=80
Ru0 VC a0 {100k*res_scale}
Ru1 VC a1 {100k*res_scale}
.ends
.subckt tau_slicer VDD VSS VC AZ CMP
Cin VC x {8f*cap_scale}
Cref x azb {4.8f*cap_scale}
.ends
