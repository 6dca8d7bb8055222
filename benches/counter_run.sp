counter at one CKV frequency
${includes}
* refbuf and the loads ramp up from zero because their flops give the operating point no unique
* solution; the counter starts powered, in the state that the .ic below gives it
vdd vdd 0 {vdd}
vref vref 0 pwl(0 0 0.1n {vdd})
vbench bench 0 pwl(0 0 0.1n {vdd})

* oscillator output and the 250 MHz reference, each through a source resistance
vckv ckv_source 0 pulse(0 {vdd} 0.2n ${edge} ${edge} ${width} ${period})
rckv ckv_source ckv 100
cckv ckv 0 2f
vfref fref_source 0 pulse(0 {vdd} 1n 50p 50p 1.95n 4n)
rfref fref_source fref_in 50
cfref_in fref_in 0 10f

xrefbuf vref 0 fref_in ckv fref ckr refbuf
xcounter vdd 0 ckv ckr count0 count1 count2 count3 count4 count5 count6 count7 counter

* logic clock pins on CKR, 60 kit flop clock inputs (gates and pin wiring)
Nckrp ckr_load ckr bench bench pmos_rvt l=21n nfin=120
Nckrn ckr_load ckr 0 0 nmos_rvt l=21n nfin=120
cckr ckr 0 5.3f

* routing to the logic
ccount0 count0 0 1f
ccount1 count1 0 1f
ccount2 count2 0 1f
ccount3 count3 0 1f
ccount4 count4 0 1f
ccount5 count5 0 1f
ccount6 count6 0 1f
ccount7 count7 0 1f

* count ${count} at time zero, so that the ripple from the edge that launches the second CKR fall, or from
* the edge after it, carries through every bit while that capture is taken
.ic ${state}

.options method=trap
.tran 1p ${stop} 0 ${step} uic
.control
run
wrdata ${name}.txt v(ckv) v(ckr) v(count0) v(count1) v(count2) v(count3) v(count4) v(count5) v(count6) v(count7) i(vdd)
.endc
.end
