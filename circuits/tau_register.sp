.subckt tau_register VDD VSS VC SWD PREN SEL0 SEL1 SEL2 SEL3 CTB0 CTB1 CTB2 CTB3 CTB4 CTB5 CTB6 CTB7 LDC LDF

* scaled 8 times from the first cut for the input noise: RU/8, every capacitance and device x8
* hold capacitor: about 1.02 pF on VC at RT = 8 with the unit nodes, bank switches, slicer and wire
C0 VC VSS {0.62p*cap_scale}

* precharge: 720 fins, 9 times the first cut for C0 and the bank; with the 0.9 pF slicer input it is
* not yet shown to settle to 1e-4 within 0.15 ns (about 0.4% left at tt in a first check)
Npre VC PREN VDD VDD pmos_rvt l=21n nfin=720

* unit resistors; the units of one select line share one switch, 192 fins a unit, which keeps the
* on-resistance under 0.5% of RU at ss with passives at -20%
Ru0 VC a0 {15.625k*res_scale}
Ru1 VC a1 {15.625k*res_scale}
Ru2 VC a1 {15.625k*res_scale}
Ru3 VC a2 {15.625k*res_scale}
Ru4 VC a2 {15.625k*res_scale}
Ru5 VC a2 {15.625k*res_scale}
Ru6 VC a2 {15.625k*res_scale}
Ru7 VC a3 {15.625k*res_scale}
Nsw0 a0 g0 VSS VSS nmos_rvt l=21n nfin=192
Nsw1 a1 g1 VSS VSS nmos_rvt l=21n nfin=384
Nsw2 a2 g2 VSS VSS nmos_rvt l=21n nfin=768
Nsw3 a3 g3 VSS VSS nmos_rvt l=21n nfin=192

* switch drivers: a first inverter of SWD whose supply is the select line (so a deselected switch stays
* off, and the select feeds only this small stage), then two inverters from VDD, 24 fins a unit at the end.
* SWD sees 3 fins a unit here and 24 fins of the tie drive, 48 in all as in the first cut
Nhp0 h0 SWD SEL0 VDD pmos_rvt l=21n nfin=2
Nhn0 h0 SWD VSS VSS nmos_rvt l=21n nfin=1
Nhp1 h1 SWD SEL1 VDD pmos_rvt l=21n nfin=4
Nhn1 h1 SWD VSS VSS nmos_rvt l=21n nfin=2
Nhp2 h2 SWD SEL2 VDD pmos_rvt l=21n nfin=8
Nhn2 h2 SWD VSS VSS nmos_rvt l=21n nfin=4
Nhp3 h3 SWD SEL3 VDD pmos_rvt l=21n nfin=2
Nhn3 h3 SWD VSS VSS nmos_rvt l=21n nfin=1
Nbp0 hb0 h0 VDD VDD pmos_rvt l=21n nfin=6
Nbn0 hb0 h0 VSS VSS nmos_rvt l=21n nfin=6
Nbp1 hb1 h1 VDD VDD pmos_rvt l=21n nfin=12
Nbn1 hb1 h1 VSS VSS nmos_rvt l=21n nfin=12
Nbp2 hb2 h2 VDD VDD pmos_rvt l=21n nfin=24
Nbn2 hb2 h2 VSS VSS nmos_rvt l=21n nfin=24
Nbp3 hb3 h3 VDD VDD pmos_rvt l=21n nfin=6
Nbn3 hb3 h3 VSS VSS nmos_rvt l=21n nfin=6
Ngp0 g0 hb0 VDD VDD pmos_rvt l=21n nfin=24
Ngn0 g0 hb0 VSS VSS nmos_rvt l=21n nfin=24
Ngp1 g1 hb1 VDD VDD pmos_rvt l=21n nfin=48
Ngn1 g1 hb1 VSS VSS nmos_rvt l=21n nfin=48
Ngp2 g2 hb2 VDD VDD pmos_rvt l=21n nfin=96
Ngn2 g2 hb2 VSS VSS nmos_rvt l=21n nfin=96
Ngp3 g3 hb3 VDD VDD pmos_rvt l=21n nfin=24
Ngn3 g3 hb3 VSS VSS nmos_rvt l=21n nfin=24

* unit-node ties: a PMOS per select group ties the unit node to VC while its switch is off, so
* every pulse starts with the node at VC in both registers; 16 fins a unit refill the node within about
* 0.1 ns of the tie's turn-on at tt. Their gate t has its own break-before-make drive, t = nand(SWD, z): t
* rises one stage after SWD falls, two stages before the switch gates rise, and falls only once z (a
* pseudo-nmos nor of the switch gates) has risen, which it does when every switch gate is below threshold.
* Regular threshold: lower-threshold ties leak from VC into the selected nodes during a pulse at 125 C.
Nt0 a0 t VC VDD pmos_rvt l=21n nfin=16
Nt1 a1 t VC VDD pmos_rvt l=21n nfin=32
Nt2 a2 t VC VDD pmos_rvt l=21n nfin=64
Nt3 a3 t VC VDD pmos_rvt l=21n nfin=16
Nz0 z g0 VSS VSS nmos_rvt l=21n nfin=4
Nz1 z g1 VSS VSS nmos_rvt l=21n nfin=4
Nz2 z g2 VSS VSS nmos_rvt l=21n nfin=4
Nz3 z g3 VSS VSS nmos_rvt l=21n nfin=4
Rz VDD z {5k*res_scale}
Ntp t SWD VDD VDD pmos_rvt l=21n nfin=16
Ntq t z VDD VDD pmos_rvt l=21n nfin=4
Ntn t SWD tm VSS nmos_rvt l=21n nfin=8
Ntm tm z VSS VSS nmos_rvt l=21n nfin=8

* unit-node balance: a deselected unit node follows VC and loads it with its wire and overlaps, a
* selected one sits at VSS. The dummy (gate on the unit node, source and drain on VC) and the unit
* wire run beside VC put the same load between VC and the unit node, so a unit loads VC alike
* whether selected or not.
Ndm0 VC a0 VC VSS nmos_rvt l=21n nfin=181
Ndm1 VC a1 VC VSS nmos_rvt l=21n nfin=362
Ndm2 VC a2 VC VSS nmos_rvt l=21n nfin=724
Ndm3 VC a3 VC VSS nmos_rvt l=21n nfin=181
Cx0 VC a0 {wire_cap}
Cx1 VC a1 {wire_cap}
Cx2 VC a2 {wire_cap}
Cx3 VC a3 {wire_cap}

* charge return: over one cycle a pulse takes the unit node's charge at the tie's cut-off and leaves it
* at the switch's cut-off. gb rises as the switch cuts off (its pull-down shares the switch's gate), and
* the PMOS overlap on the unit node, 88 fins a unit, gives back the part of that charge that is not
* proportional to VC, within about 50 aC a unit at tt, ss and ff (tau-tie-charge-balance)
Npd0 gb0 g0 VSS VSS nmos_rvt l=21n nfin=8
Npd1 gb1 g1 VSS VSS nmos_rvt l=21n nfin=16
Npd2 gb2 g2 VSS VSS nmos_rvt l=21n nfin=32
Npd3 gb3 g3 VSS VSS nmos_rvt l=21n nfin=8
Rpu0 VDD gb0 {6.25k*res_scale}
Rpu1 VDD gb1 {3.125k*res_scale}
Rpu2 VDD gb2 {1.5625k*res_scale}
Rpu3 VDD gb3 {6.25k*res_scale}
Ncx0 a0 gb0 a0 VDD pmos_rvt l=21n nfin=88
Ncx1 a1 gb1 a1 VDD pmos_rvt l=21n nfin=176
Ncx2 a2 gb2 a2 VDD pmos_rvt l=21n nfin=352
Ncx3 a3 gb3 a3 VDD pmos_rvt l=21n nfin=88

* lead-in: coarse part at RU/32, fine part at RU/16
Rlc VC lc {488.28*res_scale}
Nlc lc LDC VSS VSS nmos_rvt l=21n nfin=128
Rlf VC lf {976.56*res_scale}
Nlf lf LDF VSS VSS nmos_rvt l=21n nfin=128

* binary bank, CU = C0/1024, bottom plates to VDD, pmos switches; values x8 of the first cut's fit
* (bit 0 gets the 7 wire loads that do not scale), to be refitted at three corners
Nctp0 VC CTB0 k0 VDD pmos_rvt l=21n nfin=8
Cb0 k0 VDD {1.05f*cap_scale}
Nctp1 VC CTB1 k1 VDD pmos_rvt l=21n nfin=8
Cb1 k1 VDD {0.532f*cap_scale}
Nctp2 VC CTB2 k2 VDD pmos_rvt l=21n nfin=8
Cb2 k2 VDD {2.44f*cap_scale}
Nctp3 VC CTB3 k3 VDD pmos_rvt l=21n nfin=8
Cb3 k3 VDD {6.256f*cap_scale}
Nctp4 VC CTB4 k4 VDD pmos_rvt l=21n nfin=8
Cb4 k4 VDD {13.888f*cap_scale}
Nctp5 VC CTB5 k5 VDD pmos_rvt l=21n nfin=16
Cb5 k5 VDD {28.976f*cap_scale}
Nctp6 VC CTB6 k6 VDD pmos_rvt l=21n nfin=32
Cb6 k6 VDD {59.152f*cap_scale}
Nctp7 VC CTB7 k7 VDD pmos_rvt l=21n nfin=64
Cb7 k7 VDD {119.52f*cap_scale}

* wire load
Cw_a0 a0 VSS {wire_cap}
Cw_a1 a1 VSS {wire_cap}
Cw_a2 a2 VSS {wire_cap}
Cw_a3 a3 VSS {wire_cap}
Cw_h0 h0 VSS {wire_cap}
Cw_h1 h1 VSS {wire_cap}
Cw_h2 h2 VSS {wire_cap}
Cw_h3 h3 VSS {wire_cap}
Cw_hb0 hb0 VSS {wire_cap}
Cw_hb1 hb1 VSS {wire_cap}
Cw_hb2 hb2 VSS {wire_cap}
Cw_hb3 hb3 VSS {wire_cap}
Cw_g0 g0 VSS {wire_cap}
Cw_g1 g1 VSS {wire_cap}
Cw_g2 g2 VSS {wire_cap}
Cw_g3 g3 VSS {wire_cap}
Cw_gb0 gb0 VSS {wire_cap}
Cw_gb1 gb1 VSS {wire_cap}
Cw_gb2 gb2 VSS {wire_cap}
Cw_gb3 gb3 VSS {wire_cap}
Cw_t t VSS {wire_cap}
Cw_tm tm VSS {wire_cap}
Cw_z z VSS {wire_cap}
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
