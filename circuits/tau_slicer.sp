.subckt tau_slicer VDD VSS VC CMP

* level-crossing slicer: a minimum inverter sets the threshold near VDD/2 and loads VC least;
* CMP rises when VC falls through it, and the 2-fin output drives the TDC and the control
NIs1p s1 VC VDD VDD pmos_rvt l=21n nfin=1
NIs1n s1 VC VSS VSS nmos_rvt l=21n nfin=1
NIs2p s2 s1 VDD VDD pmos_rvt l=21n nfin=1
NIs2n s2 s1 VSS VSS nmos_rvt l=21n nfin=1
NIs3p CMP s2 VDD VDD pmos_rvt l=21n nfin=2
NIs3n CMP s2 VSS VSS nmos_rvt l=21n nfin=2

* wire load
Cw_s1 s1 VSS {wire_cap}
Cw_s2 s2 VSS {wire_cap}
.ends tau_slicer
