tdc transfer sweep
${includes}
* supplies ramp from zero because the latches give the operating point no unique solution
vdd vdd 0 pwl(0 0 0.1n {vdd})
vbench bench 0 pwl(0 0 0.1n {vdd})

* reference, reset and the TAU comparator edges, each through a source resistance
vfref fref_source 0 pwl(${fref})
rfref fref_source fref 100
vrstn rstn_source 0 pwl(${rstn})
rrstn rstn_source rstn 1k
vcmpp cmp_p_source 0 pwl(${cmp_p})
rcmpp cmp_p_source cmp_p 100
vcmpn cmp_n_source 0 pwl(${cmp_n})
rcmpn cmp_n_source cmp_n 100
ccmpp cmp_p 0 1f
ccmpn cmp_n 0 1f
cfref fref 0 1f

xtdc vdd 0 rstn cmp_p cmp_n fref d0 d1 d2 d3 range valid par done tdc

* TAU reset input on DONE
Nloadp done_load done bench bench pmos_rvt l=21n nfin=2
Nloadn done_load done 0 0 nmos_rvt l=21n nfin=2

* routing to the logic
cd0 d0 0 1f
cd1 d1 0 1f
cd2 d2 0 1f
cd3 d3 0 1f
crange range 0 1f
cvalid valid 0 1f
cpar par 0 1f
cdone done 0 1f

.options method=trap
.tran 1p ${stop} 0 ${step} uic
.control
run
wrdata ${name}.txt v(cmp_p) v(cmp_n) v(done) v(d0) v(d1) v(d2) v(d3) v(range) v(valid) v(par) i(vdd)
.endc
.end
