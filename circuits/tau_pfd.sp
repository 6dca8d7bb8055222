.subckt tau_pfd VDD VSS CKV FREF PAIRS GO GOB S3 S3B S4 ARMED FSEL AMP RST SWD_P SWD_N CJ PULSE_F PULSE_S FRB

* edge pulses: the edge NORed with its own inverse through an rc, about 30 ps wide at tt; CKV rising
* only during the pulse pairs and after the start edge
Nrga ckg CKV VDD VDD pmos_rvt l=21n nfin=2
Nrgb ckg PAIRS VDD VDD pmos_rvt l=21n nfin=2
Nrgc ckg GO VDD VDD pmos_rvt l=21n nfin=2
Nrgd ckg CKV rg_1 VSS nmos_rvt l=21n nfin=2
Nrge rg_1 PAIRS rg_2 VSS nmos_rvt l=21n nfin=2
Nrgf rg_2 GO VSS VSS nmos_rvt l=21n nfin=2
Nrdp rdi ckg VDD VDD pmos_rvt l=21n nfin=1
Nrdn rdi ckg VSS VSS nmos_rvt l=21n nfin=1
Rrd rdi rdl {10k*res_scale}
Crd rdl VSS {2.5f*cap_scale}
Nrpa rp_1 ckg VDD VDD pmos_rvt l=21n nfin=4
Nrpb pulse_r rdl rp_1 VDD pmos_rvt l=21n nfin=4
Nrpc pulse_r ckg VSS VSS nmos_rvt l=21n nfin=2
Nrpd pulse_r rdl VSS VSS nmos_rvt l=21n nfin=2

* CKV falling straight from the pin and FREF rising through one 4-fin inverter, the shortest path for
* each polarity, which keeps the snapshot skew to a few ps. CKV falling pulses only at the start (GOB) and
* from FREF in the armed wait: fdl is pulled low while CKV is high and enabled, so an enable never makes a
* pulse of its own, and it is otherwise left high, so nothing but the gates on CKV switches. FREF rather
* than FREF' enables it, because FREF' can come too late in the high phase before its edge at ss
Nfdp fdi CKV VDD VDD pmos_rvt l=21n nfin=1
Rfd fdi fdl {10k*res_scale}
Cfd fdl VSS {2.5f*cap_scale}
Nfe1 fdl CKV fe_1 VSS nmos_rvt l=21n nfin=2 $ 2 fins settle fdl within 0.375 T_CKV of FREF at 5 GHz
Nfe2 fe_1 FREF fe_2 VSS nmos_rvt l=21n nfin=2
Nfe3 fe_2 ARMED VSS VSS nmos_rvt l=21n nfin=2
Nfe4 fe_1 GOB VSS VSS nmos_rvt l=21n nfin=2
Nfpa fp_1 CKV VDD VDD pmos_rvt l=21n nfin=4
Nfpb PULSE_F fdl fp_1 VDD pmos_rvt l=21n nfin=4
Nfpc PULSE_F CKV VSS VSS nmos_rvt l=21n nfin=2
Nfpd PULSE_F fdl VSS VSS nmos_rvt l=21n nfin=2
Nfrp FRB FREF VDD VDD pmos_rvt l=21n nfin=4
Nfrn FRB FREF VSS VSS nmos_rvt l=21n nfin=4
Nsdp sdi FRB VDD VDD pmos_rvt l=21n nfin=1
Nsdn sdi FRB VSS VSS nmos_rvt l=21n nfin=1
Rsd sdi sdl {10k*res_scale}
Csd sdl VSS {2.5f*cap_scale}
Nsqa sp_1 FRB VDD VDD pmos_rvt l=21n nfin=4
Nsqb PULSE_S sdl sp_1 VDD pmos_rvt l=21n nfin=4
Nsqc PULSE_S FRB VSS VSS nmos_rvt l=21n nfin=2
Nsqd PULSE_S sdl VSS VSS nmos_rvt l=21n nfin=2

* trailing-side arms: the other side's set, seen while CKV is low, so a trailer waits one full period.
* ckg stands in for the inverse of CKV; it stays high outside the pairs, where the arms are not read
Nlpt lpm ckg SWD_P VSS nmos_rvt l=21n nfin=1
Nlpu lpm CKV SWD_P VDD pmos_rvt l=21n nfin=1
Nlpp lp lpm VDD VDD pmos_rvt l=21n nfin=1
Nlpn lp lpm VSS VSS nmos_rvt l=21n nfin=1
Nlnt lnm ckg SWD_N VSS nmos_rvt l=21n nfin=1
Nlnu lnm CKV SWD_N VDD pmos_rvt l=21n nfin=1
Nlnp ln lnm VDD VDD pmos_rvt l=21n nfin=1
Nlnn ln lnm VSS VSS nmos_rvt l=21n nfin=1

* set gates of one form on both sides, 2 fins: CKV rising in the pairs (P leads in S1 and S2, N in S3),
* the snapshot (P on CKV falling after FREF', N on FREF), and the amplify level. The pull-up opens for any
* pulse, so a pulse meant for the other side leaves the node floating high for its 30 ps. The pulses sit
* on top, so the node carries the same load on both sides in every state
Nsetp1 setp pulse_r spd_1 VSS nmos_rvt l=21n nfin=2
Nsetp2 spd_1 S3B VSS VSS nmos_rvt l=21n nfin=2
Nsetp3 spd_1 ln VSS VSS nmos_rvt l=21n nfin=2
Nsetp4 setp PULSE_F spd_2 VSS nmos_rvt l=21n nfin=2
Nsetp5 spd_2 FSEL spd_3 VSS nmos_rvt l=21n nfin=2
Nsetp6 spd_3 ARMED VSS VSS nmos_rvt l=21n nfin=2
Nsetp7 setp AMP VSS VSS nmos_rvt l=21n nfin=2
Nsetp8 spu_1 AMP VDD VDD pmos_rvt l=21n nfin=2
Nsetp9 spu_2 PULSE_F spu_1 VDD pmos_rvt l=21n nfin=2
Nsetpa setp pulse_r spu_2 VDD pmos_rvt l=21n nfin=2
Nsetn1 setn pulse_r snd_1 VSS nmos_rvt l=21n nfin=2
Nsetn2 snd_1 S3 VSS VSS nmos_rvt l=21n nfin=2
Nsetn3 snd_1 lp VSS VSS nmos_rvt l=21n nfin=2
Nsetn4 setn PULSE_S snd_2 VSS nmos_rvt l=21n nfin=2
Nsetn5 snd_2 S4 snd_3 VSS nmos_rvt l=21n nfin=2
Nsetn6 snd_3 ARMED VSS VSS nmos_rvt l=21n nfin=2
Nsetn7 setn AMP VSS VSS nmos_rvt l=21n nfin=2
Nsetn8 snu_1 AMP VDD VDD pmos_rvt l=21n nfin=2
Nsetn9 snu_2 PULSE_S snu_1 VDD pmos_rvt l=21n nfin=2
Nsetna setn pulse_r snu_2 VDD pmos_rvt l=21n nfin=2

* set latches; SWD low while set, 4-fin nands drive the unit drivers of a register
Nqpa qp setp VDD VDD pmos_rvt l=21n nfin=2
Nqpb qp SWD_P VDD VDD pmos_rvt l=21n nfin=2
Nqpc qp setp qp_1 VSS nmos_rvt l=21n nfin=2
Nqpd qp_1 SWD_P VSS VSS nmos_rvt l=21n nfin=2
Nwpa SWD_P pfdrn VDD VDD pmos_rvt l=21n nfin=4
Nwpb SWD_P qp VDD VDD pmos_rvt l=21n nfin=4
Nwpc SWD_P qp wp_1 VSS nmos_rvt l=21n nfin=4
Nwpd wp_1 pfdrn VSS VSS nmos_rvt l=21n nfin=4
Nqna qn setn VDD VDD pmos_rvt l=21n nfin=2
Nqnb qn SWD_N VDD VDD pmos_rvt l=21n nfin=2
Nqnc qn setn qn_1 VSS nmos_rvt l=21n nfin=2
Nqnd qn_1 SWD_N VSS VSS nmos_rvt l=21n nfin=2
Nwna SWD_N pfdrn VDD VDD pmos_rvt l=21n nfin=4
Nwnb SWD_N qn VDD VDD pmos_rvt l=21n nfin=4
Nwnc SWD_N qn wn_1 VSS nmos_rvt l=21n nfin=4
Nwnd wn_1 pfdrn VSS VSS nmos_rvt l=21n nfin=4

* both set and not amplifying: clock the state and, two inverters later, reset both latches
Ncja cj_1 SWD_P VDD VDD pmos_rvt l=21n nfin=3
Ncjb cj_2 SWD_N cj_1 VDD pmos_rvt l=21n nfin=3
Ncjc CJ AMP cj_2 VDD pmos_rvt l=21n nfin=3
Ncjd CJ SWD_P VSS VSS nmos_rvt l=21n nfin=1
Ncje CJ SWD_N VSS VSS nmos_rvt l=21n nfin=1
Ncjf CJ AMP VSS VSS nmos_rvt l=21n nfin=1
Nbd1p bd1 CJ VDD VDD pmos_rvt l=21n nfin=1
Nbd1n bd1 CJ VSS VSS nmos_rvt l=21n nfin=1
Nbd2p bd2 bd1 VDD VDD pmos_rvt l=21n nfin=1
Nbd2n bd2 bd1 VSS VSS nmos_rvt l=21n nfin=1
Nrsa rs_1 bd2 VDD VDD pmos_rvt l=21n nfin=4
Nrsb pfdrn RST rs_1 VDD pmos_rvt l=21n nfin=4
Nrsc pfdrn bd2 VSS VSS nmos_rvt l=21n nfin=2
Nrsd pfdrn RST VSS VSS nmos_rvt l=21n nfin=2

* wire load
Cw_bd1 bd1 VSS {wire_cap}
Cw_bd2 bd2 VSS {wire_cap}
Cw_cj_1 cj_1 VSS {wire_cap}
Cw_cj_2 cj_2 VSS {wire_cap}
Cw_ckg ckg VSS {wire_cap}
Cw_fdi fdi VSS {wire_cap}
Cw_fdl fdl VSS {wire_cap}
Cw_fe_1 fe_1 VSS {wire_cap}
Cw_fe_2 fe_2 VSS {wire_cap}
Cw_fp_1 fp_1 VSS {wire_cap}
Cw_ln ln VSS {wire_cap}
Cw_lnm lnm VSS {wire_cap}
Cw_lp lp VSS {wire_cap}
Cw_lpm lpm VSS {wire_cap}
Cw_pfdrn pfdrn VSS {wire_cap}
Cw_pulse_r pulse_r VSS {wire_cap}
Cw_qn qn VSS {wire_cap}
Cw_qn_1 qn_1 VSS {wire_cap}
Cw_qp qp VSS {wire_cap}
Cw_qp_1 qp_1 VSS {wire_cap}
Cw_rdi rdi VSS {wire_cap}
Cw_rdl rdl VSS {wire_cap}
Cw_rg_1 rg_1 VSS {wire_cap}
Cw_rg_2 rg_2 VSS {wire_cap}
Cw_rp_1 rp_1 VSS {wire_cap}
Cw_rs_1 rs_1 VSS {wire_cap}
Cw_sdi sdi VSS {wire_cap}
Cw_sdl sdl VSS {wire_cap}
Cw_setn setn VSS {wire_cap}
Cw_setp setp VSS {wire_cap}
Cw_snd_1 snd_1 VSS {wire_cap}
Cw_snd_2 snd_2 VSS {wire_cap}
Cw_snd_3 snd_3 VSS {wire_cap}
Cw_snu_1 snu_1 VSS {wire_cap}
Cw_snu_2 snu_2 VSS {wire_cap}
Cw_sp_1 sp_1 VSS {wire_cap}
Cw_spd_1 spd_1 VSS {wire_cap}
Cw_spd_2 spd_2 VSS {wire_cap}
Cw_spd_3 spd_3 VSS {wire_cap}
Cw_spu_1 spu_1 VSS {wire_cap}
Cw_spu_2 spu_2 VSS {wire_cap}
Cw_wn_1 wn_1 VSS {wire_cap}
Cw_wp_1 wp_1 VSS {wire_cap}
.ends tau_pfd
