.subckt tau VDD VSS RSTN CKV FREF NR0 NR1 NR2 NC0 NC1 NC2 NC3 NC4 NC5 NC6 NC7 SELDLY
+ LEAD0 LEAD1 LEAD2 LEAD3 LEAD4 LEAD5 DONE CMP_P CMP_N EARLY LATE

xfsm VDD VSS CKV FREF frb RSTN DONE CMP_P CMP_N NR0 NR1 NR2 NC0 NC1 NC2 NC3 NC4 NC5 NC6 NC7 SELDLY
+ LEAD0 LEAD1 LEAD2 LEAD3 LEAD4 LEAD5 cj pulse_f pulse_s pairs go gob s3 s3b s4 armed fsel amp rst pren
+ sel0 sel1 sel2 sel3 ctb0 ctb1 ctb2 ctb3 ctb4 ctb5 ctb6 ctb7 ldc ldf EARLY LATE vc_p vc_n tau_fsm

xpfd VDD VSS CKV FREF pairs go gob s3 s3b s4 armed fsel amp rst swd_p swd_n cj pulse_f pulse_s frb tau_pfd

xregp VDD VSS vc_p swd_p pren sel0 sel1 sel2 sel3
+ ctb0 ctb1 ctb2 ctb3 ctb4 ctb5 ctb6 ctb7 ldc ldf tau_register
xregn VDD VSS vc_n swd_n pren sel0 sel1 sel2 sel3
+ ctb0 ctb1 ctb2 ctb3 ctb4 ctb5 ctb6 ctb7 ldc ldf tau_register

* slicers auto-zero during the reset
xslicep VDD VSS vc_p rst CMP_P tau_slicer
xslicen VDD VSS vc_n rst CMP_N tau_slicer

* wire load
Cw_frb frb VSS {wire_cap}
Cw_cj cj VSS {wire_cap}
Cw_pulse_f pulse_f VSS {wire_cap}
Cw_pulse_s pulse_s VSS {wire_cap}
Cw_pairs pairs VSS {wire_cap}
Cw_go go VSS {wire_cap}
Cw_gob gob VSS {wire_cap}
Cw_s3 s3 VSS {wire_cap}
Cw_s3b s3b VSS {wire_cap}
Cw_s4 s4 VSS {wire_cap}
Cw_armed armed VSS {wire_cap}
Cw_fsel fsel VSS {wire_cap}
Cw_amp amp VSS {wire_cap}
Cw_rst rst VSS {wire_cap}
Cw_pren pren VSS {wire_cap}
Cw_sel0 sel0 VSS {wire_cap}
Cw_sel1 sel1 VSS {wire_cap}
Cw_sel2 sel2 VSS {wire_cap}
Cw_sel3 sel3 VSS {wire_cap}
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
Cw_swd_p swd_p VSS {wire_cap}
Cw_swd_n swd_n VSS {wire_cap}
Cw_vc_p vc_p VSS {wire_cap}
Cw_vc_n vc_n VSS {wire_cap}
.ends tau
