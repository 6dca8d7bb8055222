.subckt logic_cosim VDD VSS PORN CKR D0 D1 D2 D3 RANGE VALID PAR COUNT0 COUNT1 COUNT2 COUNT3 COUNT4 COUNT5
+ COUNT6 COUNT7 EARLY LATE RSTN BAND0 BAND1 BAND2 BAND3 BAND4 BAND5 FINE0 FINE1 FINE2 FINE3 FINE4 FINE5 FINE6
+ FINE7 FINE8 FINE9 NR0 NR1 NR2 NC0 NC1 NC2 NC3 NC4 NC5 NC6 NC7 SELDLY LEAD0 LEAD1 LEAD2 LEAD3 LEAD4 LEAD5
+ LOCKED

* inputs, msb first in the order of the wrapper's input vector
ain [PORN CKR D3 D2 D1 D0 RANGE VALID PAR COUNT7 COUNT6 COUNT5 COUNT4 COUNT3 COUNT2 COUNT1 COUNT0
+ EARLY LATE] [in_porn in_ckr in_d3 in_d2 in_d1 in_d0 in_range in_valid in_par in_count7 in_count6
+ in_count5 in_count4 in_count3 in_count2 in_count1 in_count0 in_early in_late] logic_adc
.model logic_adc adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)

* logic, built into ./nutap_cosim.so in the run folder
acore [in_porn in_ckr in_d3 in_d2 in_d1 in_d0 in_range in_valid in_par in_count7 in_count6 in_count5
+ in_count4 in_count3 in_count2 in_count1 in_count0 in_early in_late] [out_rstn out_band5 out_band4
+ out_band3 out_band2 out_band1 out_band0 out_fine9 out_fine8 out_fine7 out_fine6 out_fine5 out_fine4
+ out_fine3 out_fine2 out_fine1 out_fine0 out_nr2 out_nr1 out_nr0 out_nc7 out_nc6 out_nc5 out_nc4 out_nc3
+ out_nc2 out_nc1 out_nc0 out_seldly out_lead5 out_lead4 out_lead3 out_lead2 out_lead1 out_lead0 out_locked]
+ null logic_core
.model logic_core d_cosim(simulation="./nutap_cosim.so" delay=10p)

* outputs
aout [out_rstn out_band5 out_band4 out_band3 out_band2 out_band1 out_band0 out_fine9 out_fine8 out_fine7
+ out_fine6 out_fine5 out_fine4 out_fine3 out_fine2 out_fine1 out_fine0 out_nr2 out_nr1 out_nr0 out_nc7
+ out_nc6 out_nc5 out_nc4 out_nc3 out_nc2 out_nc1 out_nc0 out_seldly out_lead5 out_lead4 out_lead3 out_lead2
+ out_lead1 out_lead0 out_locked] [drive_rstn drive_band5 drive_band4 drive_band3 drive_band2 drive_band1
+ drive_band0 drive_fine9 drive_fine8 drive_fine7 drive_fine6 drive_fine5 drive_fine4 drive_fine3 drive_fine2
+ drive_fine1 drive_fine0 drive_nr2 drive_nr1 drive_nr0 drive_nc7 drive_nc6 drive_nc5 drive_nc4 drive_nc3
+ drive_nc2 drive_nc1 drive_nc0 drive_seldly drive_lead5 drive_lead4 drive_lead3 drive_lead2 drive_lead1
+ drive_lead0 drive_locked] logic_dac
.model logic_dac dac_bridge(out_low=0 out_high={vdd} t_rise=10p t_fall=10p)

* kit drivers
xdrive_rstn VSS VDD drive_rstn RSTN BUFx2_ASAP7_75t_R
xdrive_band0 VSS VDD drive_band0 BAND0 BUFx2_ASAP7_75t_R
xdrive_band1 VSS VDD drive_band1 BAND1 BUFx2_ASAP7_75t_R
xdrive_band2 VSS VDD drive_band2 BAND2 BUFx2_ASAP7_75t_R
xdrive_band3 VSS VDD drive_band3 BAND3 BUFx2_ASAP7_75t_R
xdrive_band4 VSS VDD drive_band4 BAND4 BUFx2_ASAP7_75t_R
xdrive_band5 VSS VDD drive_band5 BAND5 BUFx2_ASAP7_75t_R
xdrive_fine0 VSS VDD drive_fine0 FINE0 BUFx2_ASAP7_75t_R
xdrive_fine1 VSS VDD drive_fine1 FINE1 BUFx2_ASAP7_75t_R
xdrive_fine2 VSS VDD drive_fine2 FINE2 BUFx2_ASAP7_75t_R
xdrive_fine3 VSS VDD drive_fine3 FINE3 BUFx2_ASAP7_75t_R
xdrive_fine4 VSS VDD drive_fine4 FINE4 BUFx2_ASAP7_75t_R
xdrive_fine5 VSS VDD drive_fine5 FINE5 BUFx2_ASAP7_75t_R
xdrive_fine6 VSS VDD drive_fine6 FINE6 BUFx2_ASAP7_75t_R
xdrive_fine7 VSS VDD drive_fine7 FINE7 BUFx2_ASAP7_75t_R
xdrive_fine8 VSS VDD drive_fine8 FINE8 BUFx2_ASAP7_75t_R
xdrive_fine9 VSS VDD drive_fine9 FINE9 BUFx2_ASAP7_75t_R
xdrive_nr0 VSS VDD drive_nr0 NR0 BUFx2_ASAP7_75t_R
xdrive_nr1 VSS VDD drive_nr1 NR1 BUFx2_ASAP7_75t_R
xdrive_nr2 VSS VDD drive_nr2 NR2 BUFx2_ASAP7_75t_R
xdrive_nc0 VSS VDD drive_nc0 NC0 BUFx2_ASAP7_75t_R
xdrive_nc1 VSS VDD drive_nc1 NC1 BUFx2_ASAP7_75t_R
xdrive_nc2 VSS VDD drive_nc2 NC2 BUFx2_ASAP7_75t_R
xdrive_nc3 VSS VDD drive_nc3 NC3 BUFx2_ASAP7_75t_R
xdrive_nc4 VSS VDD drive_nc4 NC4 BUFx2_ASAP7_75t_R
xdrive_nc5 VSS VDD drive_nc5 NC5 BUFx2_ASAP7_75t_R
xdrive_nc6 VSS VDD drive_nc6 NC6 BUFx2_ASAP7_75t_R
xdrive_nc7 VSS VDD drive_nc7 NC7 BUFx2_ASAP7_75t_R
xdrive_seldly VSS VDD drive_seldly SELDLY BUFx2_ASAP7_75t_R
xdrive_lead0 VSS VDD drive_lead0 LEAD0 BUFx2_ASAP7_75t_R
xdrive_lead1 VSS VDD drive_lead1 LEAD1 BUFx2_ASAP7_75t_R
xdrive_lead2 VSS VDD drive_lead2 LEAD2 BUFx2_ASAP7_75t_R
xdrive_lead3 VSS VDD drive_lead3 LEAD3 BUFx2_ASAP7_75t_R
xdrive_lead4 VSS VDD drive_lead4 LEAD4 BUFx2_ASAP7_75t_R
xdrive_lead5 VSS VDD drive_lead5 LEAD5 BUFx2_ASAP7_75t_R
xdrive_locked VSS VDD drive_locked LOCKED BUFx2_ASAP7_75t_R

.ends logic_cosim
