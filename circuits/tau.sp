.subckt tau VDD VSS RSTN CKV FREF NR0 NR1 NR2 NC0 NC1 NC2 NC3 NC4 NC5 NC6 NC7 SELDLY
+ LEAD0 LEAD1 LEAD2 LEAD3 LEAD4 LEAD5 DONE CMP_P CMP_N EARLY LATE

xshadow VDD VSS FREF rst NR0 NR1 NR2 NC0 NC1 NC2 NC3 NC4 NC5 NC6 NC7 SELDLY LEAD0 LEAD1 LEAD2 LEAD3 LEAD4 LEAD5 early_now late_now
+ nrb0 nrb1 nrb2 ncb0 ncb1 ncb2 ncb3 ncb4 ncb5 ncb6 ncb7 selw selwb leadwb0 leadwb1 leadwb2 leadwb3 leadwb4 leadwb5 EARLY LATE tau_shadow

xfsm VDD VSS CKV FREF RSTN DONE CMP_P CMP_N swd_p swd_n both pulse_f pulse_s
+ nrb0 nrb1 nrb2 ncb0 ncb1 ncb2 ncb3 ncb4 ncb5 ncb6 ncb7 selw selwb leadwb0 leadwb1 leadwb2 leadwb3 leadwb4 leadwb5
+ pairs arm_rp arm_rn arm_fp arm_sn amp hold rst pren sel0 sel1 sel2 sel3 ct0 ct1 ct2 ct3 ct4 ct5 ct6 ct7 ctb0 ctb1 ctb2 ctb3 ctb4 ctb5 ctb6 ctb7 ldc ldf early_now late_now tau_fsm

xpfd VDD VSS CKV FREF pairs arm_rp arm_rn arm_fp arm_sn amp hold rst swd_p swd_n both pulse_r pulse_f pulse_s tau_pfd

xregp VDD VSS vc_p swd_p pren sel0 sel1 sel2 sel3 ct0 ct1 ct2 ct3 ct4 ct5 ct6 ct7
+ ctb0 ctb1 ctb2 ctb3 ctb4 ctb5 ctb6 ctb7 ldc ldf tau_register
xregn VDD VSS vc_n swd_n pren sel0 sel1 sel2 sel3 ct0 ct1 ct2 ct3 ct4 ct5 ct6 ct7
+ ctb0 ctb1 ctb2 ctb3 ctb4 ctb5 ctb6 ctb7 ldc ldf tau_register

xslicep VDD VSS vc_p CMP_P tau_slicer
xslicen VDD VSS vc_n CMP_N tau_slicer

* wire load
Cw_rst rst VSS {wire_cap}
Cw_early_now early_now VSS {wire_cap}
Cw_late_now late_now VSS {wire_cap}
Cw_nrb0 nrb0 VSS {wire_cap}
Cw_nrb1 nrb1 VSS {wire_cap}
Cw_nrb2 nrb2 VSS {wire_cap}
Cw_ncb0 ncb0 VSS {wire_cap}
Cw_ncb1 ncb1 VSS {wire_cap}
Cw_ncb2 ncb2 VSS {wire_cap}
Cw_ncb3 ncb3 VSS {wire_cap}
Cw_ncb4 ncb4 VSS {wire_cap}
Cw_ncb5 ncb5 VSS {wire_cap}
Cw_ncb6 ncb6 VSS {wire_cap}
Cw_ncb7 ncb7 VSS {wire_cap}
Cw_selw selw VSS {wire_cap}
Cw_selwb selwb VSS {wire_cap}
Cw_leadwb0 leadwb0 VSS {wire_cap}
Cw_leadwb1 leadwb1 VSS {wire_cap}
Cw_leadwb2 leadwb2 VSS {wire_cap}
Cw_leadwb3 leadwb3 VSS {wire_cap}
Cw_leadwb4 leadwb4 VSS {wire_cap}
Cw_leadwb5 leadwb5 VSS {wire_cap}
Cw_pairs pairs VSS {wire_cap}
Cw_swd_p swd_p VSS {wire_cap}
Cw_swd_n swd_n VSS {wire_cap}
Cw_both both VSS {wire_cap}
Cw_pulse_r pulse_r VSS {wire_cap}
Cw_pulse_f pulse_f VSS {wire_cap}
Cw_pulse_s pulse_s VSS {wire_cap}
Cw_arm_rp arm_rp VSS {wire_cap}
Cw_arm_rn arm_rn VSS {wire_cap}
Cw_arm_fp arm_fp VSS {wire_cap}
Cw_arm_sn arm_sn VSS {wire_cap}
Cw_amp amp VSS {wire_cap}
Cw_hold hold VSS {wire_cap}
Cw_pren pren VSS {wire_cap}
Cw_sel0 sel0 VSS {wire_cap}
Cw_sel1 sel1 VSS {wire_cap}
Cw_sel2 sel2 VSS {wire_cap}
Cw_sel3 sel3 VSS {wire_cap}
Cw_ct0 ct0 VSS {wire_cap}
Cw_ct1 ct1 VSS {wire_cap}
Cw_ct2 ct2 VSS {wire_cap}
Cw_ct3 ct3 VSS {wire_cap}
Cw_ct4 ct4 VSS {wire_cap}
Cw_ct5 ct5 VSS {wire_cap}
Cw_ct6 ct6 VSS {wire_cap}
Cw_ct7 ct7 VSS {wire_cap}
Cw_ctb0 ctb0 VSS {wire_cap}
Cw_ctb1 ctb1 VSS {wire_cap}
Cw_ctb2 ctb2 VSS {wire_cap}
Cw_ctb3 ctb3 VSS {wire_cap}
Cw_ctb4 ctb4 VSS {wire_cap}
Cw_ctb5 ctb5 VSS {wire_cap}
Cw_ctb6 ctb6 VSS {wire_cap}
Cw_ctb7 ctb7 VSS {wire_cap}
Cw_ldc ldc VSS {wire_cap}
Cw_ldf ldf VSS {wire_cap}
Cw_vc_p vc_p VSS {wire_cap}
Cw_vc_n vc_n VSS {wire_cap}
.ends tau
