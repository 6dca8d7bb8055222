tau slicer: firing offset of two slicers on two equal registers
${header}
.include "${root}/circuits/tau_register.sp"
${slicers}
${bench_cells}
vdd vdd 0 {vdd}

* codes and controls from sources with 20 ps edges through two inverters each
${controls}

* one pair of nominal registers a mismatch seed, discharged by the same SWD, each with its own slicer
${pairs}

.options method=trap reltol=1e-4 vntol=1e-7
.tran ${step} ${stop} 0 ${step} uic
.control
run
wrdata ${table} ${probes}
rusage
.endc
.end
