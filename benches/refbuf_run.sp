refbuf over the CKV phase
${includes}
* supplies ramp from zero because the retiming flops give the operating point no unique solution
vdd vdd 0 pwl(0 0 0.1n {vdd})
vbench bench 0 pwl(0 0 0.1n {vdd})

* 250 MHz reference from 50 ohm with 50 ps edges, and CKV slipping an eighth of a period per reference cycle
vfref fref_source 0 pulse(0 {vdd} 1n 50p 50p 1.95n 4n)
rfref fref_source fref_in 50
cfref_in fref_in 0 10f
vckv ckv_source 0 pulse(0 {vdd} 0.1n ${edge} ${edge} ${width} ${period})
rckv ckv_source ckv 100
cckv ckv 0 2f

xrefbuf vdd 0 fref_in ckv fref ckr refbuf

* FREF loads: the TDC register clock input and the TAU reference input
Nfrefp fref_tdc fref bench bench pmos_rvt l=21n nfin=2
Nfrefn fref_tdc fref 0 0 nmos_rvt l=21n nfin=2
Ntaup fref_tau fref bench bench pmos_rvt l=21n nfin=${tau_nfin}
Ntaun fref_tau fref 0 0 nmos_rvt l=21n nfin=${tau_nfin}
cfref fref 0 1f

* CKR loads: 60 kit flop clock inputs (gates and pin wiring) and the counter strobe input
Nckrp ckr_load ckr bench bench pmos_rvt l=21n nfin=120
Nckrn ckr_load ckr 0 0 nmos_rvt l=21n nfin=120
cckr ckr 0 5.3f
Nstrobep strobe ckr bench bench pmos_rvt l=21n nfin=1
Nstroben strobe ckr 0 0 nmos_rvt l=21n nfin=1

.options method=trap
* a 2 ps step stops at ff, -40 C on the reference input edge
.tran 1p ${stop} 0 ${step} uic
.control
run
wrdata refbuf_run.txt v(fref_in) v(fref) v(ckr) i(vdd) v(ckv)
.endc
.end
