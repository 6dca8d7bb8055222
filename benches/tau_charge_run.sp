tau register: charge drawn from VC at each switch edge, VC held at VDD and at VDD/2
${header}
.include "${circuits}/tau_register.sp"
${bench_cells}
vdd vdd 0 {vdd}

* codes and controls from sources with 20 ps edges through two inverters each
${controls}

* two registers with every unit selected, VC held by a source
${registers}

.options method=trap reltol=1e-5 vntol=1e-8
.tran ${step} ${stop} 0 ${step} uic
.control
run
set numdgt=12
wrdata ${table} ${probes}
rusage
.endc
.end
