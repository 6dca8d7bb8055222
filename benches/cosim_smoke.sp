logic co-simulation smoke run through logic_cosim
* smoke_setup.sp is written by the runner: models, corner, pin driver, logic_cosim
.include smoke_setup.sp

vdd vdd 0 {vdd}

* reference at the hand-over, rising at 0.6 ns + 4 ns k, and ckr 0.4 ns after it
vfref fref 0 pulse(0 {vdd} 0.6n 20p 20p 1.98n 4n)
vckr ckr 0 pulse(0 {vdd} 1n 20p 20p 1.98n 4n)
vporn porn 0 pwl(0 0 6n 0 6.02n {vdd})

* tdc thermometer and tau flags, changed halfway between fref edges
vt0 t0 0 pwl(0 {vdd})
vt1 t1 0 pwl(0 {vdd})
vt2 t2 0 pwl(0 {vdd} 123n {vdd} 123.02n 0 127n 0 127.02n {vdd})
vt3 t3 0 pwl(0 {vdd} 123n {vdd} 123.02n 0 127n 0 127.02n {vdd})
vt4 t4 0 pwl(0 {vdd} 123n {vdd} 123.02n 0 127n 0 127.02n {vdd})
vt5 t5 0 pwl(0 {vdd} 103n {vdd} 103.02n 0 107n 0 107.02n {vdd} 123n {vdd} 123.02n 0 127n 0 127.02n {vdd})
vt6 t6 0 pwl(0 {vdd} 103n {vdd} 103.02n 0 107n 0 107.02n {vdd} 123n {vdd} 123.02n 0 127n 0 127.02n {vdd})
vt7 t7 0 pwl(0 {vdd} 103n {vdd} 103.02n 0 107n 0 107.02n {vdd} 123n {vdd} 123.02n 0 127n 0 127.02n {vdd} 131n
+ {vdd} 131.02n 0 135n 0 135.02n {vdd})
vt8 t8 0 pwl(0 0 91n 0 91.02n {vdd} 95n {vdd} 95.02n 0 115n 0 115.02n {vdd} 119n {vdd} 119.02n 0 359n 0
+ 359.02n {vdd} 375n {vdd} 375.02n 0)
vt9 t9 0 pwl(0 0 91n 0 91.02n {vdd} 95n {vdd} 95.02n 0 115n 0 115.02n {vdd} 119n {vdd} 119.02n 0 359n 0
+ 359.02n {vdd} 375n {vdd} 375.02n 0)
vt10 t10 0 pwl(0 0 91n 0 91.02n {vdd} 95n {vdd} 95.02n 0 115n 0 115.02n {vdd} 119n {vdd} 119.02n 0 359n 0
+ 359.02n {vdd} 375n {vdd} 375.02n 0)
vt11 t11 0 pwl(0 0 115n 0 115.02n {vdd} 119n {vdd} 119.02n 0 359n 0 359.02n {vdd} 375n {vdd} 375.02n 0)
vt12 t12 0 pwl(0 0 115n 0 115.02n {vdd} 119n {vdd} 119.02n 0 359n 0 359.02n {vdd} 375n {vdd} 375.02n 0)
vt13 t13 0 pwl(0 0 115n 0 115.02n {vdd} 119n {vdd} 119.02n 0 359n 0 359.02n {vdd} 375n {vdd} 375.02n 0)
vt14 t14 0 pwl(0 0 115n 0 115.02n {vdd} 119n {vdd} 119.02n 0 359n 0 359.02n {vdd} 375n {vdd} 375.02n 0)
vrange range 0 pwl(0 0 115n 0 115.02n {vdd} 119n {vdd} 119.02n 0 359n 0 359.02n {vdd} 375n {vdd} 375.02n 0)
vdone done 0 pwl(0 0 30n 0 30.02n {vdd} 79n {vdd} 79.02n 0 83n 0 83.02n {vdd})
vearly early 0 pwl(0 0 39n 0 39.02n {vdd} 43n {vdd} 43.02n 0 131n 0 131.02n {vdd} 135n {vdd} 135.02n 0)
vlate late 0 pwl(0 0 51n 0 51.02n {vdd} 55n {vdd} 55.02n 0 143n 0 143.02n {vdd} 147n {vdd} 147.02n 0)

* counter of an oscillator at 16 + 3/8 + 1/1024 times the reference, offset by 7
.param fcw_smoke = {16 + 24640 / 65536}
.func edge_index() {floor((time + 1n) / 4n)}
.func count_value() {floor(fcw_smoke * edge_index()) + 7}
.func count_bit(position) {floor(count_value() / 2 ** position) - 2 * floor(count_value() / 2 ** (position + 1))}
bcount0 count_step0 0 v = {vdd} * count_bit(0)
bcount1 count_step1 0 v = {vdd} * count_bit(1)
bcount2 count_step2 0 v = {vdd} * count_bit(2)
bcount3 count_step3 0 v = {vdd} * count_bit(3)
bcount4 count_step4 0 v = {vdd} * count_bit(4)
bcount5 count_step5 0 v = {vdd} * count_bit(5)
bcount6 count_step6 0 v = {vdd} * count_bit(6)
bcount7 count_step7 0 v = {vdd} * count_bit(7)
* the rc keeps the b-source steps from stalling the time step
rcount0 count_step0 count0 1k
rcount1 count_step1 count1 1k
rcount2 count_step2 count2 1k
rcount3 count_step3 count3 1k
rcount4 count_step4 count4 1k
rcount5 count_step5 count5 1k
rcount6 count_step6 count6 1k
rcount7 count_step7 count7 1k
ccount0 count0 0 10f
ccount1 count1 0 10f
ccount2 count2 0 10f
ccount3 count3 0 10f
ccount4 count4 0 10f
ccount5 count5 0 10f
ccount6 count6 0 10f
ccount7 count7 0 10f

xlogic vdd 0 porn ckr fref t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 range done early late count0
+ count1 count2 count3 count4 count5 count6 count7 rstn band0 band1 band2 band3 band4 band5 fine0 fine1 fine2
+ fine3 fine4 fine5 fine6 fine7 fine8 fine9 nr0 nr1 nr2 nc0 nc1 nc2 nc3 nc4 nc5 nc6 nc7 seldly lead0 lead1
+ lead2 lead3 lead4 lead5 locked logic_cosim

* a gate load on every output
cload_rstn rstn 0 1f
cload_band0 band0 0 1f
cload_band1 band1 0 1f
cload_band2 band2 0 1f
cload_band3 band3 0 1f
cload_band4 band4 0 1f
cload_band5 band5 0 1f
cload_fine0 fine0 0 1f
cload_fine1 fine1 0 1f
cload_fine2 fine2 0 1f
cload_fine3 fine3 0 1f
cload_fine4 fine4 0 1f
cload_fine5 fine5 0 1f
cload_fine6 fine6 0 1f
cload_fine7 fine7 0 1f
cload_fine8 fine8 0 1f
cload_fine9 fine9 0 1f
cload_nr0 nr0 0 1f
cload_nr1 nr1 0 1f
cload_nr2 nr2 0 1f
cload_nc0 nc0 0 1f
cload_nc1 nc1 0 1f
cload_nc2 nc2 0 1f
cload_nc3 nc3 0 1f
cload_nc4 nc4 0 1f
cload_nc5 nc5 0 1f
cload_nc6 nc6 0 1f
cload_nc7 nc7 0 1f
cload_seldly seldly 0 1f
cload_lead0 lead0 0 1f
cload_lead1 lead1 0 1f
cload_lead2 lead2 0 1f
cload_lead3 lead3 0 1f
cload_lead4 lead4 0 1f
cload_lead5 lead5 0 1f
cload_locked locked 0 1f

.options method=trap
.tran 100p 384n

.control
set num_threads=1
run
wrdata smoke_wave.txt ckr porn fref t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 range done early late
+ count0 count1 count2 count3 count4 count5 count6 count7 rstn band0 band1 band2 band3 band4 band5 fine0 fine1
+ fine2 fine3 fine4 fine5 fine6 fine7 fine8 fine9 nr0 nr1 nr2 nc0 nc1 nc2 nc3 nc4 nc5 nc6 nc7 seldly lead0
+ lead1 lead2 lead3 lead4 lead5 locked
.endc

.end
