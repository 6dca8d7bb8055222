.subckt outbuf VDD VSS CKV CKOUT
N1n a CKV VSS VSS nmos_rvt l=21n nfin=2
N1p a CKV VDD VDD pmos_rvt l=21n nfin=2
.ends
