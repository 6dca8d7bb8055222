.subckt tau_register VDD VSS VC SWD PREN SEL0 SEL1 SEL2 SEL3 CTB0 CTB1 CTB2 CTB3 CTB4 CTB5 CTB6 CTB7 LDC LDF

* hold capacitor: 128 fF on VC at RT = 8 with the unit nodes, bank switches, slicer and lead-in detector
* inputs and wire
C0 VC VSS {116.5f*cap_scale}

* precharge, 80 fins settle C0 and the bank to 1e-4 within 0.15 ns
Npre VC PREN VDD VDD pmos_rvt l=21n nfin=80

* unit resistors; the units of one select line share one switch, 24 fins a unit, which keeps the
* on-resistance under 0.5% of RU at ss with passives at -20%
Ru0 VC a0 {125k*res_scale}
Ru1 VC a1 {125k*res_scale}
Ru2 VC a1 {125k*res_scale}
Ru3 VC a2 {125k*res_scale}
Ru4 VC a2 {125k*res_scale}
Ru5 VC a2 {125k*res_scale}
Ru6 VC a2 {125k*res_scale}
Ru7 VC a3 {125k*res_scale}
Nsw0 a0 g0 VSS VSS nmos_rvt l=21n nfin=24
Nsw1 a1 g1 VSS VSS nmos_rvt l=21n nfin=48
Nsw2 a2 g2 VSS VSS nmos_rvt l=21n nfin=96
Nsw3 a3 g3 VSS VSS nmos_rvt l=21n nfin=24

* switch drivers, 3 fins a unit; the select line is the driver's supply, so deselected switches stay off
Ngp0 g0 SWD SEL0 VDD pmos_rvt l=21n nfin=3
Ngn0 g0 SWD VSS VSS nmos_rvt l=21n nfin=3
Ngp1 g1 SWD SEL1 VDD pmos_rvt l=21n nfin=6
Ngn1 g1 SWD VSS VSS nmos_rvt l=21n nfin=6
Ngp2 g2 SWD SEL2 VDD pmos_rvt l=21n nfin=12
Ngn2 g2 SWD VSS VSS nmos_rvt l=21n nfin=12
Ngp3 g3 SWD SEL3 VDD pmos_rvt l=21n nfin=3
Ngn3 g3 SWD VSS VSS nmos_rvt l=21n nfin=3

* unit-node balance: a deselected unit node follows VC and loads it with its wire and overlaps, a
* selected one sits at VSS. The dummy (gate on the unit node, source and drain on VC) and the unit
* wire run beside VC put the same load between VC and the unit node, so a unit loads VC alike
* whether selected or not. Dummy fins were set by the time constants at RT = 1 to 8.
Ndm0 VC a0 VC VSS nmos_rvt l=21n nfin=22
Ndm1 VC a1 VC VSS nmos_rvt l=21n nfin=43
Ndm2 VC a2 VC VSS nmos_rvt l=21n nfin=84
Ndm3 VC a3 VC VSS nmos_rvt l=21n nfin=22
Cx0 VC a0 {wire_cap}
Cx1 VC a1 {wire_cap}
Cx2 VC a2 {wire_cap}
Cx3 VC a3 {wire_cap}

* turn-off charge: the gate swing below threshold pulls charge from the floating unit node, which
* refills from VC. A fixed charge weighs differently in the two registers, whose VC differ at the
* pulse end, and gave an NR (8 - NR) error. gb rises as the switch cuts off (its pull-down shares the
* switch's gate) and the PMOS overlap, 14 fins a unit, returns the charge.
Npd0 gb0 g0 VSS VSS nmos_rvt l=21n nfin=1
Npd1 gb1 g1 VSS VSS nmos_rvt l=21n nfin=2
Npd2 gb2 g2 VSS VSS nmos_rvt l=21n nfin=4
Npd3 gb3 g3 VSS VSS nmos_rvt l=21n nfin=1
Rpu0 VDD gb0 {50k*res_scale}
Rpu1 VDD gb1 {25k*res_scale}
Rpu2 VDD gb2 {12.5k*res_scale}
Rpu3 VDD gb3 {50k*res_scale}
Ncx0 a0 gb0 a0 VDD pmos_rvt l=21n nfin=14
Ncx1 a1 gb1 a1 VDD pmos_rvt l=21n nfin=28
Ncx2 a2 gb2 a2 VDD pmos_rvt l=21n nfin=56
Ncx3 a3 gb3 a3 VDD pmos_rvt l=21n nfin=14

* lead-in: coarse part at RU/32, fine part at RU/16, which halves the fine part's length at ss, where a
* firing later than about 1.55 ns after FREF leaves the next pulse pairs past the next FREF at 4.0 GHz
Rlc VC lc {3.906k*res_scale}
Nlc lc LDC VSS VSS nmos_rvt l=21n nfin=16
Rlf VC lf {7.8125k*res_scale}
Nlf lf LDF VSS VSS nmos_rvt l=21n nfin=16

* binary bank, CU = C0/1024, bottom plates to VDD, pmos switches only because VC stays near VDD while the
* bank is connected; each bit less its switch and wire parasitics, and 4.6% less again for the switch
* channel, as fitted to the phase sweep at tt
Nctp0 VC CTB0 k0 VDD pmos_rvt l=21n nfin=1
Nctp1 VC CTB1 k1 VDD pmos_rvt l=21n nfin=1
Cb1 k1 VDD {0.0665f*cap_scale}
Nctp2 VC CTB2 k2 VDD pmos_rvt l=21n nfin=1
Cb2 k2 VDD {0.305f*cap_scale}
Nctp3 VC CTB3 k3 VDD pmos_rvt l=21n nfin=1
Cb3 k3 VDD {0.782f*cap_scale}
Nctp4 VC CTB4 k4 VDD pmos_rvt l=21n nfin=1
Cb4 k4 VDD {1.736f*cap_scale}
Nctp5 VC CTB5 k5 VDD pmos_rvt l=21n nfin=2
Cb5 k5 VDD {3.622f*cap_scale}
Nctp6 VC CTB6 k6 VDD pmos_rvt l=21n nfin=4
Cb6 k6 VDD {7.394f*cap_scale}
Nctp7 VC CTB7 k7 VDD pmos_rvt l=21n nfin=8
Cb7 k7 VDD {14.94f*cap_scale}

* wire load
Cw_a0 a0 VSS {wire_cap}
Cw_a1 a1 VSS {wire_cap}
Cw_a2 a2 VSS {wire_cap}
Cw_a3 a3 VSS {wire_cap}
Cw_g0 g0 VSS {wire_cap}
Cw_g1 g1 VSS {wire_cap}
Cw_g2 g2 VSS {wire_cap}
Cw_g3 g3 VSS {wire_cap}
Cw_gb0 gb0 VSS {wire_cap}
Cw_gb1 gb1 VSS {wire_cap}
Cw_gb2 gb2 VSS {wire_cap}
Cw_gb3 gb3 VSS {wire_cap}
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
