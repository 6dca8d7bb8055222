.subckt tau_slicer VDD VSS VC AZ CMP

* threshold: during AZ the first stage stores its own trip point on x with VC at VDD and azb at VSS.
* azb then rises, so x is back at that trip point when VC has fallen by VDD Cref/Cin, at 0.4 VDD
* whatever the inverters' thresholds; the capacitor ratio is the only thing the two slicers must match
Cin VC x {8f*cap_scale}
Cref x azb {4.8f*cap_scale}
NIazp azb AZ VDD VDD pmos_rvt l=21n nfin=4
NIazn azb AZ VSS VSS nmos_rvt l=21n nfin=4

* first stage, auto-zeroed; the switch is regular-threshold because the low-threshold one leaked x
* away at 125 C, and 16 fins settle x within a 0.2 ns AZ
NI1p o1 x VDD VDD pmos_rvt l=21n nfin=8
NI1n o1 x VSS VSS nmos_rvt l=21n nfin=8
NS1 x AZ o1 VSS nmos_rvt l=21n nfin=16

* second stage, auto-zeroed, so the output stage's threshold refers to x divided by both gains;
* skewed so that its trip point holds the output NMOS on during AZ
Cc o1 x2 {2f*cap_scale}
NI2p o2 x2 VDD VDD pmos_rvt l=21n nfin=4
NI2n o2 x2 VSS VSS nmos_rvt l=21n nfin=1
NS2 x2 AZ o2 VSS nmos_rvt l=21n nfin=4

* output, supplied from azb so that CMP is low while AZ is high
NI3p CMP o2 azb VDD pmos_rvt l=21n nfin=2
NI3n CMP o2 VSS VSS nmos_rvt l=21n nfin=4

* wire load
Cw_x x VSS {wire_cap}
Cw_azb azb VSS {wire_cap}
Cw_o1 o1 VSS {wire_cap}
Cw_x2 x2 VSS {wire_cap}
Cw_o2 o2 VSS {wire_cap}
.ends tau_slicer
