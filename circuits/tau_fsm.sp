.subckt tau_fsm VDD VSS CKV FREF FRB RSTN DONE CMP_P CMP_N NR0 NR1 NR2 NC0 NC1 NC2 NC3 NC4 NC5 NC6 NC7 SELDLY
+ LEAD0 LEAD1 LEAD2 LEAD3 LEAD4 LEAD5 CJ PULSE_F PULSE_S PAIRS GO GOB S3 S3B S4 ARMED FSEL AMP RST PREN SEL0 SEL1
+ SEL2 SEL3 CTB0 CTB1 CTB2 CTB3 CTB4 CTB5 CTB6 CTB7 LDC LDF EARLY LATE VCP VCN

* reset: DONE in the amplify phase, an FREF edge during the pulse pairs, or RSTN low pull ys down. RST and
* GO then hold it down until PREN has cleared GO, and DONE and AMP until the cleared state has dropped AMP,
* both well after RST is at VDD. ys then recovers through Rys. Cfb from prb, which rises as RST falls, closes
* a positive loop around RST's driver, whose Miller charge otherwise holds ys at its threshold: RST falls from
* 90 to 10% in 0.13 ns at tt and 0.18 ns at ss, against 0.23 and 0.29 ns without it, so the slicers' switches
* open and their azb rises in less of the reset
Nrnp rstnb RSTN VDD VDD pmos_rvt l=21n nfin=1
Nrnn rstnb RSTN VSS VSS nmos_rvt l=21n nfin=1
Nys1 ys DONE ys_1 VSS nmos_rvt l=21n nfin=4
Nys2 ys_1 AMP VSS VSS nmos_rvt l=21n nfin=4
Nys3 ys PULSE_S ys_2 VSS nmos_rvt l=21n nfin=4
Nys4 ys_2 PAIRS VSS VSS nmos_rvt l=21n nfin=4
Nys5 ys rstnb VSS VSS nmos_rvt l=21n nfin=2
Nys6 ys RST ys_3 VSS nmos_rvt l=21n nfin=2
Nys7 ys_3 GO VSS VSS nmos_rvt l=21n nfin=2
Rys VDD ys {38k*res_scale} $ with Cfb, RST falls no later than with 65k alone at ss
Cfb prb ys {4f*cap_scale}
Nrsp RST ys VDD VDD pmos_rvt l=21n nfin=64 $ both slicers, the detector and prb, about 1150 fins of gate
Nrsn RST ys VSS VSS nmos_rvt l=21n nfin=64

* precharge: on shortly after RST rises, off only after prb, a small copy of the slicers' azb inverter
* loaded like it, has risen and prx has then fallen slowly. The precharge must absorb the whole azb step
* that each slicer's Cin puts on VC: released during the step, it leaves P and N at different levels,
* because the two azb edges differ by their own mismatch
Nazp prb RST VDD VDD pmos_rvt l=21n nfin=4 $ regular threshold and 4 fins with Cpb, as azb's 192 fins with its load
Nazn prb RST VSS VSS nmos_slvt l=21n nfin=4
Cpb prb VSS {5f*cap_scale}
Nprxp prx prb VDD VDD pmos_lvt l=21n nfin=16
Nprxn prx prb VSS VSS nmos_rvt l=21n nfin=2 $ weak, so that prx falls over the step's absorption
Nprp PREN prx VDD VDD pmos_rvt l=21n nfin=192 $ both 720-fin precharge gates
Nprn PREN prx VSS VSS nmos_rvt l=21n nfin=96

* start: the first pair waits for a CKV falling edge after the reset, so its arm is settled half a
* period before the rising edge that launches it
Ngo1 GOB PREN VDD VDD pmos_rvt l=21n nfin=1
Ngo2 GOB PULSE_F go_1 VSS nmos_rvt l=21n nfin=1
Ngo3 go_1 PREN VSS VSS nmos_rvt l=21n nfin=1
Ngop GO GOB VDD VDD pmos_rvt l=21n nfin=1
Ngon GO GOB VSS VSS nmos_rvt l=21n nfin=1

* johnson counter of tspc flops, one step per completed pair; the outputs are j0, j1b and j2
* (S1 000, S2 001, S3 011, S4 111, S5 110) and hold dynamically between steps, a few ns at most
Nj0a j0_u j2 VDD VDD pmos_rvt l=21n nfin=1
Nj0b j0_a CJ j0_u VDD pmos_rvt l=21n nfin=1
Nj0c j0_a j2 VSS VSS nmos_rvt l=21n nfin=1
Nj0d j0_b CJ VDD VDD pmos_rvt l=21n nfin=1
Nj0e j0_b j0_a j0_d VSS nmos_rvt l=21n nfin=1
Nj0f j0_d CJ VSS VSS nmos_rvt l=21n nfin=1
Nj0g j0 j0_b VDD VDD pmos_rvt l=21n nfin=2
Nj0h j0 j0_b j0_e VSS nmos_rvt l=21n nfin=2
Nj0i j0_e CJ VSS VSS nmos_rvt l=21n nfin=2
Nj0r j0 RST VSS VSS nmos_rvt l=21n nfin=1
Nj1a j1_u j0 VDD VDD pmos_rvt l=21n nfin=1
Nj1b j1_a CJ j1_u VDD pmos_rvt l=21n nfin=1
Nj1c j1_a j0 VSS VSS nmos_rvt l=21n nfin=1
Nj1d j1_b CJ VDD VDD pmos_rvt l=21n nfin=1
Nj1e j1_b j1_a j1_d VSS nmos_rvt l=21n nfin=1
Nj1f j1_d CJ VSS VSS nmos_rvt l=21n nfin=1
Nj1g j1b j1_b VDD VDD pmos_rvt l=21n nfin=2
Nj1h j1b j1_b j1_e VSS nmos_rvt l=21n nfin=2
Nj1i j1_e CJ VSS VSS nmos_rvt l=21n nfin=2
Nj1r j1b PREN VDD VDD pmos_rvt l=21n nfin=1
Nj2a j2_u j1b VDD VDD pmos_rvt l=21n nfin=1
Nj2b j2_a CJ j2_u VDD pmos_rvt l=21n nfin=1
Nj2c j2_a j1b VSS VSS nmos_rvt l=21n nfin=1
Nj2d j2_b CJ VDD VDD pmos_rvt l=21n nfin=1
Nj2e j2_b j2_a j2_d VSS nmos_rvt l=21n nfin=1
Nj2f j2_d CJ VSS VSS nmos_rvt l=21n nfin=1
Nj2g j2 j2_b VDD VDD pmos_rvt l=21n nfin=2
Nj2h j2 j2_b j2_e VSS nmos_rvt l=21n nfin=2
Nj2i j2_e CJ VSS VSS nmos_rvt l=21n nfin=2
Nj2r j2 RST VSS VSS nmos_rvt l=21n nfin=1
Nk0p j0b j0 VDD VDD pmos_rvt l=21n nfin=2
Nk0n j0b j0 VSS VSS nmos_rvt l=21n nfin=2
Nk1p j1 j1b VDD VDD pmos_rvt l=21n nfin=2
Nk1n j1 j1b VSS VSS nmos_rvt l=21n nfin=2
Nk2p PAIRS j2 VDD VDD pmos_rvt l=21n nfin=4
Nk2n PAIRS j2 VSS VSS nmos_rvt l=21n nfin=4

* state decode
Ns1a s1_u j0 VDD VDD pmos_rvt l=21n nfin=4 $ S1 also enables the bank nand of eight bits
Ns1b S1 j2 s1_u VDD pmos_rvt l=21n nfin=4
Ns1c S1 j0 VSS VSS nmos_rvt l=21n nfin=2
Ns1d S1 j2 VSS VSS nmos_rvt l=21n nfin=2
Ns2a s2_u j0b VDD VDD pmos_rvt l=21n nfin=8 $ S2 and S5 drive the select pull-ups
Ns2b S2 j1 s2_u VDD pmos_rvt l=21n nfin=8
Ns2c S2 j0b VSS VSS nmos_rvt l=21n nfin=4
Ns2d S2 j1 VSS VSS nmos_rvt l=21n nfin=4
Ns3a s3_u j1b VDD VDD pmos_rvt l=21n nfin=4
Ns3b S3 j2 s3_u VDD pmos_rvt l=21n nfin=4
Ns3c S3 j1b VSS VSS nmos_rvt l=21n nfin=2
Ns3d S3 j2 VSS VSS nmos_rvt l=21n nfin=2
Ns3p S3B S3 VDD VDD pmos_rvt l=21n nfin=6
Ns3n S3B S3 VSS VSS nmos_rvt l=21n nfin=4
Ns4a s4_u j0b VDD VDD pmos_rvt l=21n nfin=2
Ns4b S4 PAIRS s4_u VDD pmos_rvt l=21n nfin=2
Ns4c S4 j0b VSS VSS nmos_rvt l=21n nfin=1
Ns4d S4 PAIRS VSS VSS nmos_rvt l=21n nfin=1
Ns5a s5_u j0 VDD VDD pmos_rvt l=21n nfin=8
Ns5b S5 PAIRS s5_u VDD pmos_rvt l=21n nfin=8
Ns5c S5 j0 VSS VSS nmos_rvt l=21n nfin=4
Ns5d S5 PAIRS VSS VSS nmos_rvt l=21n nfin=4
Ns5p leb S5 VDD VDD pmos_rvt l=21n nfin=2
Ns5n leb S5 VSS VSS nmos_rvt l=21n nfin=2
Nsxa sx_u j0b VDD VDD pmos_rvt l=21n nfin=4
Nsxb s23 j2 sx_u VDD pmos_rvt l=21n nfin=4
Nsxc s23 j0b VSS VSS nmos_rvt l=21n nfin=2
Nsxd s23 j2 VSS VSS nmos_rvt l=21n nfin=2

* unit selects, supplies of the unit drivers in both registers: 8 units in S1 and S4, 3 in S2, NR in
* S3, unit 0 for the amplify phase in S5. The pull-ups match the drivers they feed (3 fins a unit and
* register), because a drooping select line shortens the trailing pulse of a pair
Nx0a x0_u S3B VDD VDD pmos_rvt l=21n nfin=4
Nx0b x0 NR0 x0_u VDD pmos_rvt l=21n nfin=4
Nx0c x0 S3B VSS VSS nmos_rvt l=21n nfin=2
Nx0d x0 NR0 VSS VSS nmos_rvt l=21n nfin=2
Nx1a x1_u S3B VDD VDD pmos_rvt l=21n nfin=6
Nx1b x1 NR1 x1_u VDD pmos_rvt l=21n nfin=6
Nx1c x1 S3B VSS VSS nmos_rvt l=21n nfin=3
Nx1d x1 NR1 VSS VSS nmos_rvt l=21n nfin=3
Nx2a x2_u S3B VDD VDD pmos_rvt l=21n nfin=8
Nx2b x2 NR2 x2_u VDD pmos_rvt l=21n nfin=8
Nx2c x2 S3B VSS VSS nmos_rvt l=21n nfin=4
Nx2d x2 NR2 VSS VSS nmos_rvt l=21n nfin=4
Nl0p SEL0 x0 VDD VDD pmos_rvt l=21n nfin=12
Nl0n SEL0 x0 VSS VSS nmos_rvt l=21n nfin=4
Nl1a l1_u x1 VDD VDD pmos_rvt l=21n nfin=32
Nl1b SEL1 S5 l1_u VDD pmos_rvt l=21n nfin=32
Nl1c SEL1 x1 VSS VSS nmos_rvt l=21n nfin=4
Nl1d SEL1 S5 VSS VSS nmos_rvt l=21n nfin=4
Nl2a l2_u1 x2 VDD VDD pmos_rvt l=21n nfin=64
Nl2b l2_u2 S2 l2_u1 VDD pmos_rvt l=21n nfin=64
Nl2c SEL2 S5 l2_u2 VDD pmos_rvt l=21n nfin=64
Nl2d SEL2 x2 VSS VSS nmos_rvt l=21n nfin=4
Nl2e SEL2 S2 VSS VSS nmos_rvt l=21n nfin=4
Nl2f SEL2 S5 VSS VSS nmos_rvt l=21n nfin=4
Nl3a l3_u s23 VDD VDD pmos_rvt l=21n nfin=16
Nl3b SEL3 S5 l3_u VDD pmos_rvt l=21n nfin=16
Nl3c SEL3 s23 VSS VSS nmos_rvt l=21n nfin=2
Nl3d SEL3 S5 VSS VSS nmos_rvt l=21n nfin=2

* bank: NC on the pmos switches in S1 only; the nand of each bit shares one footer
* the nmos switches stay off (CT low in the parent): near VDD they do not conduct, and the feedthrough
* of the pmos gates is the same on both registers
Nbf bank_f S1 VSS VSS nmos_rvt l=21n nfin=4
Nb0a CTB0 NC0 VDD VDD pmos_rvt l=21n nfin=1
Nb0b CTB0 S1 VDD VDD pmos_rvt l=21n nfin=1
Nb0c CTB0 NC0 bank_f VSS nmos_rvt l=21n nfin=1
Nb1a CTB1 NC1 VDD VDD pmos_rvt l=21n nfin=1
Nb1b CTB1 S1 VDD VDD pmos_rvt l=21n nfin=1
Nb1c CTB1 NC1 bank_f VSS nmos_rvt l=21n nfin=1
Nb2a CTB2 NC2 VDD VDD pmos_rvt l=21n nfin=1
Nb2b CTB2 S1 VDD VDD pmos_rvt l=21n nfin=1
Nb2c CTB2 NC2 bank_f VSS nmos_rvt l=21n nfin=1
Nb3a CTB3 NC3 VDD VDD pmos_rvt l=21n nfin=1
Nb3b CTB3 S1 VDD VDD pmos_rvt l=21n nfin=1
Nb3c CTB3 NC3 bank_f VSS nmos_rvt l=21n nfin=1
Nb4a CTB4 NC4 VDD VDD pmos_rvt l=21n nfin=1
Nb4b CTB4 S1 VDD VDD pmos_rvt l=21n nfin=1
Nb4c CTB4 NC4 bank_f VSS nmos_rvt l=21n nfin=1
Nb5a CTB5 NC5 VDD VDD pmos_rvt l=21n nfin=1
Nb5b CTB5 S1 VDD VDD pmos_rvt l=21n nfin=1
Nb5c CTB5 NC5 bank_f VSS nmos_rvt l=21n nfin=1
Nb6a CTB6 NC6 VDD VDD pmos_rvt l=21n nfin=2
Nb6b CTB6 S1 VDD VDD pmos_rvt l=21n nfin=2
Nb6c CTB6 NC6 bank_f VSS nmos_rvt l=21n nfin=2
Nb7a CTB7 NC7 VDD VDD pmos_rvt l=21n nfin=2
Nb7b CTB7 S1 VDD VDD pmos_rvt l=21n nfin=2
Nb7c CTB7 NC7 bank_f VSS nmos_rvt l=21n nfin=2

* snapshot arm: FREF counts only after it has been seen low in S4 (dynamic, cleared outside S4)
Nar1 armb S4 VDD VDD pmos_rvt l=21n nfin=1
Nar2 armb S4 ar_1 VSS nmos_rvt l=21n nfin=1
Nar3 ar_1 FRB VSS VSS nmos_rvt l=21n nfin=1
Narp ARMED armb VDD VDD pmos_rvt l=21n nfin=2
Narn ARMED armb VSS VSS nmos_rvt l=21n nfin=2

* FREF': with SELDLY, FREF sampled by the first CKV rising edge (a tspc flop from the pin through
* one nand, because the edge can follow FREF by a quarter period at 5 GHz)
Nfaa fab FREF VDD VDD pmos_rvt l=21n nfin=1
Nfab fab ARMED VDD VDD pmos_rvt l=21n nfin=1
Nfac fab FREF fa_1 VSS nmos_rvt l=21n nfin=2
Nfad fa_1 ARMED VSS VSS nmos_rvt l=21n nfin=2
Nfsa fs_u fab VDD VDD pmos_rvt l=21n nfin=1
Nfsb fs_a CKV fs_u VDD pmos_rvt l=21n nfin=1
Nfsc fs_a fab VSS VSS nmos_rvt l=21n nfin=1
Nfsd fs_b CKV VDD VDD pmos_rvt l=21n nfin=1
Nfse fs_b fs_a fs_d VSS nmos_rvt l=21n nfin=1
Nfsf fs_d CKV VSS VSS nmos_rvt l=21n nfin=1
Nfsg fs fs_b VDD VDD pmos_rvt l=21n nfin=1
Nfsh fs fs_b fs_e VSS nmos_rvt l=21n nfin=1
Nfsi fs_e CKV VSS VSS nmos_rvt l=21n nfin=1
Nsdp seldlyb SELDLY VDD VDD pmos_rvt l=21n nfin=1
Nsdn seldlyb SELDLY VSS VSS nmos_rvt l=21n nfin=1
Nmxa FSEL seldlyb FREF VSS nmos_rvt l=21n nfin=2
Nmxb FSEL SELDLY FREF VDD pmos_rvt l=21n nfin=2
Nmxc FSEL SELDLY fs VSS nmos_rvt l=21n nfin=2
Nmxd FSEL seldlyb fs VDD pmos_rvt l=21n nfin=2

* lead-in from S5: the coarse part runs until the mean of the two registers has fallen to the detector's
* level, so it ends at one level whatever the corner and phi have consumed before it. The fine part then
* runs on for the ramp at xf, where LEAD adds binary steps of capacitance. The detector is a copy of the
* slicer, auto-zeroed in the same reset, with its level at 0.54 VDD by Cdr against Cdp and Cdn. Its delay
* and LDC's turn-off let VC fall on by about 0.15 of ln(VC) at the coarse rate, which the level allows for.
* Nxr empties xf and the LEAD capacitors outside S5. PREN lifts the level as the precharge ends
Cdp VCP xd {4f*cap_scale}
Cdn VCN xd {4f*cap_scale}
Cdr xd PREN {3.66f*cap_scale}
Nd1p od1 xd VDD VDD pmos_rvt l=21n nfin=8
Nd1n od1 xd VSS VSS nmos_rvt l=21n nfin=8
Nds1 xd RST od1 VSS nmos_rvt l=21n nfin=16
Cdc od1 xd2 {2f*cap_scale}
Nd2p od2 xd2 VDD VDD pmos_rvt l=21n nfin=4
Nd2n od2 xd2 VSS VSS nmos_rvt l=21n nfin=4 $ not skewed as in the slicer: od2 must fall fast, because its delay sets the overshoot
Nds2 xd2 RST od2 VSS nmos_rvt l=21n nfin=4
Nlrp lr od2 VDD VDD pmos_rvt l=21n nfin=4 $ drives the LDC gate and the fine ramp
Nlrn lr od2 VSS VSS nmos_rvt l=21n nfin=4
Rlf lr xf {20k*res_scale}
Clf xf VSS {1f*cap_scale}
Nlk0 kl0 LEAD0 xf VSS nmos_rvt l=21n nfin=1
Clk0 kl0 VSS {0.1025f*cap_scale} $ a step removes about 0.0017 of ln(VC), 15 to 30 ps of first firing at tt
Nlk1 kl1 LEAD1 xf VSS nmos_rvt l=21n nfin=1
Clk1 kl1 VSS {0.205f*cap_scale}
Nlk2 kl2 LEAD2 xf VSS nmos_rvt l=21n nfin=1
Clk2 kl2 VSS {0.41f*cap_scale}
Nlk3 kl3 LEAD3 xf VSS nmos_rvt l=21n nfin=1
Clk3 kl3 VSS {0.819f*cap_scale}
Nlk4 kl4 LEAD4 xf VSS nmos_rvt l=21n nfin=1
Clk4 kl4 VSS {1.634f*cap_scale}
Nlk5 kl5 LEAD5 xf VSS nmos_rvt l=21n nfin=2
Clk5 kl5 VSS {3.278f*cap_scale}
Nlca ldc_u leb VDD VDD pmos_rvt l=21n nfin=16 $ 8-fin pull-down, 16 in the stack, for the 128-fin switches of both registers;
Nlcb LDC lr ldc_u VDD pmos_rvt l=21n nfin=16 $ its edges are slower than the first cut's, and common to both registers
Nlcc LDC leb VSS VSS nmos_rvt l=21n nfin=8
Nlcd LDC lr VSS VSS nmos_rvt l=21n nfin=8
Nlfa ldf_u leb VDD VDD pmos_rvt l=21n nfin=12 $ the nor keeps its first-cut size, which the ramp at xf is timed with,
Nlfb ldf_n xf ldf_u VDD pmos_rvt l=21n nfin=12 $ and two inverters drive the 128-fin switches of both registers
Nlfc ldf_n leb VSS VSS nmos_rvt l=21n nfin=6
Nlfd ldf_n xf VSS VSS nmos_rvt l=21n nfin=6
Nlfe ldf_b ldf_n VDD VDD pmos_rvt l=21n nfin=16
Nlff ldf_b ldf_n VSS VSS nmos_rvt l=21n nfin=12
Nlfg LDF ldf_b VDD VDD pmos_rvt l=21n nfin=96
Nlfh LDF ldf_b VSS VSS nmos_rvt l=21n nfin=64
Nxr xf leb VSS VSS nmos_rvt l=21n nfin=1
Nama amp_u leb VDD VDD pmos_rvt l=21n nfin=4 $ AMP drives both set gates and the clock gate
Namb AMP LDF amp_u VDD pmos_rvt l=21n nfin=4 $ S5 and not LDF, which is S5 and xf high
Namc AMP leb VSS VSS nmos_rvt l=21n nfin=2
Namd AMP LDF VSS VSS nmos_rvt l=21n nfin=2

* EARLY: a slicer that fires before AMP or within about 0.15 ns of it at tt crossed its level while the
* fine lead-in was still falling, and its output reads up to 40 ps short. The window is an rc from AMP
* because that error follows the amplify slope, which scales with the passives. eb is precharged while AMP
* and DONE are low, which starts when the TDC clears DONE after the capturing FREF edge and lasts through a
* reset by RSTN. A firing in the lead-in contends with that precharge until AMP rises, and eb then falls
Nwrp wr AMP VDD VDD pmos_rvt l=21n nfin=1
Nwrn wr AMP VSS VSS nmos_rvt l=21n nfin=1
Rwe wr xe {20k*res_scale}
Cwe xe VSS {10.4f*cap_scale}
Nea1 ea_1 AMP VDD VDD pmos_rvt l=21n nfin=1
Nea2 eb DONE ea_1 VDD pmos_rvt l=21n nfin=1
Nea3 eb CMP_P ea_2 VSS nmos_rvt l=21n nfin=1
Nea4 eb CMP_N ea_2 VSS nmos_rvt l=21n nfin=1
Nea5 ea_2 xe VSS VSS nmos_rvt l=21n nfin=1
Neop EARLY eb VDD VDD pmos_rvt l=21n nfin=1
Neon EARLY eb VSS VSS nmos_rvt l=21n nfin=1

* LATE: the snapshot is not armed, so the pulse pairs that follow the last firing have not ended before the
* FREF edge that captures the flag, and that edge restarts the reset. The flag therefore marks exactly the
* cycles that cost the next one, at any corner and frequency, and a cycle without a firing. It is low in
* reset, and ARMED holds it low past the capturing edge until the snapshot ends
Nltp lt_u ARMED VDD VDD pmos_rvt l=21n nfin=2
Nltq LATE rstnb lt_u VDD pmos_rvt l=21n nfin=2
Nltm LATE ARMED VSS VSS nmos_rvt l=21n nfin=1
Nltn LATE rstnb VSS VSS nmos_rvt l=21n nfin=1

* wire load
Cw_S1 S1 VSS {wire_cap}
Cw_S2 S2 VSS {wire_cap}
Cw_S5 S5 VSS {wire_cap}
Cw_amp_u amp_u VSS {wire_cap}
Cw_ar_1 ar_1 VSS {wire_cap}
Cw_armb armb VSS {wire_cap}
Cw_bank_f bank_f VSS {wire_cap}
Cw_ea_1 ea_1 VSS {wire_cap}
Cw_ea_2 ea_2 VSS {wire_cap}
Cw_eb eb VSS {wire_cap}
Cw_fa_1 fa_1 VSS {wire_cap}
Cw_fab fab VSS {wire_cap}
Cw_fs fs VSS {wire_cap}
Cw_fs_a fs_a VSS {wire_cap}
Cw_fs_b fs_b VSS {wire_cap}
Cw_fs_d fs_d VSS {wire_cap}
Cw_fs_e fs_e VSS {wire_cap}
Cw_fs_u fs_u VSS {wire_cap}
Cw_go_1 go_1 VSS {wire_cap}
Cw_j0 j0 VSS {wire_cap}
Cw_j0_a j0_a VSS {wire_cap}
Cw_j0_b j0_b VSS {wire_cap}
Cw_j0_d j0_d VSS {wire_cap}
Cw_j0_e j0_e VSS {wire_cap}
Cw_j0_u j0_u VSS {wire_cap}
Cw_j0b j0b VSS {wire_cap}
Cw_j1 j1 VSS {wire_cap}
Cw_j1_a j1_a VSS {wire_cap}
Cw_j1_b j1_b VSS {wire_cap}
Cw_j1_d j1_d VSS {wire_cap}
Cw_j1_e j1_e VSS {wire_cap}
Cw_j1_u j1_u VSS {wire_cap}
Cw_j1b j1b VSS {wire_cap}
Cw_j2 j2 VSS {wire_cap}
Cw_j2_a j2_a VSS {wire_cap}
Cw_j2_b j2_b VSS {wire_cap}
Cw_j2_d j2_d VSS {wire_cap}
Cw_j2_e j2_e VSS {wire_cap}
Cw_j2_u j2_u VSS {wire_cap}
Cw_kl0 kl0 VSS {wire_cap}
Cw_kl1 kl1 VSS {wire_cap}
Cw_kl2 kl2 VSS {wire_cap}
Cw_kl3 kl3 VSS {wire_cap}
Cw_kl4 kl4 VSS {wire_cap}
Cw_kl5 kl5 VSS {wire_cap}
Cw_l1_u l1_u VSS {wire_cap}
Cw_l2_u1 l2_u1 VSS {wire_cap}
Cw_l2_u2 l2_u2 VSS {wire_cap}
Cw_l3_u l3_u VSS {wire_cap}
Cw_ldc_u ldc_u VSS {wire_cap}
Cw_ldf_u ldf_u VSS {wire_cap}
Cw_ldf_n ldf_n VSS {wire_cap}
Cw_ldf_b ldf_b VSS {wire_cap}
Cw_leb leb VSS {wire_cap}
Cw_lr lr VSS {wire_cap}
Cw_rstnb rstnb VSS {wire_cap}
Cw_prb prb VSS {wire_cap}
Cw_prx prx VSS {wire_cap}
Cw_s1_u s1_u VSS {wire_cap}
Cw_s23 s23 VSS {wire_cap}
Cw_s2_u s2_u VSS {wire_cap}
Cw_s3_u s3_u VSS {wire_cap}
Cw_s4_u s4_u VSS {wire_cap}
Cw_s5_u s5_u VSS {wire_cap}
Cw_seldlyb seldlyb VSS {wire_cap}
Cw_sx_u sx_u VSS {wire_cap}
Cw_wr wr VSS {wire_cap}
Cw_x0 x0 VSS {wire_cap}
Cw_x0_u x0_u VSS {wire_cap}
Cw_x1 x1 VSS {wire_cap}
Cw_x1_u x1_u VSS {wire_cap}
Cw_x2 x2 VSS {wire_cap}
Cw_x2_u x2_u VSS {wire_cap}
Cw_xd xd VSS {wire_cap}
Cw_xd2 xd2 VSS {wire_cap}
Cw_od1 od1 VSS {wire_cap}
Cw_od2 od2 VSS {wire_cap}
Cw_xe xe VSS {wire_cap}
Cw_xf xf VSS {wire_cap}
Cw_ys ys VSS {wire_cap}
Cw_ys_1 ys_1 VSS {wire_cap}
Cw_ys_2 ys_2 VSS {wire_cap}
Cw_lt_u lt_u VSS {wire_cap}
Cw_ys_3 ys_3 VSS {wire_cap}
.ends tau_fsm
