.subckt serializer_load VDD VSS CK

* the serializer's 16 clock pins, each as the 2-fin clock-input inverter of a flop rather than a
* whole flop; the rest of each flop is driven from its own stage and does not load CK
xpin0 VDD VSS CK ckb0 serializer_pin
xpin1 VDD VSS CK ckb1 serializer_pin
xpin2 VDD VSS CK ckb2 serializer_pin
xpin3 VDD VSS CK ckb3 serializer_pin
xpin4 VDD VSS CK ckb4 serializer_pin
xpin5 VDD VSS CK ckb5 serializer_pin
xpin6 VDD VSS CK ckb6 serializer_pin
xpin7 VDD VSS CK ckb7 serializer_pin
xpin8 VDD VSS CK ckb8 serializer_pin
xpin9 VDD VSS CK ckb9 serializer_pin
xpin10 VDD VSS CK ckb10 serializer_pin
xpin11 VDD VSS CK ckb11 serializer_pin
xpin12 VDD VSS CK ckb12 serializer_pin
xpin13 VDD VSS CK ckb13 serializer_pin
xpin14 VDD VSS CK ckb14 serializer_pin
xpin15 VDD VSS CK ckb15 serializer_pin

* clock distribution wire
cwire CK VSS {5f*cap_scale}
.ends serializer_load

.subckt serializer_pin VDD VSS CK CKB

* clock-input stage of a flop, loaded by its own clock tree of about 1 fF
Np CKB CK VDD VDD pmos_rvt l=21n nfin=2
Nn CKB CK VSS VSS nmos_rvt l=21n nfin=2
cload CKB VSS {1f*cap_scale}
.ends serializer_pin
