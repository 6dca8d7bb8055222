tau register pairs: weight of the first pair against the bank code
${header}
.include "${circuits}/tau_register.sp"
.include "${circuits}/tau_slicer.sp"
${bench_cells}
vdd vdd 0 {vdd}

* shared reset and lead-in off
${controls}

* one register pair a bank code, bank on from the reset to the end of pair 1, then one register at RT = 8
${pairs}

.options method=trap reltol=1e-5 vntol=1e-8
.tran ${step} ${stop} 0 ${step} uic
.control
run
set numdgt=12
wrdata ${table} ${probes}
rusage
.endc
.end
