.subckt tdc_input VDD VSS CMP_P CMP_N START STOP

* a 1-fin inverter on each comparator output loads it like one gate of the logic; the 2-fin second
* inverter drives the strobe that starts the line
NPap pa CMP_P VDD VDD pmos_rvt l=21n nfin=1
NPan pa CMP_P VSS VSS nmos_rvt l=21n nfin=1
NPbp START pa VDD VDD pmos_rvt l=21n nfin=2
NPbn START pa VSS VSS nmos_rvt l=21n nfin=2
NNap na CMP_N VDD VDD pmos_rvt l=21n nfin=1
NNan na CMP_N VSS VSS nmos_rvt l=21n nfin=1
NNbp STOP na VDD VDD pmos_rvt l=21n nfin=2
NNbn STOP na VSS VSS nmos_rvt l=21n nfin=2

* wire load
Cwpa pa VSS {wire_cap}
Cwna na VSS {wire_cap}
.ends tdc_input
