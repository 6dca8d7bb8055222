tau register: time constants and unit-node error
${header}
.include "${root}/circuits/tau_register.sp"
.include "${root}/circuits/tau_slicer.sp"
${bench_cells}
vdd vdd 0 {vdd}

* codes and controls from sources with 20 ps edges through two inverters each
${controls}

* pairs for the unit-node sweep: P and N take pulses a period apart at RT = NR, then both read out at RT = 8
${pairs}

* one register each for the time constants at RT = 8, 3 and 1
${singles}

.options method=trap reltol=1e-4 vntol=1e-7
.tran ${step} ${stop} 0 ${step} uic
.control
run
wrdata ${table} ${probes}
rusage
.endc
.end
