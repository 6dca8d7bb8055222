.subckt tau_fsm VDD VSS CKV FREF RSTN DONE CMP_P CMP_N SWD_P SWD_N BOTH PULSE_F PULSE_S NRB0 NRB1 NRB2 NCB0
+ NCB1 NCB2 NCB3 NCB4 NCB5 NCB6 NCB7 SELW SELWB LEADWB0 LEADWB1 LEADWB2 LEADWB3 LEADWB4 LEADWB5 PAIRS ARM_RP
+ ARM_RN ARM_FP ARM_SN AMP HOLD RST PREN SEL0 SEL1 SEL2 SEL3 CT0 CT1 CT2 CT3 CT4 CT5 CT6 CT7 CTB0 CTB1 CTB2
+ CTB3 CTB4 CTB5 CTB6 CTB7 LDC LDF EARLY_NOW LATE_NOW

* clock and reference buffers; gates are minimum size unless a size is given
NIck1p ckb CKV VDD VDD pmos_rvt l=21n nfin=2
NIck1n ckb CKV VSS VSS nmos_rvt l=21n nfin=2
NIck2p ckt ckb VDD VDD pmos_rvt l=21n nfin=2
NIck2n ckt ckb VSS VSS nmos_rvt l=21n nfin=2
NIfr1p frb FREF VDD VDD pmos_rvt l=21n nfin=1
NIfr1n frb FREF VSS VSS nmos_rvt l=21n nfin=1
NIfr2p frt frb VDD VDD pmos_rvt l=21n nfin=1
NIfr2n frt frb VSS VSS nmos_rvt l=21n nfin=1

* reset request: DONE, or an FREF edge during the pulse pairs, held by a latch until the reset starts;
* rq pulls ys low, and ys returns through Rys, which holds the reset about 0.1 ns after the request
NIbsypa ibsy_s S4 VDD VDD pmos_rvt l=21n nfin=1
NIbsypb busy S5 ibsy_s VDD pmos_rvt l=21n nfin=1
NIbsyna busy S4 VSS VSS nmos_rvt l=21n nfin=1
NIbsynb busy S5 VSS VSS nmos_rvt l=21n nfin=1
NIbsy2p bsb busy VDD VDD pmos_rvt l=21n nfin=1
NIbsy2n bsb busy VSS VSS nmos_rvt l=21n nfin=1
NIbsy3p PAIRS bsb VDD VDD pmos_rvt l=21n nfin=1
NIbsy3n PAIRS bsb VSS VSS nmos_rvt l=21n nfin=1
NIrs1pa rss PULSE_S VDD VDD pmos_rvt l=21n nfin=1
NIrs1pb rss busy VDD VDD pmos_rvt l=21n nfin=1
NIrs1na rss PULSE_S irs1_s VSS nmos_rvt l=21n nfin=1
NIrs1nb irs1_s busy VSS VSS nmos_rvt l=21n nfin=1
NIrs2pa rl rss VDD VDD pmos_rvt l=21n nfin=1
NIrs2pb rl rlb VDD VDD pmos_rvt l=21n nfin=1
NIrs2na rl rss irs2_s VSS nmos_rvt l=21n nfin=1
NIrs2nb irs2_s rlb VSS VSS nmos_rvt l=21n nfin=1
NIrs3pa rlb rl VDD VDD pmos_rvt l=21n nfin=1
NIrs3pb rlb run VDD VDD pmos_rvt l=21n nfin=1
NIrs3na rlb rl irs3_s VSS nmos_rvt l=21n nfin=1
NIrs3nb irs3_s run VSS VSS nmos_rvt l=21n nfin=1

* DONE starts the reset once both comparators have fired, or 0.6 ns after DONE if one has not,
* so a comparator edge later than DONE is not cut off
Nxgp xg DONE VDD VDD pmos_rvt l=21n nfin=1
Rxg xg xgr {40k*res_scale}
Nxgn xgr DONE VSS VSS nmos_rvt l=21n nfin=1
Cxg xg VSS {20f*cap_scale}
NIxgp dg xg VDD VDD pmos_rvt l=21n nfin=1
NIxgn dg xg VSS VSS nmos_rvt l=21n nfin=1
NIcpbpa cmpbb CMP_P VDD VDD pmos_rvt l=21n nfin=1
NIcpbpb cmpbb CMP_N VDD VDD pmos_rvt l=21n nfin=1
NIcpbna cmpbb CMP_P icpb_s VSS nmos_rvt l=21n nfin=1
NIcpbnb icpb_s CMP_N VSS VSS nmos_rvt l=21n nfin=1
NIcpb2p cmpb cmpbb VDD VDD pmos_rvt l=21n nfin=1
NIcpb2n cmpb cmpbb VSS VSS nmos_rvt l=21n nfin=1
NIdgpa idg_s cmpb VDD VDD pmos_rvt l=21n nfin=1
NIdgpb dgb dg idg_s VDD pmos_rvt l=21n nfin=1
NIdgna dgb cmpb VSS VSS nmos_rvt l=21n nfin=1
NIdgnb dgb dg VSS VSS nmos_rvt l=21n nfin=1
NIdnpa idn_s dgb VDD VDD pmos_rvt l=21n nfin=1
NIdnpb dok donen idn_s VDD pmos_rvt l=21n nfin=1
NIdnna dok dgb VSS VSS nmos_rvt l=21n nfin=1
NIdnnb dok donen VSS VSS nmos_rvt l=21n nfin=1
NIdn1p donen DONE VDD VDD pmos_rvt l=21n nfin=1
NIdn1n donen DONE VSS VSS nmos_rvt l=21n nfin=1
NIrqpa irq_s rl VDD VDD pmos_rvt l=21n nfin=1
NIrqpb rqb dok irq_s VDD pmos_rvt l=21n nfin=1
NIrqna rqb rl VSS VSS nmos_rvt l=21n nfin=1
NIrqnb rqb dok VSS VSS nmos_rvt l=21n nfin=1
NIrq2p rq rqb VDD VDD pmos_rvt l=21n nfin=2
NIrq2n rq rqb VSS VSS nmos_rvt l=21n nfin=2
Nys ys rq VSS VSS nmos_rvt l=21n nfin=4 $ 4 fins override Rys
Rys VDD ys {15k*res_scale}
Cys ys VSS {4f*cap_scale}
NIysp yb ys VDD VDD pmos_rvt l=21n nfin=1
NIysn yb ys VSS VSS nmos_rvt l=21n nfin=1
NIrnp rstnb RSTN VDD VDD pmos_rvt l=21n nfin=1
NIrnn rstnb RSTN VSS VSS nmos_rvt l=21n nfin=1
NIrunpa irun_s yb VDD VDD pmos_rvt l=21n nfin=2
NIrunpb run0 rstnb irun_s VDD pmos_rvt l=21n nfin=2
NIrunna run0 yb VSS VSS nmos_rvt l=21n nfin=2
NIrunnb run0 rstnb VSS VSS nmos_rvt l=21n nfin=2
NIrstp RST run0 VDD VDD pmos_rvt l=21n nfin=4
NIrstn RST run0 VSS VSS nmos_rvt l=21n nfin=4
NIrun2p run RST VDD VDD pmos_rvt l=21n nfin=2
NIrun2n run RST VSS VSS nmos_rvt l=21n nfin=2
NIprep PREN RST VDD VDD pmos_rvt l=21n nfin=12 $ 12 fins drive both 80-fin precharge gates
NIpren PREN RST VSS VSS nmos_rvt l=21n nfin=12

* johnson counter of static flops with reset, one step per completed pulse pair
NIbop bothb BOTH VDD VDD pmos_rvt l=21n nfin=1
NIbon bothb BOTH VSS VSS nmos_rvt l=21n nfin=1
NIcjpa icj_s bothb VDD VDD pmos_rvt l=21n nfin=2
NIcjpb cj HOLD icj_s VDD pmos_rvt l=21n nfin=2
NIcjna cj bothb VSS VSS nmos_rvt l=21n nfin=2
NIcjnb cj HOLD VSS VSS nmos_rvt l=21n nfin=2
NIcjbp cjb cj VDD VDD pmos_rvt l=21n nfin=2
NIcjbn cjb cj VSS VSS nmos_rvt l=21n nfin=2
NJ0an j0_m1 cjb j2b VSS nmos_rvt l=21n nfin=1
NJ0ap j0_m1 cj j2b VDD pmos_rvt l=21n nfin=1
NJ0bpa j0b_s j0_m1 VDD VDD pmos_rvt l=21n nfin=1
NJ0bpb j0_m2 RST j0b_s VDD pmos_rvt l=21n nfin=1
NJ0bna j0_m2 j0_m1 VSS VSS nmos_rvt l=21n nfin=1
NJ0bnb j0_m2 RST VSS VSS nmos_rvt l=21n nfin=1
NJ0cpa j0c_u j0_m2 VDD VDD pmos_rvt l=21n nfin=1
NJ0cpe j0_m1 cjb j0c_u VDD pmos_rvt l=21n nfin=1
NJ0cne j0_m1 cj j0c_d VSS nmos_rvt l=21n nfin=1
NJ0cna j0c_d j0_m2 VSS VSS nmos_rvt l=21n nfin=1
NJ0dn j0x cj j0_m2 VSS nmos_rvt l=21n nfin=1
NJ0dp j0x cjb j0_m2 VDD pmos_rvt l=21n nfin=1
NJ0epa j0e_s j0x VDD VDD pmos_rvt l=21n nfin=1
NJ0epb j0 RST j0e_s VDD pmos_rvt l=21n nfin=1
NJ0ena j0 j0x VSS VSS nmos_rvt l=21n nfin=1
NJ0enb j0 RST VSS VSS nmos_rvt l=21n nfin=1
NJ0fpa j0f_u j0 VDD VDD pmos_rvt l=21n nfin=1
NJ0fpe j0x cj j0f_u VDD pmos_rvt l=21n nfin=1
NJ0fne j0x cjb j0f_d VSS nmos_rvt l=21n nfin=1
NJ0fna j0f_d j0 VSS VSS nmos_rvt l=21n nfin=1
NJ1an j1_m1 cjb j0 VSS nmos_rvt l=21n nfin=1
NJ1ap j1_m1 cj j0 VDD pmos_rvt l=21n nfin=1
NJ1bpa j1b_s j1_m1 VDD VDD pmos_rvt l=21n nfin=1
NJ1bpb j1_m2 RST j1b_s VDD pmos_rvt l=21n nfin=1
NJ1bna j1_m2 j1_m1 VSS VSS nmos_rvt l=21n nfin=1
NJ1bnb j1_m2 RST VSS VSS nmos_rvt l=21n nfin=1
NJ1cpa j1c_u j1_m2 VDD VDD pmos_rvt l=21n nfin=1
NJ1cpe j1_m1 cjb j1c_u VDD pmos_rvt l=21n nfin=1
NJ1cne j1_m1 cj j1c_d VSS nmos_rvt l=21n nfin=1
NJ1cna j1c_d j1_m2 VSS VSS nmos_rvt l=21n nfin=1
NJ1dn j1x cj j1_m2 VSS nmos_rvt l=21n nfin=1
NJ1dp j1x cjb j1_m2 VDD pmos_rvt l=21n nfin=1
NJ1epa j1e_s j1x VDD VDD pmos_rvt l=21n nfin=1
NJ1epb j1 RST j1e_s VDD pmos_rvt l=21n nfin=1
NJ1ena j1 j1x VSS VSS nmos_rvt l=21n nfin=1
NJ1enb j1 RST VSS VSS nmos_rvt l=21n nfin=1
NJ1fpa j1f_u j1 VDD VDD pmos_rvt l=21n nfin=1
NJ1fpe j1x cj j1f_u VDD pmos_rvt l=21n nfin=1
NJ1fne j1x cjb j1f_d VSS nmos_rvt l=21n nfin=1
NJ1fna j1f_d j1 VSS VSS nmos_rvt l=21n nfin=1
NJ2an j2_m1 cjb j1 VSS nmos_rvt l=21n nfin=1
NJ2ap j2_m1 cj j1 VDD pmos_rvt l=21n nfin=1
NJ2bpa j2b_s j2_m1 VDD VDD pmos_rvt l=21n nfin=1
NJ2bpb j2_m2 RST j2b_s VDD pmos_rvt l=21n nfin=1
NJ2bna j2_m2 j2_m1 VSS VSS nmos_rvt l=21n nfin=1
NJ2bnb j2_m2 RST VSS VSS nmos_rvt l=21n nfin=1
NJ2cpa j2c_u j2_m2 VDD VDD pmos_rvt l=21n nfin=1
NJ2cpe j2_m1 cjb j2c_u VDD pmos_rvt l=21n nfin=1
NJ2cne j2_m1 cj j2c_d VSS nmos_rvt l=21n nfin=1
NJ2cna j2c_d j2_m2 VSS VSS nmos_rvt l=21n nfin=1
NJ2dn j2x cj j2_m2 VSS nmos_rvt l=21n nfin=1
NJ2dp j2x cjb j2_m2 VDD pmos_rvt l=21n nfin=1
NJ2epa j2e_s j2x VDD VDD pmos_rvt l=21n nfin=1
NJ2epb j2 RST j2e_s VDD pmos_rvt l=21n nfin=1
NJ2ena j2 j2x VSS VSS nmos_rvt l=21n nfin=1
NJ2enb j2 RST VSS VSS nmos_rvt l=21n nfin=1
NJ2fpa j2f_u j2 VDD VDD pmos_rvt l=21n nfin=1
NJ2fpe j2x cj j2f_u VDD pmos_rvt l=21n nfin=1
NJ2fne j2x cjb j2f_d VSS nmos_rvt l=21n nfin=1
NJ2fna j2f_d j2 VSS VSS nmos_rvt l=21n nfin=1
NIj0p j0b j0 VDD VDD pmos_rvt l=21n nfin=1
NIj0n j0b j0 VSS VSS nmos_rvt l=21n nfin=1
NIj1p j1b j1 VDD VDD pmos_rvt l=21n nfin=1
NIj1n j1b j1 VSS VSS nmos_rvt l=21n nfin=1
NIj2p j2b j2 VDD VDD pmos_rvt l=21n nfin=1
NIj2n j2b j2 VSS VSS nmos_rvt l=21n nfin=1

* state decode: S1 to S3 pulse pairs, S4 wait and snapshot, S5 lead-in and amplify
NIs1pa is1_s j2 VDD VDD pmos_rvt l=21n nfin=1
NIs1pb S1 j0 is1_s VDD pmos_rvt l=21n nfin=1
NIs1na S1 j2 VSS VSS nmos_rvt l=21n nfin=1
NIs1nb S1 j0 VSS VSS nmos_rvt l=21n nfin=1
NIs2pa is2_s j0b VDD VDD pmos_rvt l=21n nfin=1
NIs2pb S2 j1 is2_s VDD pmos_rvt l=21n nfin=1
NIs2na S2 j0b VSS VSS nmos_rvt l=21n nfin=1
NIs2nb S2 j1 VSS VSS nmos_rvt l=21n nfin=1
NIs3pa is3_s j1b VDD VDD pmos_rvt l=21n nfin=1
NIs3pb S3 j2 is3_s VDD pmos_rvt l=21n nfin=1
NIs3na S3 j1b VSS VSS nmos_rvt l=21n nfin=1
NIs3nb S3 j2 VSS VSS nmos_rvt l=21n nfin=1
NIs4pa is4_s j2b VDD VDD pmos_rvt l=21n nfin=1
NIs4pb S4 j0b is4_s VDD pmos_rvt l=21n nfin=1
NIs4na S4 j2b VSS VSS nmos_rvt l=21n nfin=1
NIs4nb S4 j0b VSS VSS nmos_rvt l=21n nfin=1
NIs5pa is5_s j2b VDD VDD pmos_rvt l=21n nfin=1
NIs5pb S5 j0 is5_s VDD pmos_rvt l=21n nfin=1
NIs5na S5 j2b VSS VSS nmos_rvt l=21n nfin=1
NIs5nb S5 j0 VSS VSS nmos_rvt l=21n nfin=1
NIs2bp s2b S2 VDD VDD pmos_rvt l=21n nfin=1
NIs2bn s2b S2 VSS VSS nmos_rvt l=21n nfin=1
NIs4bp s4b S4 VDD VDD pmos_rvt l=21n nfin=1
NIs4bn s4b S4 VSS VSS nmos_rvt l=21n nfin=1
NIs5bp s5b S5 VDD VDD pmos_rvt l=21n nfin=1
NIs5bn s5b S5 VSS VSS nmos_rvt l=21n nfin=1

* start latch: the first pair waits for a CKV falling edge after the reset, so its arm settles
* half a period before the pulse
NIgspa gos PULSE_F VDD VDD pmos_rvt l=21n nfin=1
NIgspb gos run VDD VDD pmos_rvt l=21n nfin=1
NIgsna gos PULSE_F igs_s VSS nmos_rvt l=21n nfin=1
NIgsnb igs_s run VSS VSS nmos_rvt l=21n nfin=1
NIgopa go gos VDD VDD pmos_rvt l=21n nfin=1
NIgopb go gob VDD VDD pmos_rvt l=21n nfin=1
NIgona go gos igo_s VSS nmos_rvt l=21n nfin=1
NIgonb igo_s gob VSS VSS nmos_rvt l=21n nfin=1
NIgobpa gob run VDD VDD pmos_rvt l=21n nfin=1
NIgobpb gob go VDD VDD pmos_rvt l=21n nfin=1
NIgobna gob run igob_s VSS nmos_rvt l=21n nfin=1
NIgobnb igob_s go VSS VSS nmos_rvt l=21n nfin=1

* set outputs seen after the following CKV falling edge arm the trailing side
NIlpn lpm ckb SWD_P VSS nmos_rvt l=21n nfin=1
NIlpp lpm ckt SWD_P VDD pmos_rvt l=21n nfin=1
NIlp2p lp lpm VDD VDD pmos_rvt l=21n nfin=1
NIlp2n lp lpm VSS VSS nmos_rvt l=21n nfin=1
NIlnn lnm ckb SWD_N VSS nmos_rvt l=21n nfin=1
NIlnp lnm ckt SWD_N VDD pmos_rvt l=21n nfin=1
NIln2p ln lnm VDD VDD pmos_rvt l=21n nfin=1
NIln2n ln lnm VSS VSS nmos_rvt l=21n nfin=1

* arms: pairs 1 and 2 P leads, pair 3 N leads, all on CKV rising; 2-fin outputs drive the set gates
NIap1pa iap1_m S1 VDD VDD pmos_rvt l=21n nfin=1
NIap1pb iap1_m go VDD VDD pmos_rvt l=21n nfin=1
NIap1pc arp1 S3 iap1_m VDD pmos_rvt l=21n nfin=1
NIap1pd arp1 ln iap1_m VDD pmos_rvt l=21n nfin=1
NIap1na arp1 S1 iap1_s1 VSS nmos_rvt l=21n nfin=1
NIap1nb iap1_s1 go VSS VSS nmos_rvt l=21n nfin=1
NIap1nc arp1 S3 iap1_s2 VSS nmos_rvt l=21n nfin=1
NIap1nd iap1_s2 ln VSS VSS nmos_rvt l=21n nfin=1
NIap2pa ARM_RP arp1 VDD VDD pmos_rvt l=21n nfin=2
NIap2pb ARM_RP s2b VDD VDD pmos_rvt l=21n nfin=2
NIap2na ARM_RP arp1 iap2_s VSS nmos_rvt l=21n nfin=2
NIap2nb iap2_s s2b VSS VSS nmos_rvt l=21n nfin=2
NIan1pa ian1_s S1 VDD VDD pmos_rvt l=21n nfin=1
NIan1pb s12b S2 ian1_s VDD pmos_rvt l=21n nfin=1
NIan1na s12b S1 VSS VSS nmos_rvt l=21n nfin=1
NIan1nb s12b S2 VSS VSS nmos_rvt l=21n nfin=1
NIan2pa ian2_s s12b VDD VDD pmos_rvt l=21n nfin=1
NIan2pb arn1 lpm ian2_s VDD pmos_rvt l=21n nfin=1
NIan2na arn1 s12b VSS VSS nmos_rvt l=21n nfin=1
NIan2nb arn1 lpm VSS VSS nmos_rvt l=21n nfin=1
NIan3pa ian3_s arn1 VDD VDD pmos_rvt l=21n nfin=1
NIan3pb arn2 S3 ian3_s VDD pmos_rvt l=21n nfin=1
NIan3na arn2 arn1 VSS VSS nmos_rvt l=21n nfin=1
NIan3nb arn2 S3 VSS VSS nmos_rvt l=21n nfin=1
NIan4p ARM_RN arn2 VDD VDD pmos_rvt l=21n nfin=2
NIan4n ARM_RN arn2 VSS VSS nmos_rvt l=21n nfin=2

* snapshot: N on FREF, P on the first CKV falling edge after FREF'
* FREF' is FREF, or with SELDLY the first CKV rising edge after FREF; FREF counts only
* after it has been seen low in S4, so a reference still high from the last edge is ignored
NIar1pa ars S4 VDD VDD pmos_rvt l=21n nfin=1
NIar1pb ars frb VDD VDD pmos_rvt l=21n nfin=1
NIar1na ars S4 iar1_s VSS nmos_rvt l=21n nfin=1
NIar1nb iar1_s frb VSS VSS nmos_rvt l=21n nfin=1
NIar2pa armed ars VDD VDD pmos_rvt l=21n nfin=1
NIar2pb armed arb VDD VDD pmos_rvt l=21n nfin=1
NIar2na armed ars iar2_s VSS nmos_rvt l=21n nfin=1
NIar2nb iar2_s arb VSS VSS nmos_rvt l=21n nfin=1
NIar3pa arb armed VDD VDD pmos_rvt l=21n nfin=1
NIar3pb arb run VDD VDD pmos_rvt l=21n nfin=1
NIar3na arb armed iar3_s VSS nmos_rvt l=21n nfin=1
NIar3nb iar3_s run VSS VSS nmos_rvt l=21n nfin=1
NIfa1pa fab frt VDD VDD pmos_rvt l=21n nfin=1
NIfa1pb fab armed VDD VDD pmos_rvt l=21n nfin=1
NIfa1na fab frt ifa1_s VSS nmos_rvt l=21n nfin=1
NIfa1nb ifa1_s armed VSS VSS nmos_rvt l=21n nfin=1
NIfa2p fra fab VDD VDD pmos_rvt l=21n nfin=1
NIfa2n fra fab VSS VSS nmos_rvt l=21n nfin=1

* the SELDLY flop takes FREF through two inverters only and is held reset until armed, because its
* setup margin is a quarter period at 5 GHz
NIfsrpa fsr armed VDD VDD pmos_rvt l=21n nfin=1
NIfsrpb fsr run VDD VDD pmos_rvt l=21n nfin=1
NIfsrna fsr armed ifsr_s VSS nmos_rvt l=21n nfin=1
NIfsrnb ifsr_s run VSS VSS nmos_rvt l=21n nfin=1
NFsan fs_m1 ckb frt VSS nmos_rvt l=21n nfin=1
NFsap fs_m1 ckt frt VDD pmos_rvt l=21n nfin=1
NFsbpa fsb_s fs_m1 VDD VDD pmos_rvt l=21n nfin=1
NFsbpb fs_m2 fsr fsb_s VDD pmos_rvt l=21n nfin=1
NFsbna fs_m2 fs_m1 VSS VSS nmos_rvt l=21n nfin=1
NFsbnb fs_m2 fsr VSS VSS nmos_rvt l=21n nfin=1
NFscpa fsc_u fs_m2 VDD VDD pmos_rvt l=21n nfin=1
NFscpe fs_m1 ckb fsc_u VDD pmos_rvt l=21n nfin=1
NFscne fs_m1 ckt fsc_d VSS nmos_rvt l=21n nfin=1
NFscna fsc_d fs_m2 VSS VSS nmos_rvt l=21n nfin=1
NFsdn fsx ckt fs_m2 VSS nmos_rvt l=21n nfin=1
NFsdp fsx ckb fs_m2 VDD pmos_rvt l=21n nfin=1
NFsepa fse_s fsx VDD VDD pmos_rvt l=21n nfin=1
NFsepb fs fsr fse_s VDD pmos_rvt l=21n nfin=1
NFsena fs fsx VSS VSS nmos_rvt l=21n nfin=1
NFsenb fs fsr VSS VSS nmos_rvt l=21n nfin=1
NFsfpa fsf_u fs VDD VDD pmos_rvt l=21n nfin=1
NFsfpe fsx ckt fsf_u VDD pmos_rvt l=21n nfin=1
NFsfne fsx ckb fsf_d VSS nmos_rvt l=21n nfin=1
NFsfna fsf_d fs VSS VSS nmos_rvt l=21n nfin=1
NIfp1pa ifp1_m SELW VDD VDD pmos_rvt l=21n nfin=1
NIfp1pb ifp1_m fs VDD VDD pmos_rvt l=21n nfin=1
NIfp1pc fpb SELWB ifp1_m VDD pmos_rvt l=21n nfin=1
NIfp1pd fpb fra ifp1_m VDD pmos_rvt l=21n nfin=1
NIfp1na fpb SELW ifp1_s1 VSS nmos_rvt l=21n nfin=1
NIfp1nb ifp1_s1 fs VSS VSS nmos_rvt l=21n nfin=1
NIfp1nc fpb SELWB ifp1_s2 VSS nmos_rvt l=21n nfin=1
NIfp1nd ifp1_s2 fra VSS VSS nmos_rvt l=21n nfin=1
NIfp2pa ifp2_s fpb VDD VDD pmos_rvt l=21n nfin=2
NIfp2pb ARM_FP s4b ifp2_s VDD pmos_rvt l=21n nfin=2
NIfp2na ARM_FP fpb VSS VSS nmos_rvt l=21n nfin=2
NIfp2nb ARM_FP s4b VSS VSS nmos_rvt l=21n nfin=2
NIsnp ARM_SN s4b VDD VDD pmos_rvt l=21n nfin=2
NIsnn ARM_SN s4b VSS VSS nmos_rvt l=21n nfin=2

* unit selects: SEL0 unit 0, SEL1 units 1-2, SEL2 units 3-6, SEL3 unit 7
NIsl0pa sl0 S3 VDD VDD pmos_rvt l=21n nfin=1
NIsl0pb sl0 NRB0 VDD VDD pmos_rvt l=21n nfin=1
NIsl0na sl0 S3 isl0_s VSS nmos_rvt l=21n nfin=1
NIsl0nb isl0_s NRB0 VSS VSS nmos_rvt l=21n nfin=1
NIsl1pa isl1_m S3 VDD VDD pmos_rvt l=21n nfin=1
NIsl1pb isl1_m NRB1 VDD VDD pmos_rvt l=21n nfin=1
NIsl1pc sl1 S5 isl1_m VDD pmos_rvt l=21n nfin=1
NIsl1na sl1 S3 isl1_s VSS nmos_rvt l=21n nfin=1
NIsl1nb isl1_s NRB1 VSS VSS nmos_rvt l=21n nfin=1
NIsl1nc sl1 S5 VSS VSS nmos_rvt l=21n nfin=1
NIsl2pa isl2_m1 S3 VDD VDD pmos_rvt l=21n nfin=1
NIsl2pb isl2_m1 NRB2 VDD VDD pmos_rvt l=21n nfin=1
NIsl2pc isl2_m2 S2 isl2_m1 VDD pmos_rvt l=21n nfin=1
NIsl2pd sl2 S5 isl2_m2 VDD pmos_rvt l=21n nfin=1
NIsl2na sl2 S3 isl2_s VSS nmos_rvt l=21n nfin=1
NIsl2nb isl2_s NRB2 VSS VSS nmos_rvt l=21n nfin=1
NIsl2nc sl2 S2 VSS VSS nmos_rvt l=21n nfin=1
NIsl2nd sl2 S5 VSS VSS nmos_rvt l=21n nfin=1
NIsl3pa isl3_s1 S2 VDD VDD pmos_rvt l=21n nfin=1
NIsl3pb isl3_s2 S3 isl3_s1 VDD pmos_rvt l=21n nfin=1
NIsl3pc sl3 S5 isl3_s2 VDD pmos_rvt l=21n nfin=1
NIsl3na sl3 S2 VSS VSS nmos_rvt l=21n nfin=1
NIsl3nb sl3 S3 VSS VSS nmos_rvt l=21n nfin=1
NIsl3nc sl3 S5 VSS VSS nmos_rvt l=21n nfin=1
NIsb0p slb0 sl0 VDD VDD pmos_rvt l=21n nfin=2
NIsb0n slb0 sl0 VSS VSS nmos_rvt l=21n nfin=2
NIsd0p SEL0 slb0 VDD VDD pmos_rvt l=21n nfin=4 $ supply of the unit drivers in both registers, 4 to 12 fins by unit count
NIsd0n SEL0 slb0 VSS VSS nmos_rvt l=21n nfin=4
NIsb1p slb1 sl1 VDD VDD pmos_rvt l=21n nfin=2
NIsb1n slb1 sl1 VSS VSS nmos_rvt l=21n nfin=2
NIsd1p SEL1 slb1 VDD VDD pmos_rvt l=21n nfin=6 $ supply of the unit drivers in both registers, 4 to 12 fins by unit count
NIsd1n SEL1 slb1 VSS VSS nmos_rvt l=21n nfin=6
NIsb2p slb2 sl2 VDD VDD pmos_rvt l=21n nfin=2
NIsb2n slb2 sl2 VSS VSS nmos_rvt l=21n nfin=2
NIsd2p SEL2 slb2 VDD VDD pmos_rvt l=21n nfin=12 $ supply of the unit drivers in both registers, 4 to 12 fins by unit count
NIsd2n SEL2 slb2 VSS VSS nmos_rvt l=21n nfin=12
NIsb3p slb3 sl3 VDD VDD pmos_rvt l=21n nfin=2
NIsb3n slb3 sl3 VSS VSS nmos_rvt l=21n nfin=2
NIsd3p SEL3 slb3 VDD VDD pmos_rvt l=21n nfin=4 $ supply of the unit drivers in both registers, 4 to 12 fins by unit count
NIsd3n SEL3 slb3 VSS VSS nmos_rvt l=21n nfin=4

* bank: NC from the reset through pair 1, none after the CKV falling edge that follows pair 1;
* units outside NC are not used until the next reset, so they need no precharge; the upper bits
* have 2 and 4-fin gates for their larger switches
NIcten cte ckb S1 VSS nmos_rvt l=21n nfin=1
NIctep cte ckt S1 VDD pmos_rvt l=21n nfin=1
NIcte2p ctenb cte VDD VDD pmos_rvt l=21n nfin=1
NIcte2n ctenb cte VSS VSS nmos_rvt l=21n nfin=1
NIct0pa ict0_s ctenb VDD VDD pmos_rvt l=21n nfin=1
NIct0pb CT0 NCB0 ict0_s VDD pmos_rvt l=21n nfin=1
NIct0na CT0 ctenb VSS VSS nmos_rvt l=21n nfin=1
NIct0nb CT0 NCB0 VSS VSS nmos_rvt l=21n nfin=1
NIcb0p CTB0 CT0 VDD VDD pmos_rvt l=21n nfin=1
NIcb0n CTB0 CT0 VSS VSS nmos_rvt l=21n nfin=1
NIct1pa ict1_s ctenb VDD VDD pmos_rvt l=21n nfin=1
NIct1pb CT1 NCB1 ict1_s VDD pmos_rvt l=21n nfin=1
NIct1na CT1 ctenb VSS VSS nmos_rvt l=21n nfin=1
NIct1nb CT1 NCB1 VSS VSS nmos_rvt l=21n nfin=1
NIcb1p CTB1 CT1 VDD VDD pmos_rvt l=21n nfin=1
NIcb1n CTB1 CT1 VSS VSS nmos_rvt l=21n nfin=1
NIct2pa ict2_s ctenb VDD VDD pmos_rvt l=21n nfin=1
NIct2pb CT2 NCB2 ict2_s VDD pmos_rvt l=21n nfin=1
NIct2na CT2 ctenb VSS VSS nmos_rvt l=21n nfin=1
NIct2nb CT2 NCB2 VSS VSS nmos_rvt l=21n nfin=1
NIcb2p CTB2 CT2 VDD VDD pmos_rvt l=21n nfin=1
NIcb2n CTB2 CT2 VSS VSS nmos_rvt l=21n nfin=1
NIct3pa ict3_s ctenb VDD VDD pmos_rvt l=21n nfin=1
NIct3pb CT3 NCB3 ict3_s VDD pmos_rvt l=21n nfin=1
NIct3na CT3 ctenb VSS VSS nmos_rvt l=21n nfin=1
NIct3nb CT3 NCB3 VSS VSS nmos_rvt l=21n nfin=1
NIcb3p CTB3 CT3 VDD VDD pmos_rvt l=21n nfin=1
NIcb3n CTB3 CT3 VSS VSS nmos_rvt l=21n nfin=1
NIct4pa ict4_s ctenb VDD VDD pmos_rvt l=21n nfin=1
NIct4pb CT4 NCB4 ict4_s VDD pmos_rvt l=21n nfin=1
NIct4na CT4 ctenb VSS VSS nmos_rvt l=21n nfin=1
NIct4nb CT4 NCB4 VSS VSS nmos_rvt l=21n nfin=1
NIcb4p CTB4 CT4 VDD VDD pmos_rvt l=21n nfin=1
NIcb4n CTB4 CT4 VSS VSS nmos_rvt l=21n nfin=1
NIct5pa ict5_s ctenb VDD VDD pmos_rvt l=21n nfin=2
NIct5pb CT5 NCB5 ict5_s VDD pmos_rvt l=21n nfin=2
NIct5na CT5 ctenb VSS VSS nmos_rvt l=21n nfin=2
NIct5nb CT5 NCB5 VSS VSS nmos_rvt l=21n nfin=2
NIcb5p CTB5 CT5 VDD VDD pmos_rvt l=21n nfin=2
NIcb5n CTB5 CT5 VSS VSS nmos_rvt l=21n nfin=2
NIct6pa ict6_s ctenb VDD VDD pmos_rvt l=21n nfin=2
NIct6pb CT6 NCB6 ict6_s VDD pmos_rvt l=21n nfin=2
NIct6na CT6 ctenb VSS VSS nmos_rvt l=21n nfin=2
NIct6nb CT6 NCB6 VSS VSS nmos_rvt l=21n nfin=2
NIcb6p CTB6 CT6 VDD VDD pmos_rvt l=21n nfin=2
NIcb6n CTB6 CT6 VSS VSS nmos_rvt l=21n nfin=2
NIct7pa ict7_s ctenb VDD VDD pmos_rvt l=21n nfin=4
NIct7pb CT7 NCB7 ict7_s VDD pmos_rvt l=21n nfin=4
NIct7na CT7 ctenb VSS VSS nmos_rvt l=21n nfin=4
NIct7nb CT7 NCB7 VSS VSS nmos_rvt l=21n nfin=4
NIcb7p CTB7 CT7 VDD VDD pmos_rvt l=21n nfin=4
NIcb7n CTB7 CT7 VSS VSS nmos_rvt l=21n nfin=4

* lead-in: coarse and fine parts start together when the snapshot pair is set; each ends when its
* RC ramp crosses an inverter threshold, so both track the register time constant over the corners
* LEAD[2:0] adds 0.8 fF steps to the fine ramp and LEAD[5:3] 1.75 fF steps to the coarse one, which
* has 3.6 times the fine conductance, so LEAD is one linear code: each step burns about 0.7% of the
* snapshot time constant in both registers and moves the first comparator about 88 ps at tt
NIlg1pa lgs S4 VDD VDD pmos_rvt l=21n nfin=1
NIlg1pb lgs BOTH VDD VDD pmos_rvt l=21n nfin=1
NIlg1na lgs S4 ilg1_s VSS nmos_rvt l=21n nfin=1
NIlg1nb ilg1_s BOTH VSS VSS nmos_rvt l=21n nfin=1
NIlg2pa lgo lgs VDD VDD pmos_rvt l=21n nfin=1
NIlg2pb lgo lgb VDD VDD pmos_rvt l=21n nfin=1
NIlg2na lgo lgs ilg2_s VSS nmos_rvt l=21n nfin=1
NIlg2nb ilg2_s lgb VSS VSS nmos_rvt l=21n nfin=1
NIlg3pa lgb lgo VDD VDD pmos_rvt l=21n nfin=1
NIlg3pb lgb run VDD VDD pmos_rvt l=21n nfin=1
NIlg3na lgb lgo ilg3_s VSS nmos_rvt l=21n nfin=1
NIlg3nb ilg3_s run VSS VSS nmos_rvt l=21n nfin=1
Nxcp xc lgo VDD VDD pmos_rvt l=21n nfin=2
Rxc xc xcr {20k*res_scale}
Nxcn xcr lgo VSS VSS nmos_rvt l=21n nfin=2
Cxc xc VSS {1.0f*cap_scale}
Nxcs0 kc0 LEADWB3 xc VDD pmos_rvt l=21n nfin=1
Ckc0 kc0 VSS {1.75f*cap_scale}
Nxcs1 kc1 LEADWB4 xc VDD pmos_rvt l=21n nfin=1
Ckc1 kc1 VSS {3.5f*cap_scale}
Nxcs2 kc2 LEADWB5 xc VDD pmos_rvt l=21n nfin=1
Ckc2 kc2 VSS {7f*cap_scale}
NIxc1p dc xc VDD VDD pmos_rvt l=21n nfin=1
NIxc1n dc xc VSS VSS nmos_rvt l=21n nfin=1
NIxc2p xcs dc VDD VDD pmos_rvt l=21n nfin=1
NIxc2n xcs dc VSS VSS nmos_rvt l=21n nfin=1
NIlcpa lcb lgo VDD VDD pmos_rvt l=21n nfin=1
NIlcpb lcb xcs VDD VDD pmos_rvt l=21n nfin=1
NIlcna lcb lgo ilc_s VSS nmos_rvt l=21n nfin=1
NIlcnb ilc_s xcs VSS VSS nmos_rvt l=21n nfin=1
NIlc2p LDC lcb VDD VDD pmos_rvt l=21n nfin=4 $ 4 fins drive the lead-in switches of both registers
NIlc2n LDC lcb VSS VSS nmos_rvt l=21n nfin=4
Nxfp xf lgo VDD VDD pmos_rvt l=21n nfin=2
Rxf xf xfr {20k*res_scale}
Nxfn xfr lgo VSS VSS nmos_rvt l=21n nfin=2
Cxf xf VSS {1.0f*cap_scale}
Nxfs0 kf0 LEADWB0 xf VDD pmos_rvt l=21n nfin=1
Ckf0 kf0 VSS {0.8f*cap_scale}
Nxfs1 kf1 LEADWB1 xf VDD pmos_rvt l=21n nfin=1
Ckf1 kf1 VSS {1.6f*cap_scale}
Nxfs2 kf2 LEADWB2 xf VDD pmos_rvt l=21n nfin=1
Ckf2 kf2 VSS {3.2f*cap_scale}
NIxf1p df xf VDD VDD pmos_rvt l=21n nfin=1
NIxf1n df xf VSS VSS nmos_rvt l=21n nfin=1
NIxf2p xfs df VDD VDD pmos_rvt l=21n nfin=1
NIxf2n xfs df VSS VSS nmos_rvt l=21n nfin=1
NIlfpa lfb lgo VDD VDD pmos_rvt l=21n nfin=1
NIlfpb lfb xfs VDD VDD pmos_rvt l=21n nfin=1
NIlfna lfb lgo ilf_s VSS nmos_rvt l=21n nfin=1
NIlfnb ilf_s xfs VSS VSS nmos_rvt l=21n nfin=1
NIlf2p LDF lfb VDD VDD pmos_rvt l=21n nfin=4 $ 4 fins drive the lead-in switches of both registers
NIlf2n LDF lfb VSS VSS nmos_rvt l=21n nfin=4

* amplify once both parts are over and the snapshot pair has been reset (S5)
NIampa ampb dc VDD VDD pmos_rvt l=21n nfin=1
NIampb ampb df VDD VDD pmos_rvt l=21n nfin=1
NIampc ampb S5 VDD VDD pmos_rvt l=21n nfin=1
NIamna ampb dc iam_s1 VSS nmos_rvt l=21n nfin=1
NIamnb iam_s1 df iam_s2 VSS nmos_rvt l=21n nfin=1
NIamnc iam_s2 S5 VSS VSS nmos_rvt l=21n nfin=1
NIam2p AMP ampb VDD VDD pmos_rvt l=21n nfin=4
NIam2n AMP ampb VSS VSS nmos_rvt l=21n nfin=4
NIhop HOLD ampb VDD VDD pmos_rvt l=21n nfin=2
NIhon HOLD ampb VSS VSS nmos_rvt l=21n nfin=2

* EARLY and LATE: a slicer before the lead-in end plus 0.1 ns, none by its end plus 0.45 ns
* the RC ramps include their 4-fin switch and the detector delay in the 0.1 and 0.45 ns
Nxep xe AMP VDD VDD pmos_rvt l=21n nfin=1
Rxe xe xer {14k*res_scale}
Nxen xer AMP VSS VSS nmos_rvt l=21n nfin=4
Cxe xe VSS {7.2f*cap_scale}
NIxe1p de xe VDD VDD pmos_rvt l=21n nfin=1
NIxe1n de xe VSS VSS nmos_rvt l=21n nfin=1
Nxlp xl AMP VDD VDD pmos_rvt l=21n nfin=1
Rxl xl xlr {54k*res_scale}
Nxln xlr AMP VSS VSS nmos_rvt l=21n nfin=4
Cxl xl VSS {10.9f*cap_scale}
NIxl1p dl xl VDD VDD pmos_rvt l=21n nfin=1
NIxl1n dl xl VSS VSS nmos_rvt l=21n nfin=1
NIcmpa icm_s CMP_P VDD VDD pmos_rvt l=21n nfin=1
NIcmpb cmpn CMP_N icm_s VDD pmos_rvt l=21n nfin=1
NIcmna cmpn CMP_P VSS VSS nmos_rvt l=21n nfin=1
NIcmnb cmpn CMP_N VSS VSS nmos_rvt l=21n nfin=1
NIcm2p cmpa cmpn VDD VDD pmos_rvt l=21n nfin=1
NIcm2n cmpa cmpn VSS VSS nmos_rvt l=21n nfin=1
NIeepa iee_s lgb VDD VDD pmos_rvt l=21n nfin=1
NIeepb ene de iee_s VDD pmos_rvt l=21n nfin=1
NIeena ene lgb VSS VSS nmos_rvt l=21n nfin=1
NIeenb ene de VSS VSS nmos_rvt l=21n nfin=1
NIee2p eneb ene VDD VDD pmos_rvt l=21n nfin=1
NIee2n eneb ene VSS VSS nmos_rvt l=21n nfin=1
NIeln em ene cmpn VSS nmos_rvt l=21n nfin=1
NIelp em eneb cmpn VDD pmos_rvt l=21n nfin=1
NIel2p EARLY_NOW em VDD VDD pmos_rvt l=21n nfin=1
NIel2n EARLY_NOW em VSS VSS nmos_rvt l=21n nfin=1
NIlepa ile_s lgb VDD VDD pmos_rvt l=21n nfin=1
NIlepb enl dl ile_s VDD pmos_rvt l=21n nfin=1
NIlena enl lgb VSS VSS nmos_rvt l=21n nfin=1
NIlenb enl dl VSS VSS nmos_rvt l=21n nfin=1
NIle2p enlb enl VDD VDD pmos_rvt l=21n nfin=1
NIle2n enlb enl VSS VSS nmos_rvt l=21n nfin=1
NIlln lm enl cmpa VSS nmos_rvt l=21n nfin=1
NIllp lm enlb cmpa VDD pmos_rvt l=21n nfin=1
NIll2p LATE_NOW lm VDD VDD pmos_rvt l=21n nfin=1
NIll2n LATE_NOW lm VSS VSS nmos_rvt l=21n nfin=1

* wire load
Cw_S1 S1 VSS {wire_cap}
Cw_S2 S2 VSS {wire_cap}
Cw_S3 S3 VSS {wire_cap}
Cw_S4 S4 VSS {wire_cap}
Cw_S5 S5 VSS {wire_cap}
Cw_ampb ampb VSS {wire_cap}
Cw_arb arb VSS {wire_cap}
Cw_armed armed VSS {wire_cap}
Cw_arn1 arn1 VSS {wire_cap}
Cw_arn2 arn2 VSS {wire_cap}
Cw_arp1 arp1 VSS {wire_cap}
Cw_ars ars VSS {wire_cap}
Cw_bothb bothb VSS {wire_cap}
Cw_bsb bsb VSS {wire_cap}
Cw_busy busy VSS {wire_cap}
Cw_cj cj VSS {wire_cap}
Cw_cjb cjb VSS {wire_cap}
Cw_ckb ckb VSS {wire_cap}
Cw_ckt ckt VSS {wire_cap}
Cw_cmpa cmpa VSS {wire_cap}
Cw_cmpb cmpb VSS {wire_cap}
Cw_cmpbb cmpbb VSS {wire_cap}
Cw_cmpn cmpn VSS {wire_cap}
Cw_cte cte VSS {wire_cap}
Cw_ctenb ctenb VSS {wire_cap}
Cw_dc dc VSS {wire_cap}
Cw_de de VSS {wire_cap}
Cw_df df VSS {wire_cap}
Cw_dg dg VSS {wire_cap}
Cw_dgb dgb VSS {wire_cap}
Cw_dl dl VSS {wire_cap}
Cw_dok dok VSS {wire_cap}
Cw_donen donen VSS {wire_cap}
Cw_em em VSS {wire_cap}
Cw_ene ene VSS {wire_cap}
Cw_eneb eneb VSS {wire_cap}
Cw_enl enl VSS {wire_cap}
Cw_enlb enlb VSS {wire_cap}
Cw_fab fab VSS {wire_cap}
Cw_fpb fpb VSS {wire_cap}
Cw_fra fra VSS {wire_cap}
Cw_frb frb VSS {wire_cap}
Cw_frt frt VSS {wire_cap}
Cw_fs fs VSS {wire_cap}
Cw_fs_m1 fs_m1 VSS {wire_cap}
Cw_fs_m2 fs_m2 VSS {wire_cap}
Cw_fsb_s fsb_s VSS {wire_cap}
Cw_fsc_d fsc_d VSS {wire_cap}
Cw_fsc_u fsc_u VSS {wire_cap}
Cw_fse_s fse_s VSS {wire_cap}
Cw_fsf_d fsf_d VSS {wire_cap}
Cw_fsf_u fsf_u VSS {wire_cap}
Cw_fsr fsr VSS {wire_cap}
Cw_fsx fsx VSS {wire_cap}
Cw_go go VSS {wire_cap}
Cw_gob gob VSS {wire_cap}
Cw_gos gos VSS {wire_cap}
Cw_iam_s1 iam_s1 VSS {wire_cap}
Cw_iam_s2 iam_s2 VSS {wire_cap}
Cw_ian1_s ian1_s VSS {wire_cap}
Cw_ian2_s ian2_s VSS {wire_cap}
Cw_ian3_s ian3_s VSS {wire_cap}
Cw_iap1_m iap1_m VSS {wire_cap}
Cw_iap1_s1 iap1_s1 VSS {wire_cap}
Cw_iap1_s2 iap1_s2 VSS {wire_cap}
Cw_iap2_s iap2_s VSS {wire_cap}
Cw_iar1_s iar1_s VSS {wire_cap}
Cw_iar2_s iar2_s VSS {wire_cap}
Cw_iar3_s iar3_s VSS {wire_cap}
Cw_ibsy_s ibsy_s VSS {wire_cap}
Cw_icj_s icj_s VSS {wire_cap}
Cw_icm_s icm_s VSS {wire_cap}
Cw_icpb_s icpb_s VSS {wire_cap}
Cw_ict0_s ict0_s VSS {wire_cap}
Cw_ict1_s ict1_s VSS {wire_cap}
Cw_ict2_s ict2_s VSS {wire_cap}
Cw_ict3_s ict3_s VSS {wire_cap}
Cw_ict4_s ict4_s VSS {wire_cap}
Cw_ict5_s ict5_s VSS {wire_cap}
Cw_ict6_s ict6_s VSS {wire_cap}
Cw_ict7_s ict7_s VSS {wire_cap}
Cw_idg_s idg_s VSS {wire_cap}
Cw_idn_s idn_s VSS {wire_cap}
Cw_iee_s iee_s VSS {wire_cap}
Cw_ifa1_s ifa1_s VSS {wire_cap}
Cw_ifp1_m ifp1_m VSS {wire_cap}
Cw_ifp1_s1 ifp1_s1 VSS {wire_cap}
Cw_ifp1_s2 ifp1_s2 VSS {wire_cap}
Cw_ifp2_s ifp2_s VSS {wire_cap}
Cw_ifsr_s ifsr_s VSS {wire_cap}
Cw_igo_s igo_s VSS {wire_cap}
Cw_igob_s igob_s VSS {wire_cap}
Cw_igs_s igs_s VSS {wire_cap}
Cw_ilc_s ilc_s VSS {wire_cap}
Cw_ile_s ile_s VSS {wire_cap}
Cw_ilf_s ilf_s VSS {wire_cap}
Cw_ilg1_s ilg1_s VSS {wire_cap}
Cw_ilg2_s ilg2_s VSS {wire_cap}
Cw_ilg3_s ilg3_s VSS {wire_cap}
Cw_irq_s irq_s VSS {wire_cap}
Cw_irs1_s irs1_s VSS {wire_cap}
Cw_irs2_s irs2_s VSS {wire_cap}
Cw_irs3_s irs3_s VSS {wire_cap}
Cw_irun_s irun_s VSS {wire_cap}
Cw_is1_s is1_s VSS {wire_cap}
Cw_is2_s is2_s VSS {wire_cap}
Cw_is3_s is3_s VSS {wire_cap}
Cw_is4_s is4_s VSS {wire_cap}
Cw_is5_s is5_s VSS {wire_cap}
Cw_isl0_s isl0_s VSS {wire_cap}
Cw_isl1_m isl1_m VSS {wire_cap}
Cw_isl1_s isl1_s VSS {wire_cap}
Cw_isl2_m1 isl2_m1 VSS {wire_cap}
Cw_isl2_m2 isl2_m2 VSS {wire_cap}
Cw_isl2_s isl2_s VSS {wire_cap}
Cw_isl3_s1 isl3_s1 VSS {wire_cap}
Cw_isl3_s2 isl3_s2 VSS {wire_cap}
Cw_j0 j0 VSS {wire_cap}
Cw_j0_m1 j0_m1 VSS {wire_cap}
Cw_j0_m2 j0_m2 VSS {wire_cap}
Cw_j0b j0b VSS {wire_cap}
Cw_j0b_s j0b_s VSS {wire_cap}
Cw_j0c_d j0c_d VSS {wire_cap}
Cw_j0c_u j0c_u VSS {wire_cap}
Cw_j0e_s j0e_s VSS {wire_cap}
Cw_j0f_d j0f_d VSS {wire_cap}
Cw_j0f_u j0f_u VSS {wire_cap}
Cw_j0x j0x VSS {wire_cap}
Cw_j1 j1 VSS {wire_cap}
Cw_j1_m1 j1_m1 VSS {wire_cap}
Cw_j1_m2 j1_m2 VSS {wire_cap}
Cw_j1b j1b VSS {wire_cap}
Cw_j1b_s j1b_s VSS {wire_cap}
Cw_j1c_d j1c_d VSS {wire_cap}
Cw_j1c_u j1c_u VSS {wire_cap}
Cw_j1e_s j1e_s VSS {wire_cap}
Cw_j1f_d j1f_d VSS {wire_cap}
Cw_j1f_u j1f_u VSS {wire_cap}
Cw_j1x j1x VSS {wire_cap}
Cw_j2 j2 VSS {wire_cap}
Cw_j2_m1 j2_m1 VSS {wire_cap}
Cw_j2_m2 j2_m2 VSS {wire_cap}
Cw_j2b j2b VSS {wire_cap}
Cw_j2b_s j2b_s VSS {wire_cap}
Cw_j2c_d j2c_d VSS {wire_cap}
Cw_j2c_u j2c_u VSS {wire_cap}
Cw_j2e_s j2e_s VSS {wire_cap}
Cw_j2f_d j2f_d VSS {wire_cap}
Cw_j2f_u j2f_u VSS {wire_cap}
Cw_j2x j2x VSS {wire_cap}
Cw_kc0 kc0 VSS {wire_cap}
Cw_kc1 kc1 VSS {wire_cap}
Cw_kc2 kc2 VSS {wire_cap}
Cw_kf0 kf0 VSS {wire_cap}
Cw_kf1 kf1 VSS {wire_cap}
Cw_kf2 kf2 VSS {wire_cap}
Cw_lcb lcb VSS {wire_cap}
Cw_lfb lfb VSS {wire_cap}
Cw_lgb lgb VSS {wire_cap}
Cw_lgo lgo VSS {wire_cap}
Cw_lgs lgs VSS {wire_cap}
Cw_lm lm VSS {wire_cap}
Cw_ln ln VSS {wire_cap}
Cw_lnm lnm VSS {wire_cap}
Cw_lp lp VSS {wire_cap}
Cw_lpm lpm VSS {wire_cap}
Cw_rl rl VSS {wire_cap}
Cw_rlb rlb VSS {wire_cap}
Cw_rq rq VSS {wire_cap}
Cw_rqb rqb VSS {wire_cap}
Cw_rss rss VSS {wire_cap}
Cw_rstnb rstnb VSS {wire_cap}
Cw_run run VSS {wire_cap}
Cw_run0 run0 VSS {wire_cap}
Cw_s12b s12b VSS {wire_cap}
Cw_s2b s2b VSS {wire_cap}
Cw_s4b s4b VSS {wire_cap}
Cw_s5b s5b VSS {wire_cap}
Cw_sl0 sl0 VSS {wire_cap}
Cw_sl1 sl1 VSS {wire_cap}
Cw_sl2 sl2 VSS {wire_cap}
Cw_sl3 sl3 VSS {wire_cap}
Cw_slb0 slb0 VSS {wire_cap}
Cw_slb1 slb1 VSS {wire_cap}
Cw_slb2 slb2 VSS {wire_cap}
Cw_slb3 slb3 VSS {wire_cap}
Cw_xc xc VSS {wire_cap}
Cw_xcr xcr VSS {wire_cap}
Cw_xcs xcs VSS {wire_cap}
Cw_xe xe VSS {wire_cap}
Cw_xer xer VSS {wire_cap}
Cw_xf xf VSS {wire_cap}
Cw_xfr xfr VSS {wire_cap}
Cw_xfs xfs VSS {wire_cap}
Cw_xg xg VSS {wire_cap}
Cw_xgr xgr VSS {wire_cap}
Cw_xl xl VSS {wire_cap}
Cw_xlr xlr VSS {wire_cap}
Cw_yb yb VSS {wire_cap}
Cw_ys ys VSS {wire_cap}
.ends tau_fsm
