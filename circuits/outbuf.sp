.subckt outbuf VDD VSS CKV CKOUT

* taper of about 2.5 from a 2-fin input, so CKV sees under 0.3 fF
N1n a CKV VSS VSS nmos_rvt l=21n nfin=2
N1p a CKV VDD VDD pmos_rvt l=21n nfin=2
N2n b a VSS VSS nmos_rvt l=21n nfin=5
N2p b a VDD VDD pmos_rvt l=21n nfin=5
N3n c b VSS VSS nmos_rvt l=21n nfin=12
N3p c b VDD VDD pmos_rvt l=21n nfin=12

* last stage sized for 16 flop clock pins and 5 fF of wire
N4n CKOUT c VSS VSS nmos_rvt l=21n nfin=30
N4p CKOUT c VDD VDD pmos_rvt l=21n nfin=30

* wire load
cw_a a VSS {wire_cap}
cw_b b VSS {wire_cap}
cw_c c VSS {wire_cap}
.ends
