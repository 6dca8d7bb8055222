tau register pairs: three pulse pairs at NR = 3 and 4, then a readout through the slicers
${header}
.include "${circuits}/tau_register.sp"
.include "${circuits}/tau_slicer.sp"
${bench_cells}
vdd vdd 0 {vdd}

* shared reset, bank off and lead-in off
${controls}

* register pairs: pair 1 at RT = 8 and pair 2 at RT = 3 led by P, pair 3 at RT = NR led by N
${pairs}

.options method=trap reltol=1e-4 vntol=1e-7
.tran ${step} ${stop} 0 ${step} uic
.control
run
wrdata ${table} ${probes}
rusage
.endc
.end
