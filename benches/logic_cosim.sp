.subckt logic_cosim VDD VSS PORN CKR FREF T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 RANGE DONE EARLY
+ LATE COUNT0 COUNT1 COUNT2 COUNT3 COUNT4 COUNT5 COUNT6 COUNT7 RSTN BAND0 BAND1 BAND2 BAND3 BAND4 BAND5 FINE0
+ FINE1 FINE2 FINE3 FINE4 FINE5 FINE6 FINE7 FINE8 FINE9 NR0 NR1 NR2 NC0 NC1 NC2 NC3 NC4 NC5 NC6 NC7 SELDLY
+ LEAD0 LEAD1 LEAD2 LEAD3 LEAD4 LEAD5 LOCKED

* inputs, msb first in the order of the wrapper's input vector
ain [PORN CKR FREF T14 T13 T12 T11 T10 T9 T8 T7 T6 T5 T4 T3 T2 T1 T0 RANGE DONE EARLY LATE COUNT7 COUNT6
+ COUNT5 COUNT4 COUNT3 COUNT2 COUNT1 COUNT0] [in_porn in_ckr in_fref in_t14 in_t13 in_t12 in_t11 in_t10
+ in_t9 in_t8 in_t7 in_t6 in_t5 in_t4 in_t3 in_t2 in_t1 in_t0 in_range in_done in_early in_late in_count7
+ in_count6 in_count5 in_count4 in_count3 in_count2 in_count1 in_count0] logic_adc
.model logic_adc adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)

* the input capacitance of the flop each pin stands for
cin_porn PORN VSS 0.5f
cin_ckr CKR VSS 0.5f
cin_fref FREF VSS 0.5f
cin_t14 T14 VSS 0.5f
cin_t13 T13 VSS 0.5f
cin_t12 T12 VSS 0.5f
cin_t11 T11 VSS 0.5f
cin_t10 T10 VSS 0.5f
cin_t9 T9 VSS 0.5f
cin_t8 T8 VSS 0.5f
cin_t7 T7 VSS 0.5f
cin_t6 T6 VSS 0.5f
cin_t5 T5 VSS 0.5f
cin_t4 T4 VSS 0.5f
cin_t3 T3 VSS 0.5f
cin_t2 T2 VSS 0.5f
cin_t1 T1 VSS 0.5f
cin_t0 T0 VSS 0.5f
cin_range RANGE VSS 0.5f
cin_done DONE VSS 0.5f
cin_early EARLY VSS 0.5f
cin_late LATE VSS 0.5f
cin_count7 COUNT7 VSS 0.5f
cin_count6 COUNT6 VSS 0.5f
cin_count5 COUNT5 VSS 0.5f
cin_count4 COUNT4 VSS 0.5f
cin_count3 COUNT3 VSS 0.5f
cin_count2 COUNT2 VSS 0.5f
cin_count1 COUNT1 VSS 0.5f
cin_count0 COUNT0 VSS 0.5f

* logic, built into ./nutap_cosim.so in the run folder
acore [in_porn in_ckr in_fref in_t14 in_t13 in_t12 in_t11 in_t10 in_t9 in_t8 in_t7 in_t6 in_t5 in_t4 in_t3
+ in_t2 in_t1 in_t0 in_range in_done in_early in_late in_count7 in_count6 in_count5 in_count4 in_count3
+ in_count2 in_count1 in_count0] [out_rstn out_band5 out_band4 out_band3 out_band2 out_band1 out_band0
+ out_fine9 out_fine8 out_fine7 out_fine6 out_fine5 out_fine4 out_fine3 out_fine2 out_fine1 out_fine0 out_nr2
+ out_nr1 out_nr0 out_nc7 out_nc6 out_nc5 out_nc4 out_nc3 out_nc2 out_nc1 out_nc0 out_seldly out_lead5
+ out_lead4 out_lead3 out_lead2 out_lead1 out_lead0 out_locked] null logic_core
.model logic_core d_cosim(simulation="./nutap_cosim.so" delay=10p)

* outputs
aout [out_rstn out_band5 out_band4 out_band3 out_band2 out_band1 out_band0 out_fine9 out_fine8 out_fine7
+ out_fine6 out_fine5 out_fine4 out_fine3 out_fine2 out_fine1 out_fine0 out_nr2 out_nr1 out_nr0 out_nc7
+ out_nc6 out_nc5 out_nc4 out_nc3 out_nc2 out_nc1 out_nc0 out_seldly out_lead5 out_lead4 out_lead3 out_lead2
+ out_lead1 out_lead0 out_locked] [drive_rstn drive_band5 drive_band4 drive_band3 drive_band2 drive_band1
+ drive_band0 drive_fine9 drive_fine8 drive_fine7 drive_fine6 drive_fine5 drive_fine4 drive_fine3 drive_fine2
+ drive_fine1 drive_fine0 drive_nr2 drive_nr1 drive_nr0 drive_nc7 drive_nc6 drive_nc5 drive_nc4 drive_nc3
+ drive_nc2 drive_nc1 drive_nc0 drive_seldly drive_lead5 drive_lead4 drive_lead3 drive_lead2 drive_lead1
+ drive_lead0 LOCKED] logic_dac
.model logic_dac dac_bridge(out_low=0 out_high={vdd} t_rise=10p t_fall=10p)

* pin drivers (circuits/logic_driver.sp, included by the deck), none on the observation pin LOCKED
xdrive_rstn VDD VSS drive_rstn RSTN logic_driver
xdrive_band0 VDD VSS drive_band0 BAND0 logic_driver
xdrive_band1 VDD VSS drive_band1 BAND1 logic_driver
xdrive_band2 VDD VSS drive_band2 BAND2 logic_driver
xdrive_band3 VDD VSS drive_band3 BAND3 logic_driver
xdrive_band4 VDD VSS drive_band4 BAND4 logic_driver
xdrive_band5 VDD VSS drive_band5 BAND5 logic_driver
xdrive_fine0 VDD VSS drive_fine0 FINE0 logic_driver
xdrive_fine1 VDD VSS drive_fine1 FINE1 logic_driver
xdrive_fine2 VDD VSS drive_fine2 FINE2 logic_driver
xdrive_fine3 VDD VSS drive_fine3 FINE3 logic_driver
xdrive_fine4 VDD VSS drive_fine4 FINE4 logic_driver
xdrive_fine5 VDD VSS drive_fine5 FINE5 logic_driver
xdrive_fine6 VDD VSS drive_fine6 FINE6 logic_driver
xdrive_fine7 VDD VSS drive_fine7 FINE7 logic_driver
xdrive_fine8 VDD VSS drive_fine8 FINE8 logic_driver
xdrive_fine9 VDD VSS drive_fine9 FINE9 logic_driver
xdrive_nr0 VDD VSS drive_nr0 NR0 logic_driver
xdrive_nr1 VDD VSS drive_nr1 NR1 logic_driver
xdrive_nr2 VDD VSS drive_nr2 NR2 logic_driver
xdrive_nc0 VDD VSS drive_nc0 NC0 logic_driver
xdrive_nc1 VDD VSS drive_nc1 NC1 logic_driver
xdrive_nc2 VDD VSS drive_nc2 NC2 logic_driver
xdrive_nc3 VDD VSS drive_nc3 NC3 logic_driver
xdrive_nc4 VDD VSS drive_nc4 NC4 logic_driver
xdrive_nc5 VDD VSS drive_nc5 NC5 logic_driver
xdrive_nc6 VDD VSS drive_nc6 NC6 logic_driver
xdrive_nc7 VDD VSS drive_nc7 NC7 logic_driver
xdrive_seldly VDD VSS drive_seldly SELDLY logic_driver
xdrive_lead0 VDD VSS drive_lead0 LEAD0 logic_driver
xdrive_lead1 VDD VSS drive_lead1 LEAD1 logic_driver
xdrive_lead2 VDD VSS drive_lead2 LEAD2 logic_driver
xdrive_lead3 VDD VSS drive_lead3 LEAD3 logic_driver
xdrive_lead4 VDD VSS drive_lead4 LEAD4 logic_driver
xdrive_lead5 VDD VSS drive_lead5 LEAD5 logic_driver

.ends logic_cosim
