nutap closed loop at one corner
* loop_setup.sp is written by the loop bench: models, cells, corner presets and run length
.include loop_setup.sp

* supplies: the transistor blocks, and the logic's drivers apart
vdd vdd 0 {vdd}
vddl vddl 0 {vdd}

* reference from a 50 ohm source with 50 ps edges
vref fref_source 0 pulse(0 {vdd} {fref_delay} 50p 50p 1.95n 4n)
rref fref_source fref_in 50

* power-on reset of the logic
vpor por_source 0 pwl(0 0 {por_release} 0 {por_release + 50p} {vdd})
rpor por_source porn 1k

xtop vdd 0 fref_in ckout ckr d0 d1 d2 d3 range valid par count0 count1 count2 count3 count4 count5 count6 count7 early late rstn
+ band0 band1 band2 band3 band4 band5 fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 fine8 fine9 nr0 nr1 nr2
+ nc0 nc1 nc2 nc3 nc4 nc5 nc6 nc7 seldly lead0 lead1 lead2 lead3 lead4 lead5 nutap_top

xlogic vddl 0 porn ckr d0 d1 d2 d3 range valid par count0 count1 count2 count3 count4 count5 count6 count7 early late rstn
+ band0 band1 band2 band3 band4 band5 fine0 fine1 fine2 fine3 fine4 fine5 fine6 fine7 fine8 fine9 nr0 nr1 nr2
+ nc0 nc1 nc2 nc3 nc4 nc5 nc6 nc7 seldly lead0 lead1 lead2 lead3 lead4 lead5 locked logic_cosim

* serializer clock input: 16 flop clock pins and 5 fF
xserial0 0 vddl ckout 0 serial_q0 DFFHQNx1_ASAP7_75t_R
xserial1 0 vddl ckout 0 serial_q1 DFFHQNx1_ASAP7_75t_R
xserial2 0 vddl ckout 0 serial_q2 DFFHQNx1_ASAP7_75t_R
xserial3 0 vddl ckout 0 serial_q3 DFFHQNx1_ASAP7_75t_R
xserial4 0 vddl ckout 0 serial_q4 DFFHQNx1_ASAP7_75t_R
xserial5 0 vddl ckout 0 serial_q5 DFFHQNx1_ASAP7_75t_R
xserial6 0 vddl ckout 0 serial_q6 DFFHQNx1_ASAP7_75t_R
xserial7 0 vddl ckout 0 serial_q7 DFFHQNx1_ASAP7_75t_R
xserial8 0 vddl ckout 0 serial_q8 DFFHQNx1_ASAP7_75t_R
xserial9 0 vddl ckout 0 serial_q9 DFFHQNx1_ASAP7_75t_R
xserial10 0 vddl ckout 0 serial_q10 DFFHQNx1_ASAP7_75t_R
xserial11 0 vddl ckout 0 serial_q11 DFFHQNx1_ASAP7_75t_R
xserial12 0 vddl ckout 0 serial_q12 DFFHQNx1_ASAP7_75t_R
xserial13 0 vddl ckout 0 serial_q13 DFFHQNx1_ASAP7_75t_R
xserial14 0 vddl ckout 0 serial_q14 DFFHQNx1_ASAP7_75t_R
xserial15 0 vddl ckout 0 serial_q15 DFFHQNx1_ASAP7_75t_R
cserial ckout 0 5f

.options klu method=gear maxord=2 abstol=1e-10 rshunt=1e12
* keep only what is measured, the whole loop's nodes would fill the memory
.save i(vdd) i(vddl) v(ckout) v(locked)
* start from rest, the ring kicked away from its metastable point
.ic v(xtop.xdco.p1)=0 v(xtop.xdco.n1)={vdd} v(xtop.xdco.p2)={vdd} v(xtop.xdco.n2)=0
+ v(xtop.xdco.p3)=0 v(xtop.xdco.n3)={vdd} v(xtop.xdco.p4)={vdd} v(xtop.xdco.n4)=0
.tran {time_step} {stop_time} uic

* power over the reference cycles after start-up
.meas tran supply_current avg i(vdd) from={power_from} to={stop_time}

* the logic's co-simulation asks for trtol 1, the analog blocks need the usual 7
.control
set xtrtol=7
run
.endc

.end
