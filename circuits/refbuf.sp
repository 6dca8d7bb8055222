.subckt refbuf VDD VSS FREF_IN CKV FREF CKR
* reference chain
* nfin=2 keeps the load on the 50 ohm source small, nfin=6 drives the TAU and TDC inputs
Na1p frefb FREF_IN VDD VDD pmos_rvt l=21n nfin=2
Na1n frefb FREF_IN VSS VSS nmos_rvt l=21n nfin=2
Na2p FREF frefb VDD VDD pmos_rvt l=21n nfin=6
Na2n FREF frefb VSS VSS nmos_rvt l=21n nfin=6

* CKV input
* nfin=2 keeps the load on CKV small
Nk1p ckin CKV VDD VDD pmos_rvt l=21n nfin=2
Nk1n ckin CKV VSS VSS nmos_rvt l=21n nfin=2
Nk2p ckbuf ckin VDD VDD pmos_rvt l=21n nfin=2
Nk2n ckbuf ckin VSS VSS nmos_rvt l=21n nfin=2

* two retiming flops
* tspc, their dynamic nodes refreshed every CKV period; nfin=2 resolves a late FREF edge faster
Nf1a f1a FREF VDD VDD pmos_rvt l=21n nfin=2
Nf1b f1x ckbuf f1a VDD pmos_rvt l=21n nfin=2
Nf1c f1x FREF VSS VSS nmos_rvt l=21n nfin=2
Nf1d f1y ckbuf VDD VDD pmos_rvt l=21n nfin=2
Nf1e f1y f1x f1b VSS nmos_rvt l=21n nfin=2
Nf1f f1b ckbuf VSS VSS nmos_rvt l=21n nfin=2
Nf1g q1n f1y VDD VDD pmos_rvt l=21n nfin=2
Nf1h q1n ckbuf f1c VSS nmos_rvt l=21n nfin=2
Nf1i f1c f1y VSS VSS nmos_rvt l=21n nfin=2
Nf2a f2a q1n VDD VDD pmos_rvt l=21n nfin=2
Nf2b f2x ckbuf f2a VDD pmos_rvt l=21n nfin=2
Nf2c f2x q1n VSS VSS nmos_rvt l=21n nfin=2
Nf2d f2y ckbuf VDD VDD pmos_rvt l=21n nfin=2
Nf2e f2y f2x f2b VSS nmos_rvt l=21n nfin=2
Nf2f f2b ckbuf VSS VSS nmos_rvt l=21n nfin=2
Nf2g q2 f2y VDD VDD pmos_rvt l=21n nfin=2
Nf2h q2 ckbuf f2c VSS nmos_rvt l=21n nfin=2
Nf2i f2c f2y VSS VSS nmos_rvt l=21n nfin=2

* CKR driver
* sized for about 60 clock pins of the logic
Nc1p ckrb q2 VDD VDD pmos_rvt l=21n nfin=4
Nc1n ckrb q2 VSS VSS nmos_rvt l=21n nfin=4
Nc2p CKR ckrb VDD VDD pmos_rvt l=21n nfin=16
Nc2n CKR ckrb VSS VSS nmos_rvt l=21n nfin=16

* wire load
Cwfrefb frefb VSS {wire_cap}
Cwckin ckin VSS {wire_cap}
Cwckbuf ckbuf VSS {wire_cap}
Cwf1a f1a VSS {wire_cap}
Cwf1x f1x VSS {wire_cap}
Cwf1y f1y VSS {wire_cap}
Cwf1b f1b VSS {wire_cap}
Cwf1c f1c VSS {wire_cap}
Cwq1n q1n VSS {wire_cap}
Cwf2a f2a VSS {wire_cap}
Cwf2x f2x VSS {wire_cap}
Cwf2y f2y VSS {wire_cap}
Cwf2b f2b VSS {wire_cap}
Cwf2c f2c VSS {wire_cap}
Cwq2 q2 VSS {wire_cap}
Cwckrb ckrb VSS {wire_cap}
.ends refbuf
