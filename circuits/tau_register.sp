.subckt tau_register VDD VSS VC SWD PREN SEL0 SEL1 SEL2 SEL3 CT0 CT1 CT2 CT3 CT4 CT5 CT6 CT7 CTB0 CTB1 CTB2
+ CTB3 CTB4 CTB5 CTB6 CTB7 LDC LDF

* hold capacitor: 128 fF on VC with the bank switches, precharge drain and wire
C0 VC VSS {125f*cap_scale}

* precharge, 80 fins settle C0 and the bank to 1e-4 within 0.15 ns
Npre VC PREN VDD VDD pmos_rvt l=21n nfin=80

* unit resistors, each with its own discharge switch and gate driver; a unit's select line is
* its driver's supply, so the switches of deselected units stay off
* 24-fin switches keep the on-resistance under 0.5% of RU at ss with passives at -20%
Ru0 VC a0 {100k*res_scale}
Nsw0 a0 g0 VSS VSS nmos_rvt l=21n nfin=24
Ngp0 g0 SWD SEL0 VDD pmos_rvt l=21n nfin=3
Ngn0 g0 SWD VSS VSS nmos_rvt l=21n nfin=3
Ru1 VC a1 {100k*res_scale}
Nsw1 a1 g1 VSS VSS nmos_rvt l=21n nfin=24
Ngp1 g1 SWD SEL1 VDD pmos_rvt l=21n nfin=3
Ngn1 g1 SWD VSS VSS nmos_rvt l=21n nfin=3
Ru2 VC a2 {100k*res_scale}
Nsw2 a2 g2 VSS VSS nmos_rvt l=21n nfin=24
Ngp2 g2 SWD SEL1 VDD pmos_rvt l=21n nfin=3
Ngn2 g2 SWD VSS VSS nmos_rvt l=21n nfin=3
Ru3 VC a3 {100k*res_scale}
Nsw3 a3 g3 VSS VSS nmos_rvt l=21n nfin=24
Ngp3 g3 SWD SEL2 VDD pmos_rvt l=21n nfin=3
Ngn3 g3 SWD VSS VSS nmos_rvt l=21n nfin=3
Ru4 VC a4 {100k*res_scale}
Nsw4 a4 g4 VSS VSS nmos_rvt l=21n nfin=24
Ngp4 g4 SWD SEL2 VDD pmos_rvt l=21n nfin=3
Ngn4 g4 SWD VSS VSS nmos_rvt l=21n nfin=3
Ru5 VC a5 {100k*res_scale}
Nsw5 a5 g5 VSS VSS nmos_rvt l=21n nfin=24
Ngp5 g5 SWD SEL2 VDD pmos_rvt l=21n nfin=3
Ngn5 g5 SWD VSS VSS nmos_rvt l=21n nfin=3
Ru6 VC a6 {100k*res_scale}
Nsw6 a6 g6 VSS VSS nmos_rvt l=21n nfin=24
Ngp6 g6 SWD SEL2 VDD pmos_rvt l=21n nfin=3
Ngn6 g6 SWD VSS VSS nmos_rvt l=21n nfin=3
Ru7 VC a7 {100k*res_scale}
Nsw7 a7 g7 VSS VSS nmos_rvt l=21n nfin=24
Ngp7 g7 SWD SEL3 VDD pmos_rvt l=21n nfin=3
Ngn7 g7 SWD VSS VSS nmos_rvt l=21n nfin=3

* lead-in: coarse part at RU/32, fine part at RU/8
Rlc VC lc {3.125k*res_scale}
Nlc lc LDC VSS VSS nmos_rvt l=21n nfin=16
Rlf VC lf {12.5k*res_scale}
Nlf lf LDF VSS VSS nmos_rvt l=21n nfin=8

* binary bank, CU = C0/1024, bottom plates to VDD; each bit less its switch and wire parasitics, and
* 4.6% less again for the switch channel, as fitted to the phase sweep at tt
Nctn0 VC CT0 k0 VSS nmos_rvt l=21n nfin=1
Nctp0 VC CTB0 k0 VDD pmos_rvt l=21n nfin=1
Nctn1 VC CT1 k1 VSS nmos_rvt l=21n nfin=1
Nctp1 VC CTB1 k1 VDD pmos_rvt l=21n nfin=1
Cb1 k1 VDD {0.0665f*cap_scale}
Nctn2 VC CT2 k2 VSS nmos_rvt l=21n nfin=1
Nctp2 VC CTB2 k2 VDD pmos_rvt l=21n nfin=1
Cb2 k2 VDD {0.305f*cap_scale}
Nctn3 VC CT3 k3 VSS nmos_rvt l=21n nfin=1
Nctp3 VC CTB3 k3 VDD pmos_rvt l=21n nfin=1
Cb3 k3 VDD {0.782f*cap_scale}
Nctn4 VC CT4 k4 VSS nmos_rvt l=21n nfin=1
Nctp4 VC CTB4 k4 VDD pmos_rvt l=21n nfin=1
Cb4 k4 VDD {1.736f*cap_scale}
Nctn5 VC CT5 k5 VSS nmos_rvt l=21n nfin=2
Nctp5 VC CTB5 k5 VDD pmos_rvt l=21n nfin=2
Cb5 k5 VDD {3.622f*cap_scale}
Nctn6 VC CT6 k6 VSS nmos_rvt l=21n nfin=4
Nctp6 VC CTB6 k6 VDD pmos_rvt l=21n nfin=4
Cb6 k6 VDD {7.394f*cap_scale}
Nctn7 VC CT7 k7 VSS nmos_rvt l=21n nfin=8
Nctp7 VC CTB7 k7 VDD pmos_rvt l=21n nfin=8
Cb7 k7 VDD {14.94f*cap_scale}

* wire load
Cw_a0 a0 VSS {wire_cap}
Cw_a1 a1 VSS {wire_cap}
Cw_a2 a2 VSS {wire_cap}
Cw_a3 a3 VSS {wire_cap}
Cw_a4 a4 VSS {wire_cap}
Cw_a5 a5 VSS {wire_cap}
Cw_a6 a6 VSS {wire_cap}
Cw_a7 a7 VSS {wire_cap}
Cw_g0 g0 VSS {wire_cap}
Cw_g1 g1 VSS {wire_cap}
Cw_g2 g2 VSS {wire_cap}
Cw_g3 g3 VSS {wire_cap}
Cw_g4 g4 VSS {wire_cap}
Cw_g5 g5 VSS {wire_cap}
Cw_g6 g6 VSS {wire_cap}
Cw_g7 g7 VSS {wire_cap}
Cw_k0 k0 VSS {wire_cap}
Cw_k1 k1 VSS {wire_cap}
Cw_k2 k2 VSS {wire_cap}
Cw_k3 k3 VSS {wire_cap}
Cw_k4 k4 VSS {wire_cap}
Cw_k5 k5 VSS {wire_cap}
Cw_k6 k6 VSS {wire_cap}
Cw_k7 k7 VSS {wire_cap}
Cw_lc lc VSS {wire_cap}
Cw_lf lf VSS {wire_cap}
Cw_VC VC VSS {wire_cap}
.ends tau_register
