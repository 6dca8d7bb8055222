.subckt logic_driver VDD VSS A Y

* output stage of a synthesised logic pin: a 1-fin inverter and a 2-fin inverter, so the pin's edge
* is near 10 ps into the few fF of gate and wire that an analog code input presents
N1p ab A VDD VDD pmos_rvt l=21n nfin=1
N1n ab A VSS VSS nmos_rvt l=21n nfin=1
N2p Y ab VDD VDD pmos_rvt l=21n nfin=2
N2n Y ab VSS VSS nmos_rvt l=21n nfin=2

* wire load
cw_ab ab VSS {wire_cap}
.ends logic_driver
