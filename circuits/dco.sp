.subckt dco VDD VSS BAND0 BAND1 BAND2 BAND3 BAND4 BAND5 FINE0 FINE1 FINE2 FINE3 FINE4 FINE5 FINE6 FINE7 FINE8 FINE9 CKV CKVB

* starving devices, about 20 mV each at 4 GHz
Nhead vddr VSS VDD VDD pmos_rvt l=21n nfin=320
Nfoot vssr VDD VSS VSS nmos_rvt l=21n nfin=320
chead vddr VSS {100f*cap_scale} $ holds the rail over one edge
cfoot vssr VSS {100f*cap_scale}

* ring stages, 2x length for flicker noise; cross-coupled pair at half the main strength
* stage 1 takes its inputs crossed, which makes the ring invert
Nm1pn p1 n4 vssr vssr nmos_rvt l=42n nfin=40
Nm1pp p1 n4 vddr vddr pmos_rvt l=42n nfin=40
Nm1nn n1 p4 vssr vssr nmos_rvt l=42n nfin=40
Nm1np n1 p4 vddr vddr pmos_rvt l=42n nfin=40
Nx1pn p1 n1 vssr vssr nmos_rvt l=42n nfin=20
Nx1pp p1 n1 vddr vddr pmos_rvt l=42n nfin=20
Nx1nn n1 p1 vssr vssr nmos_rvt l=42n nfin=20
Nx1np n1 p1 vddr vddr pmos_rvt l=42n nfin=20

Nm2pn p2 p1 vssr vssr nmos_rvt l=42n nfin=40
Nm2pp p2 p1 vddr vddr pmos_rvt l=42n nfin=40
Nm2nn n2 n1 vssr vssr nmos_rvt l=42n nfin=40
Nm2np n2 n1 vddr vddr pmos_rvt l=42n nfin=40
Nx2pn p2 n2 vssr vssr nmos_rvt l=42n nfin=20
Nx2pp p2 n2 vddr vddr pmos_rvt l=42n nfin=20
Nx2nn n2 p2 vssr vssr nmos_rvt l=42n nfin=20
Nx2np n2 p2 vddr vddr pmos_rvt l=42n nfin=20

Nm3pn p3 p2 vssr vssr nmos_rvt l=42n nfin=40
Nm3pp p3 p2 vddr vddr pmos_rvt l=42n nfin=40
Nm3nn n3 n2 vssr vssr nmos_rvt l=42n nfin=40
Nm3np n3 n2 vddr vddr pmos_rvt l=42n nfin=40
Nx3pn p3 n3 vssr vssr nmos_rvt l=42n nfin=20
Nx3pp p3 n3 vddr vddr pmos_rvt l=42n nfin=20
Nx3nn n3 p3 vssr vssr nmos_rvt l=42n nfin=20
Nx3np n3 p3 vddr vddr pmos_rvt l=42n nfin=20

Nm4pn p4 p3 vssr vssr nmos_rvt l=42n nfin=40
Nm4pp p4 p3 vddr vddr pmos_rvt l=42n nfin=40
Nm4nn n4 n3 vssr vssr nmos_rvt l=42n nfin=40
Nm4np n4 n3 vddr vddr pmos_rvt l=42n nfin=40
Nx4pn p4 n4 vssr vssr nmos_rvt l=42n nfin=20
Nx4pp p4 n4 vddr vddr pmos_rvt l=42n nfin=20
Nx4nn n4 p4 vssr vssr nmos_rvt l=42n nfin=20
Nx4np n4 p4 vddr vddr pmos_rvt l=42n nfin=20

* coarse bands, on every node, 1.34 fF a step at tt
* an off switch leaves its cap in series with the drain (11 aF a fin) and wire cap, so each cap
* is sized for a binary step C*C/(C + Cdrain + wire_cap); 5 fins per step keep R*C under 2 ps
* a switch conducts while its code bit is low, so a higher code is faster
cbp1_0 p1 bp1_0 {1.523f*cap_scale}
Nbp1_0 bp1_0 BAND0 VDD VDD pmos_rvt l=21n nfin=5
cbp1_1 p1 bp1_1 {2.924f*cap_scale}
Nbp1_1 bp1_1 BAND1 VDD VDD pmos_rvt l=21n nfin=10
cbp1_2 p1 bp1_2 {5.718f*cap_scale}
Nbp1_2 bp1_2 BAND2 VDD VDD pmos_rvt l=21n nfin=20
cbp1_3 p1 bp1_3 {11.3f*cap_scale}
Nbp1_3 bp1_3 BAND3 VDD VDD pmos_rvt l=21n nfin=40
cbp1_4 p1 bp1_4 {22.47f*cap_scale}
Nbp1_4 bp1_4 BAND4 VDD VDD pmos_rvt l=21n nfin=80
cbp1_5 p1 bp1_5 {44.8f*cap_scale}
Nbp1_5 bp1_5 BAND5 VDD VDD pmos_rvt l=21n nfin=160

cbn1_0 n1 bn1_0 {1.523f*cap_scale}
Nbn1_0 bn1_0 BAND0 VDD VDD pmos_rvt l=21n nfin=5
cbn1_1 n1 bn1_1 {2.924f*cap_scale}
Nbn1_1 bn1_1 BAND1 VDD VDD pmos_rvt l=21n nfin=10
cbn1_2 n1 bn1_2 {5.718f*cap_scale}
Nbn1_2 bn1_2 BAND2 VDD VDD pmos_rvt l=21n nfin=20
cbn1_3 n1 bn1_3 {11.3f*cap_scale}
Nbn1_3 bn1_3 BAND3 VDD VDD pmos_rvt l=21n nfin=40
cbn1_4 n1 bn1_4 {22.47f*cap_scale}
Nbn1_4 bn1_4 BAND4 VDD VDD pmos_rvt l=21n nfin=80
cbn1_5 n1 bn1_5 {44.8f*cap_scale}
Nbn1_5 bn1_5 BAND5 VDD VDD pmos_rvt l=21n nfin=160

cbp2_0 p2 bp2_0 {1.523f*cap_scale}
Nbp2_0 bp2_0 BAND0 VDD VDD pmos_rvt l=21n nfin=5
cbp2_1 p2 bp2_1 {2.924f*cap_scale}
Nbp2_1 bp2_1 BAND1 VDD VDD pmos_rvt l=21n nfin=10
cbp2_2 p2 bp2_2 {5.718f*cap_scale}
Nbp2_2 bp2_2 BAND2 VDD VDD pmos_rvt l=21n nfin=20
cbp2_3 p2 bp2_3 {11.3f*cap_scale}
Nbp2_3 bp2_3 BAND3 VDD VDD pmos_rvt l=21n nfin=40
cbp2_4 p2 bp2_4 {22.47f*cap_scale}
Nbp2_4 bp2_4 BAND4 VDD VDD pmos_rvt l=21n nfin=80
cbp2_5 p2 bp2_5 {44.8f*cap_scale}
Nbp2_5 bp2_5 BAND5 VDD VDD pmos_rvt l=21n nfin=160

cbn2_0 n2 bn2_0 {1.523f*cap_scale}
Nbn2_0 bn2_0 BAND0 VDD VDD pmos_rvt l=21n nfin=5
cbn2_1 n2 bn2_1 {2.924f*cap_scale}
Nbn2_1 bn2_1 BAND1 VDD VDD pmos_rvt l=21n nfin=10
cbn2_2 n2 bn2_2 {5.718f*cap_scale}
Nbn2_2 bn2_2 BAND2 VDD VDD pmos_rvt l=21n nfin=20
cbn2_3 n2 bn2_3 {11.3f*cap_scale}
Nbn2_3 bn2_3 BAND3 VDD VDD pmos_rvt l=21n nfin=40
cbn2_4 n2 bn2_4 {22.47f*cap_scale}
Nbn2_4 bn2_4 BAND4 VDD VDD pmos_rvt l=21n nfin=80
cbn2_5 n2 bn2_5 {44.8f*cap_scale}
Nbn2_5 bn2_5 BAND5 VDD VDD pmos_rvt l=21n nfin=160

cbp3_0 p3 bp3_0 {1.523f*cap_scale}
Nbp3_0 bp3_0 BAND0 VDD VDD pmos_rvt l=21n nfin=5
cbp3_1 p3 bp3_1 {2.924f*cap_scale}
Nbp3_1 bp3_1 BAND1 VDD VDD pmos_rvt l=21n nfin=10
cbp3_2 p3 bp3_2 {5.718f*cap_scale}
Nbp3_2 bp3_2 BAND2 VDD VDD pmos_rvt l=21n nfin=20
cbp3_3 p3 bp3_3 {11.3f*cap_scale}
Nbp3_3 bp3_3 BAND3 VDD VDD pmos_rvt l=21n nfin=40
cbp3_4 p3 bp3_4 {22.47f*cap_scale}
Nbp3_4 bp3_4 BAND4 VDD VDD pmos_rvt l=21n nfin=80
cbp3_5 p3 bp3_5 {44.8f*cap_scale}
Nbp3_5 bp3_5 BAND5 VDD VDD pmos_rvt l=21n nfin=160

cbn3_0 n3 bn3_0 {1.523f*cap_scale}
Nbn3_0 bn3_0 BAND0 VDD VDD pmos_rvt l=21n nfin=5
cbn3_1 n3 bn3_1 {2.924f*cap_scale}
Nbn3_1 bn3_1 BAND1 VDD VDD pmos_rvt l=21n nfin=10
cbn3_2 n3 bn3_2 {5.718f*cap_scale}
Nbn3_2 bn3_2 BAND2 VDD VDD pmos_rvt l=21n nfin=20
cbn3_3 n3 bn3_3 {11.3f*cap_scale}
Nbn3_3 bn3_3 BAND3 VDD VDD pmos_rvt l=21n nfin=40
cbn3_4 n3 bn3_4 {22.47f*cap_scale}
Nbn3_4 bn3_4 BAND4 VDD VDD pmos_rvt l=21n nfin=80
cbn3_5 n3 bn3_5 {44.8f*cap_scale}
Nbn3_5 bn3_5 BAND5 VDD VDD pmos_rvt l=21n nfin=160

cbp4_0 p4 bp4_0 {1.523f*cap_scale}
Nbp4_0 bp4_0 BAND0 VDD VDD pmos_rvt l=21n nfin=5
cbp4_1 p4 bp4_1 {2.924f*cap_scale}
Nbp4_1 bp4_1 BAND1 VDD VDD pmos_rvt l=21n nfin=10
cbp4_2 p4 bp4_2 {5.718f*cap_scale}
Nbp4_2 bp4_2 BAND2 VDD VDD pmos_rvt l=21n nfin=20
cbp4_3 p4 bp4_3 {11.3f*cap_scale}
Nbp4_3 bp4_3 BAND3 VDD VDD pmos_rvt l=21n nfin=40
cbp4_4 p4 bp4_4 {22.47f*cap_scale}
Nbp4_4 bp4_4 BAND4 VDD VDD pmos_rvt l=21n nfin=80
cbp4_5 p4 bp4_5 {44.8f*cap_scale}
Nbp4_5 bp4_5 BAND5 VDD VDD pmos_rvt l=21n nfin=160

cbn4_0 n4 bn4_0 {1.523f*cap_scale}
Nbn4_0 bn4_0 BAND0 VDD VDD pmos_rvt l=21n nfin=5
cbn4_1 n4 bn4_1 {2.924f*cap_scale}
Nbn4_1 bn4_1 BAND1 VDD VDD pmos_rvt l=21n nfin=10
cbn4_2 n4 bn4_2 {5.718f*cap_scale}
Nbn4_2 bn4_2 BAND2 VDD VDD pmos_rvt l=21n nfin=20
cbn4_3 n4 bn4_3 {11.3f*cap_scale}
Nbn4_3 bn4_3 BAND3 VDD VDD pmos_rvt l=21n nfin=40
cbn4_4 n4 bn4_4 {22.47f*cap_scale}
Nbn4_4 bn4_4 BAND4 VDD VDD pmos_rvt l=21n nfin=80
cbn4_5 n4 bn4_5 {44.8f*cap_scale}
Nbn4_5 bn4_5 BAND5 VDD VDD pmos_rvt l=21n nfin=160

* fine bank, on stage 1 only, 24 aF a step on each node at tt
* sized for binary steps the same way as the bands; the low bits are far from their
* nominal weight because the wire cap dominates their bottom plate
cfp1_0 p1 fp1_0 {76a*cap_scale}
Nfp1_0 fp1_0 FINE0 VDD VDD pmos_rvt l=21n nfin=1
cfp1_1 p1 fp1_1 {119a*cap_scale}
Nfp1_1 fp1_1 FINE1 VDD VDD pmos_rvt l=21n nfin=2
cfp1_2 p1 fp1_2 {195a*cap_scale}
Nfp1_2 fp1_2 FINE2 VDD VDD pmos_rvt l=21n nfin=4
cfp1_3 p1 fp1_3 {335a*cap_scale}
Nfp1_3 fp1_3 FINE3 VDD VDD pmos_rvt l=21n nfin=8
cfp1_4 p1 fp1_4 {605a*cap_scale}
Nfp1_4 fp1_4 FINE4 VDD VDD pmos_rvt l=21n nfin=16
cfp1_5 p1 fp1_5 {1.134f*cap_scale}
Nfp1_5 fp1_5 FINE5 VDD VDD pmos_rvt l=21n nfin=32
cfp1_6 p1 fp1_6 {2.187f*cap_scale}
Nfp1_6 fp1_6 FINE6 VDD VDD pmos_rvt l=21n nfin=64
cfp1_7 p1 fp1_7 {4.289f*cap_scale}
Nfp1_7 fp1_7 FINE7 VDD VDD pmos_rvt l=21n nfin=128
cfp1_8 p1 fp1_8 {8.492f*cap_scale}
Nfp1_8 fp1_8 FINE8 VDD VDD pmos_rvt l=21n nfin=256
cfp1_9 p1 fp1_9 {16.9f*cap_scale}
Nfp1_9 fp1_9 FINE9 VDD VDD pmos_rvt l=21n nfin=512

cfn1_0 n1 fn1_0 {76a*cap_scale}
Nfn1_0 fn1_0 FINE0 VDD VDD pmos_rvt l=21n nfin=1
cfn1_1 n1 fn1_1 {119a*cap_scale}
Nfn1_1 fn1_1 FINE1 VDD VDD pmos_rvt l=21n nfin=2
cfn1_2 n1 fn1_2 {195a*cap_scale}
Nfn1_2 fn1_2 FINE2 VDD VDD pmos_rvt l=21n nfin=4
cfn1_3 n1 fn1_3 {335a*cap_scale}
Nfn1_3 fn1_3 FINE3 VDD VDD pmos_rvt l=21n nfin=8
cfn1_4 n1 fn1_4 {605a*cap_scale}
Nfn1_4 fn1_4 FINE4 VDD VDD pmos_rvt l=21n nfin=16
cfn1_5 n1 fn1_5 {1.134f*cap_scale}
Nfn1_5 fn1_5 FINE5 VDD VDD pmos_rvt l=21n nfin=32
cfn1_6 n1 fn1_6 {2.187f*cap_scale}
Nfn1_6 fn1_6 FINE6 VDD VDD pmos_rvt l=21n nfin=64
cfn1_7 n1 fn1_7 {4.289f*cap_scale}
Nfn1_7 fn1_7 FINE7 VDD VDD pmos_rvt l=21n nfin=128
cfn1_8 n1 fn1_8 {8.492f*cap_scale}
Nfn1_8 fn1_8 FINE8 VDD VDD pmos_rvt l=21n nfin=256
cfn1_9 n1 fn1_9 {16.9f*cap_scale}
Nfn1_9 fn1_9 FINE9 VDD VDD pmos_rvt l=21n nfin=512

* clock buffer, small first stage to keep the ring load low
Nc1n ckv_int n4 VSS VSS nmos_rvt l=21n nfin=4
Nc1p ckv_int n4 VDD VDD pmos_rvt l=21n nfin=4
Nc2n CKV ckv_int VSS VSS nmos_rvt l=21n nfin=12 $ drives about 4 fF of clock pins
Nc2p CKV ckv_int VDD VDD pmos_rvt l=21n nfin=12
Nc3n ckvb_int p4 VSS VSS nmos_rvt l=21n nfin=4
Nc3p ckvb_int p4 VDD VDD pmos_rvt l=21n nfin=4
Nc4n CKVB ckvb_int VSS VSS nmos_rvt l=21n nfin=12
Nc4p CKVB ckvb_int VDD VDD pmos_rvt l=21n nfin=12

* wire load
cw_vddr vddr VSS {wire_cap}
cw_vssr vssr VSS {wire_cap}
cw_p1 p1 VSS {wire_cap}
cw_n1 n1 VSS {wire_cap}
cw_p2 p2 VSS {wire_cap}
cw_n2 n2 VSS {wire_cap}
cw_p3 p3 VSS {wire_cap}
cw_n3 n3 VSS {wire_cap}
cw_p4 p4 VSS {wire_cap}
cw_n4 n4 VSS {wire_cap}
cw_ckv_int ckv_int VSS {wire_cap}
cw_ckvb_int ckvb_int VSS {wire_cap}
cw_bp1_0 bp1_0 VSS {wire_cap}
cw_bp1_1 bp1_1 VSS {wire_cap}
cw_bp1_2 bp1_2 VSS {wire_cap}
cw_bp1_3 bp1_3 VSS {wire_cap}
cw_bp1_4 bp1_4 VSS {wire_cap}
cw_bp1_5 bp1_5 VSS {wire_cap}
cw_bn1_0 bn1_0 VSS {wire_cap}
cw_bn1_1 bn1_1 VSS {wire_cap}
cw_bn1_2 bn1_2 VSS {wire_cap}
cw_bn1_3 bn1_3 VSS {wire_cap}
cw_bn1_4 bn1_4 VSS {wire_cap}
cw_bn1_5 bn1_5 VSS {wire_cap}
cw_bp2_0 bp2_0 VSS {wire_cap}
cw_bp2_1 bp2_1 VSS {wire_cap}
cw_bp2_2 bp2_2 VSS {wire_cap}
cw_bp2_3 bp2_3 VSS {wire_cap}
cw_bp2_4 bp2_4 VSS {wire_cap}
cw_bp2_5 bp2_5 VSS {wire_cap}
cw_bn2_0 bn2_0 VSS {wire_cap}
cw_bn2_1 bn2_1 VSS {wire_cap}
cw_bn2_2 bn2_2 VSS {wire_cap}
cw_bn2_3 bn2_3 VSS {wire_cap}
cw_bn2_4 bn2_4 VSS {wire_cap}
cw_bn2_5 bn2_5 VSS {wire_cap}
cw_bp3_0 bp3_0 VSS {wire_cap}
cw_bp3_1 bp3_1 VSS {wire_cap}
cw_bp3_2 bp3_2 VSS {wire_cap}
cw_bp3_3 bp3_3 VSS {wire_cap}
cw_bp3_4 bp3_4 VSS {wire_cap}
cw_bp3_5 bp3_5 VSS {wire_cap}
cw_bn3_0 bn3_0 VSS {wire_cap}
cw_bn3_1 bn3_1 VSS {wire_cap}
cw_bn3_2 bn3_2 VSS {wire_cap}
cw_bn3_3 bn3_3 VSS {wire_cap}
cw_bn3_4 bn3_4 VSS {wire_cap}
cw_bn3_5 bn3_5 VSS {wire_cap}
cw_bp4_0 bp4_0 VSS {wire_cap}
cw_bp4_1 bp4_1 VSS {wire_cap}
cw_bp4_2 bp4_2 VSS {wire_cap}
cw_bp4_3 bp4_3 VSS {wire_cap}
cw_bp4_4 bp4_4 VSS {wire_cap}
cw_bp4_5 bp4_5 VSS {wire_cap}
cw_bn4_0 bn4_0 VSS {wire_cap}
cw_bn4_1 bn4_1 VSS {wire_cap}
cw_bn4_2 bn4_2 VSS {wire_cap}
cw_bn4_3 bn4_3 VSS {wire_cap}
cw_bn4_4 bn4_4 VSS {wire_cap}
cw_bn4_5 bn4_5 VSS {wire_cap}
cw_fp1_0 fp1_0 VSS {wire_cap}
cw_fp1_1 fp1_1 VSS {wire_cap}
cw_fp1_2 fp1_2 VSS {wire_cap}
cw_fp1_3 fp1_3 VSS {wire_cap}
cw_fp1_4 fp1_4 VSS {wire_cap}
cw_fp1_5 fp1_5 VSS {wire_cap}
cw_fp1_6 fp1_6 VSS {wire_cap}
cw_fp1_7 fp1_7 VSS {wire_cap}
cw_fp1_8 fp1_8 VSS {wire_cap}
cw_fp1_9 fp1_9 VSS {wire_cap}
cw_fn1_0 fn1_0 VSS {wire_cap}
cw_fn1_1 fn1_1 VSS {wire_cap}
cw_fn1_2 fn1_2 VSS {wire_cap}
cw_fn1_3 fn1_3 VSS {wire_cap}
cw_fn1_4 fn1_4 VSS {wire_cap}
cw_fn1_5 fn1_5 VSS {wire_cap}
cw_fn1_6 fn1_6 VSS {wire_cap}
cw_fn1_7 fn1_7 VSS {wire_cap}
cw_fn1_8 fn1_8 VSS {wire_cap}
cw_fn1_9 fn1_9 VSS {wire_cap}
.ends
