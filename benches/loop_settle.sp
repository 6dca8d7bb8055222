nutap settling run: behavioural oscillator and counter, transistor refbuf, tau and tdc
* loop_setup.sp is written by the loop bench: models, cells, the oscillator fitted at this corner, run length
.include loop_setup.sp

vdd vdd 0 {vdd}
vddl vddl 0 {vdd}

* reference from a 50 ohm source with 50 ps edges
vref fref_source 0 pulse(0 {vdd} {fref_delay} 50p 50p 1.95n 4n)
rref fref_source fref_in 50

* power-on reset of the logic
vpor por_source 0 pwl(0 0 {por_release} 0 {por_release + 50p} {vdd})
rpor por_source porn 1k

* oscillator: FINE read at the logic's drivers, frequency from the dco bench's fit
* the code is digitised at the drivers and weighted by bridges, so the control stays continuous
afine_read [fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 fine8 fine9]
+ [fine_bit0 fine_bit1 fine_bit2 fine_bit3 fine_bit4 fine_bit5 fine_bit6 fine_bit7 fine_bit8 fine_bit9] counter_sample
afine_weight0 [fine_bit0] [fine_weight0] fine_weight0
.model fine_weight0 dac_bridge(out_low=0 out_high=1 t_rise=1p t_fall=1p)
afine_weight1 [fine_bit1] [fine_weight1] fine_weight1
.model fine_weight1 dac_bridge(out_low=0 out_high=2 t_rise=1p t_fall=1p)
afine_weight2 [fine_bit2] [fine_weight2] fine_weight2
.model fine_weight2 dac_bridge(out_low=0 out_high=4 t_rise=1p t_fall=1p)
afine_weight3 [fine_bit3] [fine_weight3] fine_weight3
.model fine_weight3 dac_bridge(out_low=0 out_high=8 t_rise=1p t_fall=1p)
afine_weight4 [fine_bit4] [fine_weight4] fine_weight4
.model fine_weight4 dac_bridge(out_low=0 out_high=16 t_rise=1p t_fall=1p)
afine_weight5 [fine_bit5] [fine_weight5] fine_weight5
.model fine_weight5 dac_bridge(out_low=0 out_high=32 t_rise=1p t_fall=1p)
afine_weight6 [fine_bit6] [fine_weight6] fine_weight6
.model fine_weight6 dac_bridge(out_low=0 out_high=64 t_rise=1p t_fall=1p)
afine_weight7 [fine_bit7] [fine_weight7] fine_weight7
.model fine_weight7 dac_bridge(out_low=0 out_high=128 t_rise=1p t_fall=1p)
afine_weight8 [fine_bit8] [fine_weight8] fine_weight8
.model fine_weight8 dac_bridge(out_low=0 out_high=256 t_rise=1p t_fall=1p)
afine_weight9 [fine_bit9] [fine_weight9] fine_weight9
.model fine_weight9 dac_bridge(out_low=0 out_high=512 t_rise=1p t_fall=1p)
bfine fine_code 0 v = v(fine_weight0) + v(fine_weight1) + v(fine_weight2) + v(fine_weight3) + v(fine_weight4) + v(fine_weight5) + v(fine_weight6) + v(fine_weight7) + v(fine_weight8) + v(fine_weight9)
aoscillator fine_code ckv_free oscillator
* held low until the blocks have come out of the initial transient
venable enable_source 0 pwl(0 0 {oscillator_start} 0 {oscillator_start + 20p} {vdd})
aenable [enable_source] [enable] counter_sample
agate [ckv_free enable] ckv_digital oscillator_gate
.model oscillator_gate d_and(rise_delay=1p fall_delay=1p)
adrive [ckv_digital] [ckv] oscillator_drive
.model oscillator_drive dac_bridge(out_low=0 out_high={vdd} t_rise=15p t_fall=15p)

* counter of CKV edges: a ripple of toggles, latched on the first CKV falling edge after CKR rises,
* as the transistor counter's strobe does
ackr [ckr] [ckr_digital] counter_sample
.model counter_sample adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p)
ahigh toggle_enable counter_high
.model counter_high d_pullup
ackv_n ckv_digital ckv_fall counter_inverter
.model counter_inverter d_inverter(rise_delay=1p fall_delay=1p)
astrobe ckr_digital ckv_fall null null strobe null counter_flop
atoggle0 toggle_enable ckv_digital null null bit0 bit0_n counter_toggle
atoggle1 toggle_enable bit0_n null null bit1 bit1_n counter_toggle
atoggle2 toggle_enable bit1_n null null bit2 bit2_n counter_toggle
atoggle3 toggle_enable bit2_n null null bit3 bit3_n counter_toggle
atoggle4 toggle_enable bit3_n null null bit4 bit4_n counter_toggle
atoggle5 toggle_enable bit4_n null null bit5 bit5_n counter_toggle
atoggle6 toggle_enable bit5_n null null bit6 bit6_n counter_toggle
atoggle7 toggle_enable bit6_n null null bit7 bit7_n counter_toggle
.model counter_toggle d_tff(clk_delay=1p set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p ic=0)
alatch0 bit0 strobe null null count_d0 null counter_flop
alatch1 bit1 strobe null null count_d1 null counter_flop
alatch2 bit2 strobe null null count_d2 null counter_flop
alatch3 bit3 strobe null null count_d3 null counter_flop
alatch4 bit4 strobe null null count_d4 null counter_flop
alatch5 bit5 strobe null null count_d5 null counter_flop
alatch6 bit6 strobe null null count_d6 null counter_flop
alatch7 bit7 strobe null null count_d7 null counter_flop
.model counter_flop d_dff(clk_delay=1p set_delay=1p reset_delay=1p rise_delay=1p fall_delay=1p ic=0)
acount [count_d0 count_d1 count_d2 count_d3 count_d4 count_d5 count_d6 count_d7]
+ [count0 count1 count2 count3 count4 count5 count6 count7] counter_drive
.model counter_drive dac_bridge(out_low=0 out_high={vdd} t_rise=15p t_fall=15p)

xrefbuf vdd 0 fref_in ckv fref ckr refbuf
xtau vdd 0 rstn ckv fref nr0 nr1 nr2 nc0 nc1 nc2 nc3 nc4 nc5 nc6 nc7 seldly lead0 lead1 lead2 lead3 lead4 lead5
+ done cmp_p cmp_n early late tau
xtdc vdd 0 rstn cmp_p cmp_n fref d0 d1 d2 d3 range valid par done tdc
cw_ckv ckv 0 {wire_cap}
cw_fref fref 0 {wire_cap}
cw_done done 0 {wire_cap}
cw_cmp_p cmp_p 0 {wire_cap}
cw_cmp_n cmp_n 0 {wire_cap}

xlogic vddl 0 porn ckr d0 d1 d2 d3 range valid par count0 count1 count2 count3 count4 count5 count6 count7 early late rstn
+ band0 band1 band2 band3 band4 band5 fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 fine8 fine9 nr0 nr1 nr2
+ nc0 nc1 nc2 nc3 nc4 nc5 nc6 nc7 seldly lead0 lead1 lead2 lead3 lead4 lead5 locked logic_cosim

.options klu method=gear maxord=2 abstol=1e-10 rshunt=1e12
.save i(vdd) v(locked)
.tran {time_step} {stop_time} uic
.meas tran supply_current avg i(vdd) from={stop_time - 64n} to={stop_time}

* the co-simulations ask for trtol 1, the analog blocks need the usual 7
.control
set xtrtol=7
run
.endc
.end
