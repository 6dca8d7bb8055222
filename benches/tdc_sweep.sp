tdc transfer sweep
${includes}
* supplies ramp from zero because the strobe and stage latches give the operating point no unique solution
vdd vdd 0 pwl(0 0 0.3n {vdd})
vbench bench 0 pwl(0 0 0.3n {vdd})

* reference with 50 ps edges into a copy of the reference buffer's output stage
vfref fref_source 0 pwl(${fref})
Nfref1p fref_buffer fref_source bench bench pmos_rvt l=21n nfin=2
Nfref1n fref_buffer fref_source 0 0 nmos_rvt l=21n nfin=2
Nfref2p fref fref_buffer bench bench pmos_rvt l=21n nfin=4
Nfref2n fref fref_buffer 0 0 nmos_rvt l=21n nfin=4
cfref fref 0 1f

* reset from a logic pin driver
vrstn rstn_source 0 pwl(${rstn})
Nrstn1p rstn_buffer rstn_source bench bench pmos_rvt l=21n nfin=1
Nrstn1n rstn_buffer rstn_source 0 0 nmos_rvt l=21n nfin=1
Nrstn2p rstn rstn_buffer bench bench pmos_rvt l=21n nfin=2
Nrstn2n rstn rstn_buffer 0 0 nmos_rvt l=21n nfin=2

* comparator edges through the slicer's output stage
vcmpp cmp_p_source 0 pwl(${cmp_p})
Ncmpp1p cmp_p_buffer cmp_p_source bench bench pmos_rvt l=21n nfin=1
Ncmpp1n cmp_p_buffer cmp_p_source 0 0 nmos_rvt l=21n nfin=1
Ncmpp2p cmp_p cmp_p_buffer bench bench pmos_rvt l=21n nfin=2
Ncmpp2n cmp_p cmp_p_buffer 0 0 nmos_rvt l=21n nfin=2
vcmpn cmp_n_source 0 pwl(${cmp_n})
Ncmpn1p cmp_n_buffer cmp_n_source bench bench pmos_rvt l=21n nfin=1
Ncmpn1n cmp_n_buffer cmp_n_source 0 0 nmos_rvt l=21n nfin=1
Ncmpn2p cmp_n cmp_n_buffer bench bench pmos_rvt l=21n nfin=2
Ncmpn2n cmp_n cmp_n_buffer 0 0 nmos_rvt l=21n nfin=2
ccmpp cmp_p 0 1f
ccmpn cmp_n 0 1f

xtdc vdd 0 rstn cmp_p cmp_n fref t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 range done tdc

* capture flop D inputs in the logic and their routes, 1 fF each
ct0 t0 0 1f
ct1 t1 0 1f
ct2 t2 0 1f
ct3 t3 0 1f
ct4 t4 0 1f
ct5 t5 0 1f
ct6 t6 0 1f
ct7 t7 0 1f
ct8 t8 0 1f
ct9 t9 0 1f
ct10 t10 0 1f
ct11 t11 0 1f
ct12 t12 0 1f
ct13 t13 0 1f
ct14 t14 0 1f
crange range 0 1f
cdone done 0 1f

* TAU reset input on DONE
Ndonep done_load done bench bench pmos_rvt l=21n nfin=2
Ndonen done_load done 0 0 nmos_rvt l=21n nfin=2
cdone_load done_load 0 1f

* a 10 ps step stops the run with timestep too small
.options method=gear maxord=2 itl4=100
.tran 1p ${stop} 0 ${step} uic
.control
run
wrdata ${name}.txt v(cmp_p) v(cmp_n) v(fref) v(done) v(range) v(t0) v(t1) v(t2) v(t3) v(t4) v(t5) v(t6) v(t7) v(t8) v(t9) v(t10) v(t11) v(t12) v(t13) v(t14)
.endc
.end
