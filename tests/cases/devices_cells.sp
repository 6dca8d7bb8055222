* cells for the transistor count
.subckt inverter VDD VSS A Y
Np Y A VDD VDD pmos_rvt l=21n nfin=2
Nn Y A VSS VSS nmos_rvt l=21n nfin=2
cw Y VSS {wire_cap}
.ends inverter

.subckt buffer VDD VSS A Y
x1 VDD VSS A mid inverter
x2 VDD VSS mid Y
+ inverter
Nkeep mid Y VSS VSS nmos_rvt l=42n nfin=1
.ends buffer
