.subckt counter VDD VSS CKV CKR COUNT0 COUNT1 COUNT2 COUNT3 COUNT4 COUNT5 COUNT6 COUNT7

* CKV input
* nfin=2 keeps the load on CKV small, nfin=3 clocks bit 0
Ni1p ckin CKV VDD VDD pmos_rvt l=21n nfin=2
Ni1n ckin CKV VSS VSS nmos_rvt l=21n nfin=2
Ni2p ckclk ckin VDD VDD pmos_rvt l=21n nfin=3
Ni2n ckclk ckin VSS VSS nmos_rvt l=21n nfin=3

* ripple of tspc toggles
* each stage inverts q on a rising clock edge and clocks the next stage from qb, so q<k> is bit k.
* q floats while the clock is low, up to 64 CKV periods for bit 7 (21 ns at 3 GHz). An off 1-fin
* device leaks about 1 nA at ss and 125 C, about 3 mV/ns on these nodes, so no keeper is fitted.
* nfin=2 on bit 0 for 8 GHz, minimum size above
Nt0a a0 q0 VDD VDD pmos_rvt l=21n nfin=2
Nt0b x0 ckclk a0 VDD pmos_rvt l=21n nfin=2
Nt0c x0 q0 VSS VSS nmos_rvt l=21n nfin=2
Nt0d y0 ckclk VDD VDD pmos_rvt l=21n nfin=2
Nt0e y0 x0 b0 VSS nmos_rvt l=21n nfin=2
Nt0f b0 ckclk VSS VSS nmos_rvt l=21n nfin=2
Nt0g q0 y0 VDD VDD pmos_rvt l=21n nfin=2
Nt0h q0 ckclk c0 VSS nmos_rvt l=21n nfin=2
Nt0i c0 y0 VSS VSS nmos_rvt l=21n nfin=2
Nt0p qb0 q0 VDD VDD pmos_rvt l=21n nfin=2
Nt0n qb0 q0 VSS VSS nmos_rvt l=21n nfin=2
Nt1a a1 q1 VDD VDD pmos_rvt l=21n nfin=1
Nt1b x1 qb0 a1 VDD pmos_rvt l=21n nfin=1
Nt1c x1 q1 VSS VSS nmos_rvt l=21n nfin=1
Nt1d y1 qb0 VDD VDD pmos_rvt l=21n nfin=1
Nt1e y1 x1 b1 VSS nmos_rvt l=21n nfin=1
Nt1f b1 qb0 VSS VSS nmos_rvt l=21n nfin=1
Nt1g q1 y1 VDD VDD pmos_rvt l=21n nfin=1
Nt1h q1 qb0 c1 VSS nmos_rvt l=21n nfin=1
Nt1i c1 y1 VSS VSS nmos_rvt l=21n nfin=1
Nt1p qb1 q1 VDD VDD pmos_rvt l=21n nfin=1
Nt1n qb1 q1 VSS VSS nmos_rvt l=21n nfin=1
Nt2a a2 q2 VDD VDD pmos_rvt l=21n nfin=1
Nt2b x2 qb1 a2 VDD pmos_rvt l=21n nfin=1
Nt2c x2 q2 VSS VSS nmos_rvt l=21n nfin=1
Nt2d y2 qb1 VDD VDD pmos_rvt l=21n nfin=1
Nt2e y2 x2 b2 VSS nmos_rvt l=21n nfin=1
Nt2f b2 qb1 VSS VSS nmos_rvt l=21n nfin=1
Nt2g q2 y2 VDD VDD pmos_rvt l=21n nfin=1
Nt2h q2 qb1 c2 VSS nmos_rvt l=21n nfin=1
Nt2i c2 y2 VSS VSS nmos_rvt l=21n nfin=1
Nt2p qb2 q2 VDD VDD pmos_rvt l=21n nfin=1
Nt2n qb2 q2 VSS VSS nmos_rvt l=21n nfin=1
Nt3a a3 q3 VDD VDD pmos_rvt l=21n nfin=1
Nt3b x3 qb2 a3 VDD pmos_rvt l=21n nfin=1
Nt3c x3 q3 VSS VSS nmos_rvt l=21n nfin=1
Nt3d y3 qb2 VDD VDD pmos_rvt l=21n nfin=1
Nt3e y3 x3 b3 VSS nmos_rvt l=21n nfin=1
Nt3f b3 qb2 VSS VSS nmos_rvt l=21n nfin=1
Nt3g q3 y3 VDD VDD pmos_rvt l=21n nfin=1
Nt3h q3 qb2 c3 VSS nmos_rvt l=21n nfin=1
Nt3i c3 y3 VSS VSS nmos_rvt l=21n nfin=1
Nt3p qb3 q3 VDD VDD pmos_rvt l=21n nfin=1
Nt3n qb3 q3 VSS VSS nmos_rvt l=21n nfin=1
Nt4a a4 q4 VDD VDD pmos_rvt l=21n nfin=1
Nt4b x4 qb3 a4 VDD pmos_rvt l=21n nfin=1
Nt4c x4 q4 VSS VSS nmos_rvt l=21n nfin=1
Nt4d y4 qb3 VDD VDD pmos_rvt l=21n nfin=1
Nt4e y4 x4 b4 VSS nmos_rvt l=21n nfin=1
Nt4f b4 qb3 VSS VSS nmos_rvt l=21n nfin=1
Nt4g q4 y4 VDD VDD pmos_rvt l=21n nfin=1
Nt4h q4 qb3 c4 VSS nmos_rvt l=21n nfin=1
Nt4i c4 y4 VSS VSS nmos_rvt l=21n nfin=1
Nt4p qb4 q4 VDD VDD pmos_rvt l=21n nfin=1
Nt4n qb4 q4 VSS VSS nmos_rvt l=21n nfin=1
Nt5a a5 q5 VDD VDD pmos_rvt l=21n nfin=1
Nt5b x5 qb4 a5 VDD pmos_rvt l=21n nfin=1
Nt5c x5 q5 VSS VSS nmos_rvt l=21n nfin=1
Nt5d y5 qb4 VDD VDD pmos_rvt l=21n nfin=1
Nt5e y5 x5 b5 VSS nmos_rvt l=21n nfin=1
Nt5f b5 qb4 VSS VSS nmos_rvt l=21n nfin=1
Nt5g q5 y5 VDD VDD pmos_rvt l=21n nfin=1
Nt5h q5 qb4 c5 VSS nmos_rvt l=21n nfin=1
Nt5i c5 y5 VSS VSS nmos_rvt l=21n nfin=1
Nt5p qb5 q5 VDD VDD pmos_rvt l=21n nfin=1
Nt5n qb5 q5 VSS VSS nmos_rvt l=21n nfin=1
Nt6a a6 q6 VDD VDD pmos_rvt l=21n nfin=1
Nt6b x6 qb5 a6 VDD pmos_rvt l=21n nfin=1
Nt6c x6 q6 VSS VSS nmos_rvt l=21n nfin=1
Nt6d y6 qb5 VDD VDD pmos_rvt l=21n nfin=1
Nt6e y6 x6 b6 VSS nmos_rvt l=21n nfin=1
Nt6f b6 qb5 VSS VSS nmos_rvt l=21n nfin=1
Nt6g q6 y6 VDD VDD pmos_rvt l=21n nfin=1
Nt6h q6 qb5 c6 VSS nmos_rvt l=21n nfin=1
Nt6i c6 y6 VSS VSS nmos_rvt l=21n nfin=1
Nt6p qb6 q6 VDD VDD pmos_rvt l=21n nfin=1
Nt6n qb6 q6 VSS VSS nmos_rvt l=21n nfin=1
Nt7a a7 q7 VDD VDD pmos_rvt l=21n nfin=1
Nt7b x7 qb6 a7 VDD pmos_rvt l=21n nfin=1
Nt7c x7 q7 VSS VSS nmos_rvt l=21n nfin=1
Nt7d y7 qb6 VDD VDD pmos_rvt l=21n nfin=1
Nt7e y7 x7 b7 VSS nmos_rvt l=21n nfin=1
Nt7f b7 qb6 VSS VSS nmos_rvt l=21n nfin=1
Nt7g q7 y7 VDD VDD pmos_rvt l=21n nfin=1
Nt7h q7 qb6 c7 VSS nmos_rvt l=21n nfin=1
Nt7i c7 y7 VSS VSS nmos_rvt l=21n nfin=1
Nt7p qb7 q7 VDD VDD pmos_rvt l=21n nfin=1
Nt7n qb7 q7 VSS VSS nmos_rvt l=21n nfin=1

* strobe
* a pulse after each CKR falling edge, so COUNT changes once a reference period, half a period from
* the CKR rising edge at which the logic captures it. The long r2 inverter sets the pulse width and
* places the close of the bit 0 to 3 latches mid-way between two counted CKV edges at 8 GHz
* with CKR loaded by the logic's 60 clock pins, the load that the refbuf's CKR driver is sized for;
* on its wire load alone CKR falls sooner and reads at 4.5 GHz come out 8 off (counter-ckr-wire-load)
Ns1p r1 CKR VDD VDD pmos_rvt l=21n nfin=1
Ns1n r1 CKR VSS VSS nmos_rvt l=21n nfin=1
Ns2p r2 r1 VDD VDD pmos_rvt l=150n nfin=1
Ns2n r2 r1 VSS VSS nmos_rvt l=150n nfin=1
Ns3a enab r1 VDD VDD pmos_rvt l=21n nfin=2
Ns3b enab r2 VDD VDD pmos_rvt l=21n nfin=2
Ns3c enab r1 r3 VSS nmos_rvt l=21n nfin=2
Ns3d r3 r2 VSS VSS nmos_rvt l=21n nfin=2
Ns4p ena enab VDD VDD pmos_rvt l=21n nfin=2
Ns4n ena enab VSS VSS nmos_rvt l=21n nfin=2

* late strobes for bits 4 and 5 and for bits 6 and 7
* they settle two to four stage delays after bits 0 to 3, so their latches close later. r4 falls
* through a 700 nm pull-down, whose delay grows at ss about as much as the ripple to bit 5 does.
* Bits 6 and 7 close two l=42n inverter delays after bits 4 and 5, which track the ripple: one strobe
* for all four bits closed 20 ps after bit 7 switched at ss and -40 C, before a 1-fin latch is written,
* and delaying it whole let the next edge's carry into bit 4 reach the latch at 8 GHz, ff and 125 C
Ns5p r4 r1 VDD VDD pmos_rvt l=21n nfin=1
Ns5n r4 r1 VSS VSS nmos_rvt l=700n nfin=1
Ns6a enbb r1 VDD VDD pmos_rvt l=21n nfin=2
Ns6b enbb r4 VDD VDD pmos_rvt l=21n nfin=2
Ns6c enbb r1 r5 VSS nmos_rvt l=21n nfin=2
Ns6d r5 r4 VSS VSS nmos_rvt l=21n nfin=2
Ns7p enb enbb VDD VDD pmos_rvt l=21n nfin=2
Ns7n enb enbb VSS VSS nmos_rvt l=21n nfin=2
Ns8p r7 enbb VDD VDD pmos_rvt l=42n nfin=1
Ns8n r7 enbb VSS VSS nmos_rvt l=42n nfin=1
Ns9p encb r7 VDD VDD pmos_rvt l=42n nfin=1
Ns9n encb r7 VSS VSS nmos_rvt l=42n nfin=1
Nsap enc encb VDD VDD pmos_rvt l=21n nfin=1
Nsan enc encb VSS VSS nmos_rvt l=21n nfin=1

* count latches
* dynamic, each holding for one reference period (about 15 mV of leakage droop at ss and 125 C).
* They sample the static qb nodes, never a floating q, whose charge they would share
Nl0n m0 ena qb0 VSS nmos_rvt l=21n nfin=1
Nl0p m0 enab qb0 VDD pmos_rvt l=21n nfin=1
Nl0op COUNT0 m0 VDD VDD pmos_rvt l=21n nfin=1
Nl0on COUNT0 m0 VSS VSS nmos_rvt l=21n nfin=1
Nl1n m1 ena qb1 VSS nmos_rvt l=21n nfin=1
Nl1p m1 enab qb1 VDD pmos_rvt l=21n nfin=1
Nl1op COUNT1 m1 VDD VDD pmos_rvt l=21n nfin=1
Nl1on COUNT1 m1 VSS VSS nmos_rvt l=21n nfin=1
Nl2n m2 ena qb2 VSS nmos_rvt l=21n nfin=1
Nl2p m2 enab qb2 VDD pmos_rvt l=21n nfin=1
Nl2op COUNT2 m2 VDD VDD pmos_rvt l=21n nfin=1
Nl2on COUNT2 m2 VSS VSS nmos_rvt l=21n nfin=1
Nl3n m3 ena qb3 VSS nmos_rvt l=21n nfin=1
Nl3p m3 enab qb3 VDD pmos_rvt l=21n nfin=1
Nl3op COUNT3 m3 VDD VDD pmos_rvt l=21n nfin=1
Nl3on COUNT3 m3 VSS VSS nmos_rvt l=21n nfin=1
Nl4n m4 enb qb4 VSS nmos_rvt l=21n nfin=1
Nl4p m4 enbb qb4 VDD pmos_rvt l=21n nfin=1
Nl4op COUNT4 m4 VDD VDD pmos_rvt l=21n nfin=1
Nl4on COUNT4 m4 VSS VSS nmos_rvt l=21n nfin=1
Nl5n m5 enb qb5 VSS nmos_rvt l=21n nfin=1
Nl5p m5 enbb qb5 VDD pmos_rvt l=21n nfin=1
Nl5op COUNT5 m5 VDD VDD pmos_rvt l=21n nfin=1
Nl5on COUNT5 m5 VSS VSS nmos_rvt l=21n nfin=1
Nl6n m6 enc qb6 VSS nmos_rvt l=21n nfin=1
Nl6p m6 encb qb6 VDD pmos_rvt l=21n nfin=1
Nl6op COUNT6 m6 VDD VDD pmos_rvt l=21n nfin=1
Nl6on COUNT6 m6 VSS VSS nmos_rvt l=21n nfin=1
Nl7n m7 enc qb7 VSS nmos_rvt l=21n nfin=1
Nl7p m7 encb qb7 VDD pmos_rvt l=21n nfin=1
Nl7op COUNT7 m7 VDD VDD pmos_rvt l=21n nfin=1
Nl7on COUNT7 m7 VSS VSS nmos_rvt l=21n nfin=1

* wire load
Cwckin ckin VSS {wire_cap}
Cwckclk ckclk VSS {wire_cap}
Cwa0 a0 VSS {wire_cap}
Cwx0 x0 VSS {wire_cap}
Cwy0 y0 VSS {wire_cap}
Cwb0 b0 VSS {wire_cap}
Cwq0 q0 VSS {wire_cap}
Cwc0 c0 VSS {wire_cap}
Cwqb0 qb0 VSS {wire_cap}
Cwa1 a1 VSS {wire_cap}
Cwx1 x1 VSS {wire_cap}
Cwy1 y1 VSS {wire_cap}
Cwb1 b1 VSS {wire_cap}
Cwq1 q1 VSS {wire_cap}
Cwc1 c1 VSS {wire_cap}
Cwqb1 qb1 VSS {wire_cap}
Cwa2 a2 VSS {wire_cap}
Cwx2 x2 VSS {wire_cap}
Cwy2 y2 VSS {wire_cap}
Cwb2 b2 VSS {wire_cap}
Cwq2 q2 VSS {wire_cap}
Cwc2 c2 VSS {wire_cap}
Cwqb2 qb2 VSS {wire_cap}
Cwa3 a3 VSS {wire_cap}
Cwx3 x3 VSS {wire_cap}
Cwy3 y3 VSS {wire_cap}
Cwb3 b3 VSS {wire_cap}
Cwq3 q3 VSS {wire_cap}
Cwc3 c3 VSS {wire_cap}
Cwqb3 qb3 VSS {wire_cap}
Cwa4 a4 VSS {wire_cap}
Cwx4 x4 VSS {wire_cap}
Cwy4 y4 VSS {wire_cap}
Cwb4 b4 VSS {wire_cap}
Cwq4 q4 VSS {wire_cap}
Cwc4 c4 VSS {wire_cap}
Cwqb4 qb4 VSS {wire_cap}
Cwa5 a5 VSS {wire_cap}
Cwx5 x5 VSS {wire_cap}
Cwy5 y5 VSS {wire_cap}
Cwb5 b5 VSS {wire_cap}
Cwq5 q5 VSS {wire_cap}
Cwc5 c5 VSS {wire_cap}
Cwqb5 qb5 VSS {wire_cap}
Cwa6 a6 VSS {wire_cap}
Cwx6 x6 VSS {wire_cap}
Cwy6 y6 VSS {wire_cap}
Cwb6 b6 VSS {wire_cap}
Cwq6 q6 VSS {wire_cap}
Cwc6 c6 VSS {wire_cap}
Cwqb6 qb6 VSS {wire_cap}
Cwa7 a7 VSS {wire_cap}
Cwx7 x7 VSS {wire_cap}
Cwy7 y7 VSS {wire_cap}
Cwb7 b7 VSS {wire_cap}
Cwq7 q7 VSS {wire_cap}
Cwc7 c7 VSS {wire_cap}
Cwqb7 qb7 VSS {wire_cap}
Cwr1 r1 VSS {wire_cap}
Cwr2 r2 VSS {wire_cap}
Cwenab enab VSS {wire_cap}
Cwr3 r3 VSS {wire_cap}
Cwena ena VSS {wire_cap}
Cwr4 r4 VSS {wire_cap}
Cwenbb enbb VSS {wire_cap}
Cwr5 r5 VSS {wire_cap}
Cwenb enb VSS {wire_cap}
Cwr7 r7 VSS {wire_cap}
Cwencb encb VSS {wire_cap}
Cwenc enc VSS {wire_cap}
Cwm0 m0 VSS {wire_cap}
Cwm1 m1 VSS {wire_cap}
Cwm2 m2 VSS {wire_cap}
Cwm3 m3 VSS {wire_cap}
Cwm4 m4 VSS {wire_cap}
Cwm5 m5 VSS {wire_cap}
Cwm6 m6 VSS {wire_cap}
Cwm7 m7 VSS {wire_cap}
.ends counter
