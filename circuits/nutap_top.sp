.subckt nutap_top VDD VSS FREF_IN CKOUT CKR FREF T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 RANGE DONE
+ COUNT0 COUNT1 COUNT2 COUNT3 COUNT4 COUNT5 COUNT6 COUNT7 EARLY LATE RSTN BAND0 BAND1 BAND2 BAND3 BAND4
+ BAND5 FINE0 FINE1 FINE2 FINE3 FINE4 FINE5 FINE6 FINE7 FINE8 FINE9 NR0 NR1 NR2 NC0 NC1 NC2 NC3 NC4 NC5 NC6
+ NC7 SELDLY LEAD0 LEAD1 LEAD2 LEAD3 LEAD4 LEAD5
xrefbuf VDD VSS FREF_IN CKV FREF CKR refbuf
xtau VDD VSS RSTN CKV FREF NR0 NR1 NR2 NC0 NC1 NC2 NC3 NC4 NC5 NC6 NC7 SELDLY LEAD0 LEAD1 LEAD2 LEAD3 LEAD4
+ LEAD5 DONE CMP_P CMP_N EARLY LATE tau
xtdc VDD VSS RSTN CMP_P CMP_N FREF T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 RANGE DONE tdc
xdco VDD VSS BAND0 BAND1 BAND2 BAND3 BAND4 BAND5 FINE0 FINE1 FINE2 FINE3 FINE4 FINE5 FINE6 FINE7 FINE8 FINE9
+ CKV CKVB dco
xcounter VDD VSS CKV CKR COUNT0 COUNT1 COUNT2 COUNT3 COUNT4 COUNT5 COUNT6 COUNT7 counter
xoutbuf VDD VSS CKV CKOUT outbuf

* top-level wires
cw_ckv CKV VSS {wire_cap}
cw_ckvb CKVB VSS {wire_cap}
cw_fref FREF VSS {wire_cap}
cw_ckr CKR VSS {wire_cap}
cw_done DONE VSS {wire_cap}
cw_cmp_p CMP_P VSS {wire_cap}
cw_cmp_n CMP_N VSS {wire_cap}
.ends nutap_top
