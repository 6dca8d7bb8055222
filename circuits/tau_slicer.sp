.subckt tau_slicer VDD VSS VC AZ CMP

* threshold: during AZ the first stage stores its own trip point on x with VC at VDD and azb at VSS.
* azb then rises, so x is back at that trip point when VC has fallen by VDD Cref/Cin, at 0.4 VDD
* whatever the inverters' thresholds; the capacitor ratio is the only thing the two slicers must match.
* With x floating, the azb step lifts VC by about a third of VDD unless the precharge still holds VC,
* so PREN must stay low until azb is up.
Cin VC x {0.9p*cap_scale} $ kT/C on x, about 1.5 ps a conversion for both slicers at ss
Cref x azb {0.54p*cap_scale}
NIazp azb AZ VDD VDD pmos_rvt l=21n nfin=192 $ regular threshold: turns on only after AZ has opened the switches
NIazn azb AZ VSS VSS nmos_slvt l=21n nfin=256 $ azb down well ahead of the end of the reset

* first stage, auto-zeroed; x holds about 1.7 pF with the gates, so the loop's speed is gm over that
NI1p o1 x VDD VDD pmos_lvt l=21n nfin=384 $ low threshold for gm per fin, which sets the settling and the Miller load
NI1n o1 x VSS VSS nmos_lvt l=21n nfin=384
NS1 x AZ o1 VSS nmos_rvt l=21n nfin=64 $ small for little channel charge, and regular threshold against leakage at 125 C
Co1 o1 VSS {30f*cap_scale} $ limits the first stage's noise bandwidth; more slows the reset's settling

* second stage, auto-zeroed, so the output stage's threshold refers to x divided by both gains;
* skewed so that its trip point holds the output NMOS on during AZ
Cc o1 x2 {50f*cap_scale}
NI2p o2 x2 VDD VDD pmos_rvt l=21n nfin=128
NI2n o2 x2 VSS VSS nmos_rvt l=21n nfin=32
NS2 x2 AZ o2 VSS nmos_lvt l=21n nfin=48 $ low threshold: at x2's 0.39 V a regular one barely conducts at ss

* output, supplied from azb so that CMP is low while AZ is high
NI3p CMP o2 azb VDD pmos_rvt l=21n nfin=2
NI3n CMP o2 VSS VSS nmos_rvt l=21n nfin=16 $ with NS2 lifting o2, CMP is below VDD/2 within 0.1 ns of AZ at ss

* wire load
Cw_x x VSS {wire_cap}
Cw_azb azb VSS {wire_cap}
Cw_o1 o1 VSS {wire_cap}
Cw_x2 x2 VSS {wire_cap}
Cw_o2 o2 VSS {wire_cap}
.ends tau_slicer
