.subckt tau_pfd VDD VSS CKV FREF PAIRS ARM_RP ARM_RN ARM_FP ARM_SN AMP HOLD RST SWD_P SWD_N BOTH PULSE_R
+ PULSE_F PULSE_S

* edge pulses, about 20 ps wide, shared by both sides so a pair's width difference is whole periods;
* PULSE_R runs only during the pulse pairs, so no CKV rising edge disturbs the snapshot;
* minimum inverters set the width and 2-fin gates drive both sides
NIck1p ckb CKV VDD VDD pmos_rvt l=21n nfin=2
NIck1n ckb CKV VSS VSS nmos_rvt l=21n nfin=2
NIck2p ckt ckb VDD VDD pmos_rvt l=21n nfin=2
NIck2n ckt ckb VSS VSS nmos_rvt l=21n nfin=2
NIckgpa ckg CKV VDD VDD pmos_rvt l=21n nfin=2
NIckgpb ckg PAIRS VDD VDD pmos_rvt l=21n nfin=2
NIckgna ckg CKV ickg_s VSS nmos_rvt l=21n nfin=2
NIckgnb ickg_s PAIRS VSS VSS nmos_rvt l=21n nfin=2
NIrd1p rd1 ckg VDD VDD pmos_rvt l=21n nfin=1
NIrd1n rd1 ckg VSS VSS nmos_rvt l=21n nfin=1
NIrd2p rd2 rd1 VDD VDD pmos_rvt l=21n nfin=1
NIrd2n rd2 rd1 VSS VSS nmos_rvt l=21n nfin=1
NIrd3p rd3 rd2 VDD VDD pmos_rvt l=21n nfin=1
NIrd3n rd3 rd2 VSS VSS nmos_rvt l=21n nfin=1
NIrd4p rd4 rd3 VDD VDD pmos_rvt l=21n nfin=1
NIrd4n rd4 rd3 VSS VSS nmos_rvt l=21n nfin=1
NIrd5p rd5 rd4 VDD VDD pmos_rvt l=21n nfin=1
NIrd5n rd5 rd4 VSS VSS nmos_rvt l=21n nfin=1
NIprpa ipr_s ckg VDD VDD pmos_rvt l=21n nfin=2
NIprpb PULSE_R rd5 ipr_s VDD pmos_rvt l=21n nfin=2
NIprna PULSE_R ckg VSS VSS nmos_rvt l=21n nfin=2
NIprnb PULSE_R rd5 VSS VSS nmos_rvt l=21n nfin=2
NIfd1p fd1 ckt VDD VDD pmos_rvt l=21n nfin=1
NIfd1n fd1 ckt VSS VSS nmos_rvt l=21n nfin=1
NIfd2p fd2 fd1 VDD VDD pmos_rvt l=21n nfin=1
NIfd2n fd2 fd1 VSS VSS nmos_rvt l=21n nfin=1
NIfd3p fd3 fd2 VDD VDD pmos_rvt l=21n nfin=1
NIfd3n fd3 fd2 VSS VSS nmos_rvt l=21n nfin=1
NIfd4p fd4 fd3 VDD VDD pmos_rvt l=21n nfin=1
NIfd4n fd4 fd3 VSS VSS nmos_rvt l=21n nfin=1
NIfd5p fd5 fd4 VDD VDD pmos_rvt l=21n nfin=1
NIfd5n fd5 fd4 VSS VSS nmos_rvt l=21n nfin=1
NIpfpa ipf_s ckt VDD VDD pmos_rvt l=21n nfin=2
NIpfpb PULSE_F fd5 ipf_s VDD pmos_rvt l=21n nfin=2
NIpfna PULSE_F ckt VSS VSS nmos_rvt l=21n nfin=2
NIpfnb PULSE_F fd5 VSS VSS nmos_rvt l=21n nfin=2
NIfr1p frb FREF VDD VDD pmos_rvt l=21n nfin=2
NIfr1n frb FREF VSS VSS nmos_rvt l=21n nfin=2
NIsd1p sd1 frb VDD VDD pmos_rvt l=21n nfin=1
NIsd1n sd1 frb VSS VSS nmos_rvt l=21n nfin=1
NIsd2p sd2 sd1 VDD VDD pmos_rvt l=21n nfin=1
NIsd2n sd2 sd1 VSS VSS nmos_rvt l=21n nfin=1
NIsd3p sd3 sd2 VDD VDD pmos_rvt l=21n nfin=1
NIsd3n sd3 sd2 VSS VSS nmos_rvt l=21n nfin=1
NIsd4p sd4 sd3 VDD VDD pmos_rvt l=21n nfin=1
NIsd4n sd4 sd3 VSS VSS nmos_rvt l=21n nfin=1
NIsd5p sd5 sd4 VDD VDD pmos_rvt l=21n nfin=1
NIsd5n sd5 sd4 VSS VSS nmos_rvt l=21n nfin=1
NIpspa ips_s frb VDD VDD pmos_rvt l=21n nfin=2
NIpspb PULSE_S sd5 ips_s VDD pmos_rvt l=21n nfin=2
NIpsna PULSE_S frb VSS VSS nmos_rvt l=21n nfin=2
NIpsnb PULSE_S sd5 VSS VSS nmos_rvt l=21n nfin=2

* set logic of the same form on both sides: pairs on CKV rising, snapshot on CKV falling (P) or FREF (N),
* AMP on both for the amplify phase, while the reset is held
NIsppa isp_m1 PULSE_R VDD VDD pmos_rvt l=21n nfin=2
NIsppb isp_m1 ARM_RP VDD VDD pmos_rvt l=21n nfin=2
NIsppc isp_m2 PULSE_F isp_m1 VDD pmos_rvt l=21n nfin=2
NIsppd isp_m2 ARM_FP isp_m1 VDD pmos_rvt l=21n nfin=2
NIsppe setp AMP isp_m2 VDD pmos_rvt l=21n nfin=2
NIspna setp PULSE_R isp_s1 VSS nmos_rvt l=21n nfin=2
NIspnb isp_s1 ARM_RP VSS VSS nmos_rvt l=21n nfin=2
NIspnc setp PULSE_F isp_s2 VSS nmos_rvt l=21n nfin=2
NIspnd isp_s2 ARM_FP VSS VSS nmos_rvt l=21n nfin=2
NIspne setp AMP VSS VSS nmos_rvt l=21n nfin=2
NIsnpa isn_m1 PULSE_R VDD VDD pmos_rvt l=21n nfin=2
NIsnpb isn_m1 ARM_RN VDD VDD pmos_rvt l=21n nfin=2
NIsnpc isn_m2 PULSE_S isn_m1 VDD pmos_rvt l=21n nfin=2
NIsnpd isn_m2 ARM_SN isn_m1 VDD pmos_rvt l=21n nfin=2
NIsnpe setn AMP isn_m2 VDD pmos_rvt l=21n nfin=2
NIsnna setn PULSE_R isn_s1 VSS nmos_rvt l=21n nfin=2
NIsnnb isn_s1 ARM_RN VSS VSS nmos_rvt l=21n nfin=2
NIsnnc setn PULSE_S isn_s2 VSS nmos_rvt l=21n nfin=2
NIsnnd isn_s2 ARM_SN VSS VSS nmos_rvt l=21n nfin=2
NIsnne setn AMP VSS VSS nmos_rvt l=21n nfin=2

* output latches, SWD low while set; 4-fin nands drive the eight unit drivers of a register
NIqppa qp setp VDD VDD pmos_rvt l=21n nfin=2
NIqppb qp SWD_P VDD VDD pmos_rvt l=21n nfin=2
NIqpna qp setp iqp_s VSS nmos_rvt l=21n nfin=2
NIqpnb iqp_s SWD_P VSS VSS nmos_rvt l=21n nfin=2
NIbppa SWD_P rstn VDD VDD pmos_rvt l=21n nfin=4
NIbppb SWD_P qp VDD VDD pmos_rvt l=21n nfin=4
NIbpna SWD_P rstn ibp_s VSS nmos_rvt l=21n nfin=4
NIbpnb ibp_s qp VSS VSS nmos_rvt l=21n nfin=4
NIqnpa qn setn VDD VDD pmos_rvt l=21n nfin=2
NIqnpb qn SWD_N VDD VDD pmos_rvt l=21n nfin=2
NIqnna qn setn iqn_s VSS nmos_rvt l=21n nfin=2
NIqnnb iqn_s SWD_N VSS VSS nmos_rvt l=21n nfin=2
NIbnpa SWD_N rstn VDD VDD pmos_rvt l=21n nfin=4
NIbnpb SWD_N qn VDD VDD pmos_rvt l=21n nfin=4
NIbnna SWD_N rstn ibn_s VSS nmos_rvt l=21n nfin=4
NIbnnb ibn_s qn VSS VSS nmos_rvt l=21n nfin=4

* reset once both are set, after a two-stage delay, unless held for time amplification;
* the 4-fin gate drives both latches
NIbopa ibo_s SWD_P VDD VDD pmos_rvt l=21n nfin=2
NIbopb BOTH SWD_N ibo_s VDD pmos_rvt l=21n nfin=2
NIbona BOTH SWD_P VSS VSS nmos_rvt l=21n nfin=2
NIbonb BOTH SWD_N VSS VSS nmos_rvt l=21n nfin=2
NIrdap bd1 BOTH VDD VDD pmos_rvt l=21n nfin=1
NIrdan bd1 BOTH VSS VSS nmos_rvt l=21n nfin=1
NIrdbp bd2 bd1 VDD VDD pmos_rvt l=21n nfin=1
NIrdbn bd2 bd1 VSS VSS nmos_rvt l=21n nfin=1
NIhlp holdb HOLD VDD VDD pmos_rvt l=21n nfin=1
NIhln holdb HOLD VSS VSS nmos_rvt l=21n nfin=1
NIrspa irs_m bd2 VDD VDD pmos_rvt l=21n nfin=4
NIrspb irs_m holdb VDD VDD pmos_rvt l=21n nfin=4
NIrspc rstn RST irs_m VDD pmos_rvt l=21n nfin=4
NIrsna rstn bd2 irs_s VSS nmos_rvt l=21n nfin=4
NIrsnb irs_s holdb VSS VSS nmos_rvt l=21n nfin=4
NIrsnc rstn RST VSS VSS nmos_rvt l=21n nfin=4

* wire load
Cw_bd1 bd1 VSS {wire_cap}
Cw_bd2 bd2 VSS {wire_cap}
Cw_ckb ckb VSS {wire_cap}
Cw_ckg ckg VSS {wire_cap}
Cw_ckt ckt VSS {wire_cap}
Cw_fd1 fd1 VSS {wire_cap}
Cw_fd2 fd2 VSS {wire_cap}
Cw_fd3 fd3 VSS {wire_cap}
Cw_fd4 fd4 VSS {wire_cap}
Cw_fd5 fd5 VSS {wire_cap}
Cw_frb frb VSS {wire_cap}
Cw_holdb holdb VSS {wire_cap}
Cw_ibn_s ibn_s VSS {wire_cap}
Cw_ibo_s ibo_s VSS {wire_cap}
Cw_ibp_s ibp_s VSS {wire_cap}
Cw_ickg_s ickg_s VSS {wire_cap}
Cw_ipf_s ipf_s VSS {wire_cap}
Cw_ipr_s ipr_s VSS {wire_cap}
Cw_ips_s ips_s VSS {wire_cap}
Cw_iqn_s iqn_s VSS {wire_cap}
Cw_iqp_s iqp_s VSS {wire_cap}
Cw_irs_m irs_m VSS {wire_cap}
Cw_irs_s irs_s VSS {wire_cap}
Cw_isn_m1 isn_m1 VSS {wire_cap}
Cw_isn_m2 isn_m2 VSS {wire_cap}
Cw_isn_s1 isn_s1 VSS {wire_cap}
Cw_isn_s2 isn_s2 VSS {wire_cap}
Cw_isp_m1 isp_m1 VSS {wire_cap}
Cw_isp_m2 isp_m2 VSS {wire_cap}
Cw_isp_s1 isp_s1 VSS {wire_cap}
Cw_isp_s2 isp_s2 VSS {wire_cap}
Cw_qn qn VSS {wire_cap}
Cw_qp qp VSS {wire_cap}
Cw_rd1 rd1 VSS {wire_cap}
Cw_rd2 rd2 VSS {wire_cap}
Cw_rd3 rd3 VSS {wire_cap}
Cw_rd4 rd4 VSS {wire_cap}
Cw_rd5 rd5 VSS {wire_cap}
Cw_rstn rstn VSS {wire_cap}
Cw_sd1 sd1 VSS {wire_cap}
Cw_sd2 sd2 VSS {wire_cap}
Cw_sd3 sd3 VSS {wire_cap}
Cw_sd4 sd4 VSS {wire_cap}
Cw_sd5 sd5 VSS {wire_cap}
Cw_setn setn VSS {wire_cap}
Cw_setp setp VSS {wire_cap}
.ends tau_pfd
