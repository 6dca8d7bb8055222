.subckt tau_shadow VDD VSS FREF RST NR0 NR1 NR2 NC0 NC1 NC2 NC3 NC4 NC5 NC6 NC7 SELDLY LEAD0 LEAD1 LEAD2 LEAD3
+ LEAD4 LEAD5 EARLY_NOW LATE_NOW NRB0 NRB1 NRB2 NCB0 NCB1 NCB2 NCB3 NCB4 NCB5 NCB6 NCB7 SELW SELWB LEADWB0
+ LEADWB1 LEADWB2 LEADWB3 LEADWB4 LEADWB5 EARLY LATE

* load pulse on FREF rising, about 40 ps; 4-fin buffers drive the 20 transmission gates
NIpl0p fb FREF VDD VDD pmos_rvt l=21n nfin=2
NIpl0n fb FREF VSS VSS nmos_rvt l=21n nfin=2
NIpl1p fd1 fb VDD VDD pmos_rvt l=21n nfin=1
NIpl1n fd1 fb VSS VSS nmos_rvt l=21n nfin=1
NIpl2p fd2 fd1 VDD VDD pmos_rvt l=21n nfin=1
NIpl2n fd2 fd1 VSS VSS nmos_rvt l=21n nfin=1
NIpl3p fd3 fd2 VDD VDD pmos_rvt l=21n nfin=1
NIpl3n fd3 fd2 VSS VSS nmos_rvt l=21n nfin=1
NIpl4p fd4 fd3 VDD VDD pmos_rvt l=21n nfin=1
NIpl4n fd4 fd3 VSS VSS nmos_rvt l=21n nfin=1
NIpl5p fd5 fd4 VDD VDD pmos_rvt l=21n nfin=1
NIpl5n fd5 fd4 VSS VSS nmos_rvt l=21n nfin=1
NIplxpa iplx_s fb VDD VDD pmos_rvt l=21n nfin=2
NIplxpb plx fd5 iplx_s VDD pmos_rvt l=21n nfin=2
NIplxna plx fb VSS VSS nmos_rvt l=21n nfin=2
NIplxnb plx fd5 VSS VSS nmos_rvt l=21n nfin=2
NIplbp plb plx VDD VDD pmos_rvt l=21n nfin=4
NIplbn plb plx VSS VSS nmos_rvt l=21n nfin=4
NIplp pl plb VDD VDD pmos_rvt l=21n nfin=4
NIpln pl plb VSS VSS nmos_rvt l=21n nfin=4

* shadow latches, dynamic and minimum size: they are reloaded every reference period, and the codes
* change one CKV period or more after FREF; outputs are inverted
NIt_nr0n m_nr0 pl NR0 VSS nmos_rvt l=21n nfin=1
NIt_nr0p m_nr0 plb NR0 VDD pmos_rvt l=21n nfin=1
NIi_nr0p NRB0 m_nr0 VDD VDD pmos_rvt l=21n nfin=1
NIi_nr0n NRB0 m_nr0 VSS VSS nmos_rvt l=21n nfin=1
NIt_nr1n m_nr1 pl NR1 VSS nmos_rvt l=21n nfin=1
NIt_nr1p m_nr1 plb NR1 VDD pmos_rvt l=21n nfin=1
NIi_nr1p NRB1 m_nr1 VDD VDD pmos_rvt l=21n nfin=1
NIi_nr1n NRB1 m_nr1 VSS VSS nmos_rvt l=21n nfin=1
NIt_nr2n m_nr2 pl NR2 VSS nmos_rvt l=21n nfin=1
NIt_nr2p m_nr2 plb NR2 VDD pmos_rvt l=21n nfin=1
NIi_nr2p NRB2 m_nr2 VDD VDD pmos_rvt l=21n nfin=1
NIi_nr2n NRB2 m_nr2 VSS VSS nmos_rvt l=21n nfin=1
NIt_nc0n m_nc0 pl NC0 VSS nmos_rvt l=21n nfin=1
NIt_nc0p m_nc0 plb NC0 VDD pmos_rvt l=21n nfin=1
NIi_nc0p NCB0 m_nc0 VDD VDD pmos_rvt l=21n nfin=1
NIi_nc0n NCB0 m_nc0 VSS VSS nmos_rvt l=21n nfin=1
NIt_nc1n m_nc1 pl NC1 VSS nmos_rvt l=21n nfin=1
NIt_nc1p m_nc1 plb NC1 VDD pmos_rvt l=21n nfin=1
NIi_nc1p NCB1 m_nc1 VDD VDD pmos_rvt l=21n nfin=1
NIi_nc1n NCB1 m_nc1 VSS VSS nmos_rvt l=21n nfin=1
NIt_nc2n m_nc2 pl NC2 VSS nmos_rvt l=21n nfin=1
NIt_nc2p m_nc2 plb NC2 VDD pmos_rvt l=21n nfin=1
NIi_nc2p NCB2 m_nc2 VDD VDD pmos_rvt l=21n nfin=1
NIi_nc2n NCB2 m_nc2 VSS VSS nmos_rvt l=21n nfin=1
NIt_nc3n m_nc3 pl NC3 VSS nmos_rvt l=21n nfin=1
NIt_nc3p m_nc3 plb NC3 VDD pmos_rvt l=21n nfin=1
NIi_nc3p NCB3 m_nc3 VDD VDD pmos_rvt l=21n nfin=1
NIi_nc3n NCB3 m_nc3 VSS VSS nmos_rvt l=21n nfin=1
NIt_nc4n m_nc4 pl NC4 VSS nmos_rvt l=21n nfin=1
NIt_nc4p m_nc4 plb NC4 VDD pmos_rvt l=21n nfin=1
NIi_nc4p NCB4 m_nc4 VDD VDD pmos_rvt l=21n nfin=1
NIi_nc4n NCB4 m_nc4 VSS VSS nmos_rvt l=21n nfin=1
NIt_nc5n m_nc5 pl NC5 VSS nmos_rvt l=21n nfin=1
NIt_nc5p m_nc5 plb NC5 VDD pmos_rvt l=21n nfin=1
NIi_nc5p NCB5 m_nc5 VDD VDD pmos_rvt l=21n nfin=1
NIi_nc5n NCB5 m_nc5 VSS VSS nmos_rvt l=21n nfin=1
NIt_nc6n m_nc6 pl NC6 VSS nmos_rvt l=21n nfin=1
NIt_nc6p m_nc6 plb NC6 VDD pmos_rvt l=21n nfin=1
NIi_nc6p NCB6 m_nc6 VDD VDD pmos_rvt l=21n nfin=1
NIi_nc6n NCB6 m_nc6 VSS VSS nmos_rvt l=21n nfin=1
NIt_nc7n m_nc7 pl NC7 VSS nmos_rvt l=21n nfin=1
NIt_nc7p m_nc7 plb NC7 VDD pmos_rvt l=21n nfin=1
NIi_nc7p NCB7 m_nc7 VDD VDD pmos_rvt l=21n nfin=1
NIi_nc7n NCB7 m_nc7 VSS VSS nmos_rvt l=21n nfin=1
NIt_seldlyn m_seldly pl SELDLY VSS nmos_rvt l=21n nfin=1
NIt_seldlyp m_seldly plb SELDLY VDD pmos_rvt l=21n nfin=1
NIi_seldlyp m_seldlyb m_seldly VDD VDD pmos_rvt l=21n nfin=1
NIi_seldlyn m_seldlyb m_seldly VSS VSS nmos_rvt l=21n nfin=1
NIt_lead0n m_lead0 pl LEAD0 VSS nmos_rvt l=21n nfin=1
NIt_lead0p m_lead0 plb LEAD0 VDD pmos_rvt l=21n nfin=1
NIi_lead0p m_lead0b m_lead0 VDD VDD pmos_rvt l=21n nfin=1
NIi_lead0n m_lead0b m_lead0 VSS VSS nmos_rvt l=21n nfin=1
NIt_lead1n m_lead1 pl LEAD1 VSS nmos_rvt l=21n nfin=1
NIt_lead1p m_lead1 plb LEAD1 VDD pmos_rvt l=21n nfin=1
NIi_lead1p m_lead1b m_lead1 VDD VDD pmos_rvt l=21n nfin=1
NIi_lead1n m_lead1b m_lead1 VSS VSS nmos_rvt l=21n nfin=1
NIt_lead2n m_lead2 pl LEAD2 VSS nmos_rvt l=21n nfin=1
NIt_lead2p m_lead2 plb LEAD2 VDD pmos_rvt l=21n nfin=1
NIi_lead2p m_lead2b m_lead2 VDD VDD pmos_rvt l=21n nfin=1
NIi_lead2n m_lead2b m_lead2 VSS VSS nmos_rvt l=21n nfin=1
NIt_lead3n m_lead3 pl LEAD3 VSS nmos_rvt l=21n nfin=1
NIt_lead3p m_lead3 plb LEAD3 VDD pmos_rvt l=21n nfin=1
NIi_lead3p m_lead3b m_lead3 VDD VDD pmos_rvt l=21n nfin=1
NIi_lead3n m_lead3b m_lead3 VSS VSS nmos_rvt l=21n nfin=1
NIt_lead4n m_lead4 pl LEAD4 VSS nmos_rvt l=21n nfin=1
NIt_lead4p m_lead4 plb LEAD4 VDD pmos_rvt l=21n nfin=1
NIi_lead4p m_lead4b m_lead4 VDD VDD pmos_rvt l=21n nfin=1
NIi_lead4n m_lead4b m_lead4 VSS VSS nmos_rvt l=21n nfin=1
NIt_lead5n m_lead5 pl LEAD5 VSS nmos_rvt l=21n nfin=1
NIt_lead5p m_lead5 plb LEAD5 VDD pmos_rvt l=21n nfin=1
NIi_lead5p m_lead5b m_lead5 VDD VDD pmos_rvt l=21n nfin=1
NIi_lead5n m_lead5b m_lead5 VSS VSS nmos_rvt l=21n nfin=1
NIt_early_nown m_early_now pl EARLY_NOW VSS nmos_rvt l=21n nfin=1
NIt_early_nowp m_early_now plb EARLY_NOW VDD pmos_rvt l=21n nfin=1
NIi_early_nowp eb m_early_now VDD VDD pmos_rvt l=21n nfin=1
NIi_early_nown eb m_early_now VSS VSS nmos_rvt l=21n nfin=1
NIt_late_nown m_late_now pl LATE_NOW VSS nmos_rvt l=21n nfin=1
NIt_late_nowp m_late_now plb LATE_NOW VDD pmos_rvt l=21n nfin=1
NIi_late_nowp lb m_late_now VDD VDD pmos_rvt l=21n nfin=1
NIi_late_nown lb m_late_now VSS VSS nmos_rvt l=21n nfin=1
NIeop EARLY eb VDD VDD pmos_rvt l=21n nfin=2
NIeon EARLY eb VSS VSS nmos_rvt l=21n nfin=2
NIlop LATE lb VDD VDD pmos_rvt l=21n nfin=2
NIlon LATE lb VSS VSS nmos_rvt l=21n nfin=2

* working copies of SELDLY and LEAD, transparent during the reset; NR and NC are used from the
* shadow latches, because their last use, the third pulse pair, ends before the next FREF edge
NIrbp rstb RST VDD VDD pmos_rvt l=21n nfin=1
NIrbn rstb RST VSS VSS nmos_rvt l=21n nfin=1
NIw_seln wsel RST m_seldlyb VSS nmos_rvt l=21n nfin=1
NIw_selp wsel rstb m_seldlyb VDD pmos_rvt l=21n nfin=1
NIws1p SELW wsel VDD VDD pmos_rvt l=21n nfin=1
NIws1n SELW wsel VSS VSS nmos_rvt l=21n nfin=1
NIws2p SELWB SELW VDD VDD pmos_rvt l=21n nfin=1
NIws2n SELWB SELW VSS VSS nmos_rvt l=21n nfin=1
NIw_lead0n LEADWB0 RST m_lead0b VSS nmos_rvt l=21n nfin=1
NIw_lead0p LEADWB0 rstb m_lead0b VDD pmos_rvt l=21n nfin=1
NIw_lead1n LEADWB1 RST m_lead1b VSS nmos_rvt l=21n nfin=1
NIw_lead1p LEADWB1 rstb m_lead1b VDD pmos_rvt l=21n nfin=1
NIw_lead2n LEADWB2 RST m_lead2b VSS nmos_rvt l=21n nfin=1
NIw_lead2p LEADWB2 rstb m_lead2b VDD pmos_rvt l=21n nfin=1
NIw_lead3n LEADWB3 RST m_lead3b VSS nmos_rvt l=21n nfin=1
NIw_lead3p LEADWB3 rstb m_lead3b VDD pmos_rvt l=21n nfin=1
NIw_lead4n LEADWB4 RST m_lead4b VSS nmos_rvt l=21n nfin=1
NIw_lead4p LEADWB4 rstb m_lead4b VDD pmos_rvt l=21n nfin=1
NIw_lead5n LEADWB5 RST m_lead5b VSS nmos_rvt l=21n nfin=1
NIw_lead5p LEADWB5 rstb m_lead5b VDD pmos_rvt l=21n nfin=1

* wire load
Cw_eb eb VSS {wire_cap}
Cw_fb fb VSS {wire_cap}
Cw_fd1 fd1 VSS {wire_cap}
Cw_fd2 fd2 VSS {wire_cap}
Cw_fd3 fd3 VSS {wire_cap}
Cw_fd4 fd4 VSS {wire_cap}
Cw_fd5 fd5 VSS {wire_cap}
Cw_iplx_s iplx_s VSS {wire_cap}
Cw_lb lb VSS {wire_cap}
Cw_m_early_now m_early_now VSS {wire_cap}
Cw_m_late_now m_late_now VSS {wire_cap}
Cw_m_lead0 m_lead0 VSS {wire_cap}
Cw_m_lead0b m_lead0b VSS {wire_cap}
Cw_m_lead1 m_lead1 VSS {wire_cap}
Cw_m_lead1b m_lead1b VSS {wire_cap}
Cw_m_lead2 m_lead2 VSS {wire_cap}
Cw_m_lead2b m_lead2b VSS {wire_cap}
Cw_m_lead3 m_lead3 VSS {wire_cap}
Cw_m_lead3b m_lead3b VSS {wire_cap}
Cw_m_lead4 m_lead4 VSS {wire_cap}
Cw_m_lead4b m_lead4b VSS {wire_cap}
Cw_m_lead5 m_lead5 VSS {wire_cap}
Cw_m_lead5b m_lead5b VSS {wire_cap}
Cw_m_nc0 m_nc0 VSS {wire_cap}
Cw_m_nc1 m_nc1 VSS {wire_cap}
Cw_m_nc2 m_nc2 VSS {wire_cap}
Cw_m_nc3 m_nc3 VSS {wire_cap}
Cw_m_nc4 m_nc4 VSS {wire_cap}
Cw_m_nc5 m_nc5 VSS {wire_cap}
Cw_m_nc6 m_nc6 VSS {wire_cap}
Cw_m_nc7 m_nc7 VSS {wire_cap}
Cw_m_nr0 m_nr0 VSS {wire_cap}
Cw_m_nr1 m_nr1 VSS {wire_cap}
Cw_m_nr2 m_nr2 VSS {wire_cap}
Cw_m_seldly m_seldly VSS {wire_cap}
Cw_m_seldlyb m_seldlyb VSS {wire_cap}
Cw_pl pl VSS {wire_cap}
Cw_plb plb VSS {wire_cap}
Cw_plx plx VSS {wire_cap}
Cw_rstb rstb VSS {wire_cap}
Cw_wsel wsel VSS {wire_cap}
.ends tau_shadow
