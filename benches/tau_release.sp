tau release: the first cycles after RSTN rises, at one phase
${header}
.include "${circuits}/tau_register.sp"
.include "${circuits}/tau_slicer.sp"
.include "${circuits}/tau_pfd.sp"
.include "${circuits}/tau_fsm.sp"
.include "${circuits}/tdc_input.sp"
.include "${circuits}/tau.sp"

* supplies, clocks, RSTN, the TDC's input stage and DONE
${sources}

* codes through 200 ohm, LEAD launched after each FREF edge as the logic launches it
${codes}

xtau vdd 0 rstn ckv fref nr0 nr1 nr2 nc0 nc1 nc2 nc3 nc4 nc5 nc6 nc7 seldly lead0 lead1 lead2 lead3
+ lead4 lead5 done cmp_p cmp_n early late tau

* EARLY starts set, as a reset that follows an EARLY cycle finds it
.ic v(xtau.xfsm.eb)=0

.options method=trap klu
.save ${probes}
.tran ${step} ${stop} 0 ${step} uic
.control
set xtrtol=7
run
wrdata ${table} ${probes}
rusage
.endc
.end
