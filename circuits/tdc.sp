.subckt tdc VDD VSS RSTN CMP_P CMP_N FREF D0 D1 D2 D3 RANGE VALID PAR DONE
* input buffers
* both edges pass the same buffer, so its delay drops out of dt_out; the spare inverter on pin
* matches the strobe gate on nin
Nip1p pin CMP_P VDD VDD pmos_rvt l=21n nfin=1
Nip1n pin CMP_P VSS VSS nmos_rvt l=21n nfin=1
Nip2p p0 pin VDD VDD pmos_rvt l=21n nfin=1
Nip2n p0 pin VSS VSS nmos_rvt l=21n nfin=1
Nin1p nin CMP_N VDD VDD pmos_rvt l=21n nfin=1
Nin1n nin CMP_N VSS VSS nmos_rvt l=21n nfin=1
Nin2p n0 nin VDD VDD pmos_rvt l=21n nfin=1
Nin2n n0 nin VSS VSS nmos_rvt l=21n nfin=1
Nipdp pdum pin VDD VDD pmos_rvt l=21n nfin=1
Nipdn pdum pin VSS VSS nmos_rvt l=21n nfin=1

* start line, 15 taps of two inverters
* l=28n puts a tap near 20 ps at tt
Np1ap pm1 p0 VDD VDD pmos_rvt l=28n nfin=1
Np1an pm1 p0 VSS VSS nmos_rvt l=28n nfin=1
Np1bp p1 pm1 VDD VDD pmos_rvt l=28n nfin=1
Np1bn p1 pm1 VSS VSS nmos_rvt l=28n nfin=1
Np2ap pm2 p1 VDD VDD pmos_rvt l=28n nfin=1
Np2an pm2 p1 VSS VSS nmos_rvt l=28n nfin=1
Np2bp p2 pm2 VDD VDD pmos_rvt l=28n nfin=1
Np2bn p2 pm2 VSS VSS nmos_rvt l=28n nfin=1
Np3ap pm3 p2 VDD VDD pmos_rvt l=28n nfin=1
Np3an pm3 p2 VSS VSS nmos_rvt l=28n nfin=1
Np3bp p3 pm3 VDD VDD pmos_rvt l=28n nfin=1
Np3bn p3 pm3 VSS VSS nmos_rvt l=28n nfin=1
Np4ap pm4 p3 VDD VDD pmos_rvt l=28n nfin=1
Np4an pm4 p3 VSS VSS nmos_rvt l=28n nfin=1
Np4bp p4 pm4 VDD VDD pmos_rvt l=28n nfin=1
Np4bn p4 pm4 VSS VSS nmos_rvt l=28n nfin=1
Np5ap pm5 p4 VDD VDD pmos_rvt l=28n nfin=1
Np5an pm5 p4 VSS VSS nmos_rvt l=28n nfin=1
Np5bp p5 pm5 VDD VDD pmos_rvt l=28n nfin=1
Np5bn p5 pm5 VSS VSS nmos_rvt l=28n nfin=1
Np6ap pm6 p5 VDD VDD pmos_rvt l=28n nfin=1
Np6an pm6 p5 VSS VSS nmos_rvt l=28n nfin=1
Np6bp p6 pm6 VDD VDD pmos_rvt l=28n nfin=1
Np6bn p6 pm6 VSS VSS nmos_rvt l=28n nfin=1
Np7ap pm7 p6 VDD VDD pmos_rvt l=28n nfin=1
Np7an pm7 p6 VSS VSS nmos_rvt l=28n nfin=1
Np7bp p7 pm7 VDD VDD pmos_rvt l=28n nfin=1
Np7bn p7 pm7 VSS VSS nmos_rvt l=28n nfin=1
Np8ap pm8 p7 VDD VDD pmos_rvt l=28n nfin=1
Np8an pm8 p7 VSS VSS nmos_rvt l=28n nfin=1
Np8bp p8 pm8 VDD VDD pmos_rvt l=28n nfin=1
Np8bn p8 pm8 VSS VSS nmos_rvt l=28n nfin=1
Np9ap pm9 p8 VDD VDD pmos_rvt l=28n nfin=1
Np9an pm9 p8 VSS VSS nmos_rvt l=28n nfin=1
Np9bp p9 pm9 VDD VDD pmos_rvt l=28n nfin=1
Np9bn p9 pm9 VSS VSS nmos_rvt l=28n nfin=1
Np10ap pm10 p9 VDD VDD pmos_rvt l=28n nfin=1
Np10an pm10 p9 VSS VSS nmos_rvt l=28n nfin=1
Np10bp p10 pm10 VDD VDD pmos_rvt l=28n nfin=1
Np10bn p10 pm10 VSS VSS nmos_rvt l=28n nfin=1
Np11ap pm11 p10 VDD VDD pmos_rvt l=28n nfin=1
Np11an pm11 p10 VSS VSS nmos_rvt l=28n nfin=1
Np11bp p11 pm11 VDD VDD pmos_rvt l=28n nfin=1
Np11bn p11 pm11 VSS VSS nmos_rvt l=28n nfin=1
Np12ap pm12 p11 VDD VDD pmos_rvt l=28n nfin=1
Np12an pm12 p11 VSS VSS nmos_rvt l=28n nfin=1
Np12bp p12 pm12 VDD VDD pmos_rvt l=28n nfin=1
Np12bn p12 pm12 VSS VSS nmos_rvt l=28n nfin=1
Np13ap pm13 p12 VDD VDD pmos_rvt l=28n nfin=1
Np13an pm13 p12 VSS VSS nmos_rvt l=28n nfin=1
Np13bp p13 pm13 VDD VDD pmos_rvt l=28n nfin=1
Np13bn p13 pm13 VSS VSS nmos_rvt l=28n nfin=1
Np14ap pm14 p13 VDD VDD pmos_rvt l=28n nfin=1
Np14an pm14 p13 VSS VSS nmos_rvt l=28n nfin=1
Np14bp p14 pm14 VDD VDD pmos_rvt l=28n nfin=1
Np14bn p14 pm14 VSS VSS nmos_rvt l=28n nfin=1
Np15ap pm15 p14 VDD VDD pmos_rvt l=28n nfin=1
Np15an pm15 p14 VSS VSS nmos_rvt l=28n nfin=1
Np15bp p15 pm15 VDD VDD pmos_rvt l=28n nfin=1
Np15bn p15 pm15 VSS VSS nmos_rvt l=28n nfin=1
* load of a 16th tap on tap 15
Npep pend p15 VDD VDD pmos_rvt l=21n nfin=1
Npen pend p15 VSS VSS nmos_rvt l=21n nfin=1

* stop line, matched to the start line
* eight taps and a half, plus the strobe latch and driver, reach the start line's tap 8, so 7 turns to 8
* at dt_out = 0
* the inverter on each tap stands in for a sampler input, the DONE gate on tap 1
Nn1ap nm1 n0 VDD VDD pmos_rvt l=28n nfin=1
Nn1an nm1 n0 VSS VSS nmos_rvt l=28n nfin=1
Nn1bp n1 nm1 VDD VDD pmos_rvt l=28n nfin=1
Nn1bn n1 nm1 VSS VSS nmos_rvt l=28n nfin=1
Nn2ap nm2 n1 VDD VDD pmos_rvt l=28n nfin=1
Nn2an nm2 n1 VSS VSS nmos_rvt l=28n nfin=1
Nn2bp n2 nm2 VDD VDD pmos_rvt l=28n nfin=1
Nn2bn n2 nm2 VSS VSS nmos_rvt l=28n nfin=1
Nd2p nl2 n2 VDD VDD pmos_rvt l=21n nfin=1
Nd2n nl2 n2 VSS VSS nmos_rvt l=21n nfin=1
Nn3ap nm3 n2 VDD VDD pmos_rvt l=28n nfin=1
Nn3an nm3 n2 VSS VSS nmos_rvt l=28n nfin=1
Nn3bp n3 nm3 VDD VDD pmos_rvt l=28n nfin=1
Nn3bn n3 nm3 VSS VSS nmos_rvt l=28n nfin=1
Nd3p nl3 n3 VDD VDD pmos_rvt l=21n nfin=1
Nd3n nl3 n3 VSS VSS nmos_rvt l=21n nfin=1
Nn4ap nm4 n3 VDD VDD pmos_rvt l=28n nfin=1
Nn4an nm4 n3 VSS VSS nmos_rvt l=28n nfin=1
Nn4bp n4 nm4 VDD VDD pmos_rvt l=28n nfin=1
Nn4bn n4 nm4 VSS VSS nmos_rvt l=28n nfin=1
Nd4p nl4 n4 VDD VDD pmos_rvt l=21n nfin=1
Nd4n nl4 n4 VSS VSS nmos_rvt l=21n nfin=1
Nn5ap nm5 n4 VDD VDD pmos_rvt l=28n nfin=1
Nn5an nm5 n4 VSS VSS nmos_rvt l=28n nfin=1
Nn5bp n5 nm5 VDD VDD pmos_rvt l=28n nfin=1
Nn5bn n5 nm5 VSS VSS nmos_rvt l=28n nfin=1
Nd5p nl5 n5 VDD VDD pmos_rvt l=21n nfin=1
Nd5n nl5 n5 VSS VSS nmos_rvt l=21n nfin=1
Nn6ap nm6 n5 VDD VDD pmos_rvt l=28n nfin=1
Nn6an nm6 n5 VSS VSS nmos_rvt l=28n nfin=1
Nn6bp n6 nm6 VDD VDD pmos_rvt l=28n nfin=1
Nn6bn n6 nm6 VSS VSS nmos_rvt l=28n nfin=1
Nd6p nl6 n6 VDD VDD pmos_rvt l=21n nfin=1
Nd6n nl6 n6 VSS VSS nmos_rvt l=21n nfin=1
Nn7ap nm7 n6 VDD VDD pmos_rvt l=28n nfin=1
Nn7an nm7 n6 VSS VSS nmos_rvt l=28n nfin=1
Nn7bp n7 nm7 VDD VDD pmos_rvt l=28n nfin=1
Nn7bn n7 nm7 VSS VSS nmos_rvt l=28n nfin=1
Nd7p nl7 n7 VDD VDD pmos_rvt l=21n nfin=1
Nd7n nl7 n7 VSS VSS nmos_rvt l=21n nfin=1
Nn8ap nm8 n7 VDD VDD pmos_rvt l=28n nfin=1
Nn8an nm8 n7 VSS VSS nmos_rvt l=28n nfin=1
Nn8bp n8 nm8 VDD VDD pmos_rvt l=28n nfin=1
Nn8bn n8 nm8 VSS VSS nmos_rvt l=28n nfin=1
Nd8p nl8 n8 VDD VDD pmos_rvt l=21n nfin=1
Nd8n nl8 n8 VSS VSS nmos_rvt l=21n nfin=1
Nn9ap nm9 n8 VDD VDD pmos_rvt l=28n nfin=1
Nn9an nm9 n8 VSS VSS nmos_rvt l=28n nfin=1

* sample strobe
* set by the stop edge and cleared after FREF has loaded the register, so the samplers hold the code
* until then. The set term also needs CMP_N still high, so a FREF edge that comes while the stop line
* is still clearing releases the strobe all the same. nfin=2 on the series pull-up keeps the set fast,
* nfin=3 drivers for 15 samplers.
Nsq1 sq sqb VDD VDD pmos_rvt l=21n nfin=1
Nsq2 sqw nm9 VDD VDD pmos_rvt l=21n nfin=2
Nsq3 sq nin sqw VDD pmos_rvt l=21n nfin=2
Nsq4 sq sqb sqs VSS nmos_rvt l=21n nfin=1
Nsq5 sqs nm9 VSS VSS nmos_rvt l=21n nfin=1
Nsq6 sqs nin VSS VSS nmos_rvt l=21n nfin=1
Nsrp0 sqb sq VDD VDD pmos_rvt l=21n nfin=1
Nsrp1 sqb rpb VDD VDD pmos_rvt l=21n nfin=1
Nsrp2 sqb RSTN VDD VDD pmos_rvt l=21n nfin=1
Nsrn0 srs0 RSTN VSS VSS nmos_rvt l=21n nfin=1
Nsrn1 srs1 rpb srs0 VSS nmos_rvt l=21n nfin=1
Nsrn2 sqb sq srs1 VSS nmos_rvt l=21n nfin=1
Nc1p clkb sq VDD VDD pmos_rvt l=21n nfin=3
Nc1n clkb sq VSS VSS nmos_rvt l=21n nfin=3
Nc2p clk clkb VDD VDD pmos_rvt l=21n nfin=3
Nc2n clk clkb VSS VSS nmos_rvt l=21n nfin=3

* samplers
* clocked inverters, open while the strobe is low; nfin=2 overrides the keeper (l=30n, weak)
Ns1a sa1 p1 VDD VDD pmos_rvt l=21n nfin=2
Ns1b qn1 clk sa1 VDD pmos_rvt l=21n nfin=2
Ns1c qn1 clkb sb1 VSS nmos_rvt l=21n nfin=2
Ns1d sb1 p1 VSS VSS nmos_rvt l=21n nfin=2
Nt1p t1 qn1 VDD VDD pmos_rvt l=21n nfin=1
Nt1n t1 qn1 VSS VSS nmos_rvt l=21n nfin=1
Ns1e qn1 t1 VDD VDD pmos_rvt l=30n nfin=1
Ns1f qn1 t1 VSS VSS nmos_rvt l=30n nfin=1
Ns2a sa2 p2 VDD VDD pmos_rvt l=21n nfin=2
Ns2b qn2 clk sa2 VDD pmos_rvt l=21n nfin=2
Ns2c qn2 clkb sb2 VSS nmos_rvt l=21n nfin=2
Ns2d sb2 p2 VSS VSS nmos_rvt l=21n nfin=2
Nt2p t2 qn2 VDD VDD pmos_rvt l=21n nfin=1
Nt2n t2 qn2 VSS VSS nmos_rvt l=21n nfin=1
Ns2e qn2 t2 VDD VDD pmos_rvt l=30n nfin=1
Ns2f qn2 t2 VSS VSS nmos_rvt l=30n nfin=1
Ns3a sa3 p3 VDD VDD pmos_rvt l=21n nfin=2
Ns3b qn3 clk sa3 VDD pmos_rvt l=21n nfin=2
Ns3c qn3 clkb sb3 VSS nmos_rvt l=21n nfin=2
Ns3d sb3 p3 VSS VSS nmos_rvt l=21n nfin=2
Nt3p t3 qn3 VDD VDD pmos_rvt l=21n nfin=1
Nt3n t3 qn3 VSS VSS nmos_rvt l=21n nfin=1
Ns3e qn3 t3 VDD VDD pmos_rvt l=30n nfin=1
Ns3f qn3 t3 VSS VSS nmos_rvt l=30n nfin=1
Ns4a sa4 p4 VDD VDD pmos_rvt l=21n nfin=2
Ns4b qn4 clk sa4 VDD pmos_rvt l=21n nfin=2
Ns4c qn4 clkb sb4 VSS nmos_rvt l=21n nfin=2
Ns4d sb4 p4 VSS VSS nmos_rvt l=21n nfin=2
Nt4p t4 qn4 VDD VDD pmos_rvt l=21n nfin=1
Nt4n t4 qn4 VSS VSS nmos_rvt l=21n nfin=1
Ns4e qn4 t4 VDD VDD pmos_rvt l=30n nfin=1
Ns4f qn4 t4 VSS VSS nmos_rvt l=30n nfin=1
Ns5a sa5 p5 VDD VDD pmos_rvt l=21n nfin=2
Ns5b qn5 clk sa5 VDD pmos_rvt l=21n nfin=2
Ns5c qn5 clkb sb5 VSS nmos_rvt l=21n nfin=2
Ns5d sb5 p5 VSS VSS nmos_rvt l=21n nfin=2
Nt5p t5 qn5 VDD VDD pmos_rvt l=21n nfin=1
Nt5n t5 qn5 VSS VSS nmos_rvt l=21n nfin=1
Ns5e qn5 t5 VDD VDD pmos_rvt l=30n nfin=1
Ns5f qn5 t5 VSS VSS nmos_rvt l=30n nfin=1
Ns6a sa6 p6 VDD VDD pmos_rvt l=21n nfin=2
Ns6b qn6 clk sa6 VDD pmos_rvt l=21n nfin=2
Ns6c qn6 clkb sb6 VSS nmos_rvt l=21n nfin=2
Ns6d sb6 p6 VSS VSS nmos_rvt l=21n nfin=2
Nt6p t6 qn6 VDD VDD pmos_rvt l=21n nfin=1
Nt6n t6 qn6 VSS VSS nmos_rvt l=21n nfin=1
Ns6e qn6 t6 VDD VDD pmos_rvt l=30n nfin=1
Ns6f qn6 t6 VSS VSS nmos_rvt l=30n nfin=1
Ns7a sa7 p7 VDD VDD pmos_rvt l=21n nfin=2
Ns7b qn7 clk sa7 VDD pmos_rvt l=21n nfin=2
Ns7c qn7 clkb sb7 VSS nmos_rvt l=21n nfin=2
Ns7d sb7 p7 VSS VSS nmos_rvt l=21n nfin=2
Nt7p t7 qn7 VDD VDD pmos_rvt l=21n nfin=1
Nt7n t7 qn7 VSS VSS nmos_rvt l=21n nfin=1
Ns7e qn7 t7 VDD VDD pmos_rvt l=30n nfin=1
Ns7f qn7 t7 VSS VSS nmos_rvt l=30n nfin=1
Ns8a sa8 p8 VDD VDD pmos_rvt l=21n nfin=2
Ns8b qn8 clk sa8 VDD pmos_rvt l=21n nfin=2
Ns8c qn8 clkb sb8 VSS nmos_rvt l=21n nfin=2
Ns8d sb8 p8 VSS VSS nmos_rvt l=21n nfin=2
Nt8p t8 qn8 VDD VDD pmos_rvt l=21n nfin=1
Nt8n t8 qn8 VSS VSS nmos_rvt l=21n nfin=1
Ns8e qn8 t8 VDD VDD pmos_rvt l=30n nfin=1
Ns8f qn8 t8 VSS VSS nmos_rvt l=30n nfin=1
Ns9a sa9 p9 VDD VDD pmos_rvt l=21n nfin=2
Ns9b qn9 clk sa9 VDD pmos_rvt l=21n nfin=2
Ns9c qn9 clkb sb9 VSS nmos_rvt l=21n nfin=2
Ns9d sb9 p9 VSS VSS nmos_rvt l=21n nfin=2
Nt9p t9 qn9 VDD VDD pmos_rvt l=21n nfin=1
Nt9n t9 qn9 VSS VSS nmos_rvt l=21n nfin=1
Ns9e qn9 t9 VDD VDD pmos_rvt l=30n nfin=1
Ns9f qn9 t9 VSS VSS nmos_rvt l=30n nfin=1
Ns10a sa10 p10 VDD VDD pmos_rvt l=21n nfin=2
Ns10b qn10 clk sa10 VDD pmos_rvt l=21n nfin=2
Ns10c qn10 clkb sb10 VSS nmos_rvt l=21n nfin=2
Ns10d sb10 p10 VSS VSS nmos_rvt l=21n nfin=2
Nt10p t10 qn10 VDD VDD pmos_rvt l=21n nfin=1
Nt10n t10 qn10 VSS VSS nmos_rvt l=21n nfin=1
Ns10e qn10 t10 VDD VDD pmos_rvt l=30n nfin=1
Ns10f qn10 t10 VSS VSS nmos_rvt l=30n nfin=1
Ns11a sa11 p11 VDD VDD pmos_rvt l=21n nfin=2
Ns11b qn11 clk sa11 VDD pmos_rvt l=21n nfin=2
Ns11c qn11 clkb sb11 VSS nmos_rvt l=21n nfin=2
Ns11d sb11 p11 VSS VSS nmos_rvt l=21n nfin=2
Nt11p t11 qn11 VDD VDD pmos_rvt l=21n nfin=1
Nt11n t11 qn11 VSS VSS nmos_rvt l=21n nfin=1
Ns11e qn11 t11 VDD VDD pmos_rvt l=30n nfin=1
Ns11f qn11 t11 VSS VSS nmos_rvt l=30n nfin=1
Ns12a sa12 p12 VDD VDD pmos_rvt l=21n nfin=2
Ns12b qn12 clk sa12 VDD pmos_rvt l=21n nfin=2
Ns12c qn12 clkb sb12 VSS nmos_rvt l=21n nfin=2
Ns12d sb12 p12 VSS VSS nmos_rvt l=21n nfin=2
Nt12p t12 qn12 VDD VDD pmos_rvt l=21n nfin=1
Nt12n t12 qn12 VSS VSS nmos_rvt l=21n nfin=1
Ns12e qn12 t12 VDD VDD pmos_rvt l=30n nfin=1
Ns12f qn12 t12 VSS VSS nmos_rvt l=30n nfin=1
Ns13a sa13 p13 VDD VDD pmos_rvt l=21n nfin=2
Ns13b qn13 clk sa13 VDD pmos_rvt l=21n nfin=2
Ns13c qn13 clkb sb13 VSS nmos_rvt l=21n nfin=2
Ns13d sb13 p13 VSS VSS nmos_rvt l=21n nfin=2
Nt13p t13 qn13 VDD VDD pmos_rvt l=21n nfin=1
Nt13n t13 qn13 VSS VSS nmos_rvt l=21n nfin=1
Ns13e qn13 t13 VDD VDD pmos_rvt l=30n nfin=1
Ns13f qn13 t13 VSS VSS nmos_rvt l=30n nfin=1
Ns14a sa14 p14 VDD VDD pmos_rvt l=21n nfin=2
Ns14b qn14 clk sa14 VDD pmos_rvt l=21n nfin=2
Ns14c qn14 clkb sb14 VSS nmos_rvt l=21n nfin=2
Ns14d sb14 p14 VSS VSS nmos_rvt l=21n nfin=2
Nt14p t14 qn14 VDD VDD pmos_rvt l=21n nfin=1
Nt14n t14 qn14 VSS VSS nmos_rvt l=21n nfin=1
Ns14e qn14 t14 VDD VDD pmos_rvt l=30n nfin=1
Ns14f qn14 t14 VSS VSS nmos_rvt l=30n nfin=1
Ns15a sa15 p15 VDD VDD pmos_rvt l=21n nfin=2
Ns15b qn15 clk sa15 VDD pmos_rvt l=21n nfin=2
Ns15c qn15 clkb sb15 VSS nmos_rvt l=21n nfin=2
Ns15d sb15 p15 VSS VSS nmos_rvt l=21n nfin=2
Nt15p t15 qn15 VDD VDD pmos_rvt l=21n nfin=1
Nt15n t15 qn15 VSS VSS nmos_rvt l=21n nfin=1
Ns15e qn15 t15 VDD VDD pmos_rvt l=30n nfin=1
Ns15f qn15 t15 VSS VSS nmos_rvt l=30n nfin=1

* complements for the encoder
* taken from separate inverters so that every sampler carries the same load
Nu2p tb2 t2 VDD VDD pmos_rvt l=21n nfin=1
Nu2n tb2 t2 VSS VSS nmos_rvt l=21n nfin=1
Nu4p tb4 t4 VDD VDD pmos_rvt l=21n nfin=1
Nu4n tb4 t4 VSS VSS nmos_rvt l=21n nfin=1
Nu6p tb6 t6 VDD VDD pmos_rvt l=21n nfin=1
Nu6n tb6 t6 VSS VSS nmos_rvt l=21n nfin=1
Nu8p tb8 t8 VDD VDD pmos_rvt l=21n nfin=1
Nu8n tb8 t8 VSS VSS nmos_rvt l=21n nfin=1
Nu10p tb10 t10 VDD VDD pmos_rvt l=21n nfin=1
Nu10n tb10 t10 VSS VSS nmos_rvt l=21n nfin=1
Nu12p tb12 t12 VDD VDD pmos_rvt l=21n nfin=1
Nu12n tb12 t12 VSS VSS nmos_rvt l=21n nfin=1
Nu14p tb14 t14 VDD VDD pmos_rvt l=21n nfin=1
Nu14n tb14 t14 VSS VSS nmos_rvt l=21n nfin=1
Nu15p tb15 t15 VDD VDD pmos_rvt l=21n nfin=1
Nu15n tb15 t15 VSS VSS nmos_rvt l=21n nfin=1

* thermometer to binary
Ne21 e2w t12 VDD VDD pmos_rvt l=21n nfin=1
Ne22 nd2 t4 e2w VDD pmos_rvt l=21n nfin=1
Ne23 nd2 tb8 e2w VDD pmos_rvt l=21n nfin=1
Ne24 nd2 t4 e2s VSS nmos_rvt l=21n nfin=1
Ne25 e2s tb8 VSS VSS nmos_rvt l=21n nfin=1
Ne26 nd2 t12 VSS VSS nmos_rvt l=21n nfin=1
Ne1a1 e1aw t2 VDD VDD pmos_rvt l=21n nfin=1
Ne1a2 e1aw tb4 VDD VDD pmos_rvt l=21n nfin=1
Ne1a3 e1x t6 e1aw VDD pmos_rvt l=21n nfin=1
Ne1a4 e1x tb8 e1aw VDD pmos_rvt l=21n nfin=1
Ne1a5 e1x t2 e1as VSS nmos_rvt l=21n nfin=1
Ne1a6 e1as tb4 VSS VSS nmos_rvt l=21n nfin=1
Ne1a7 e1x t6 e1ar VSS nmos_rvt l=21n nfin=1
Ne1a8 e1ar tb8 VSS VSS nmos_rvt l=21n nfin=1
Ne1b1 e1bw t14 VDD VDD pmos_rvt l=21n nfin=1
Ne1b2 e1y t10 e1bw VDD pmos_rvt l=21n nfin=1
Ne1b3 e1y tb12 e1bw VDD pmos_rvt l=21n nfin=1
Ne1b4 e1y t10 e1bs VSS nmos_rvt l=21n nfin=1
Ne1b5 e1bs tb12 VSS VSS nmos_rvt l=21n nfin=1
Ne1b6 e1y t14 VSS VSS nmos_rvt l=21n nfin=1
Ne1cp0 e1z e1x VDD VDD pmos_rvt l=21n nfin=1
Ne1cp1 e1z e1y VDD VDD pmos_rvt l=21n nfin=1
Ne1cn0 e1cs0 e1y VSS VSS nmos_rvt l=21n nfin=1
Ne1cn1 e1z e1x e1cs0 VSS nmos_rvt l=21n nfin=1
Ne0a1 e0aw t1 VDD VDD pmos_rvt l=21n nfin=1
Ne0a2 e0aw tb2 VDD VDD pmos_rvt l=21n nfin=1
Ne0a3 e0w t3 e0aw VDD pmos_rvt l=21n nfin=1
Ne0a4 e0w tb4 e0aw VDD pmos_rvt l=21n nfin=1
Ne0a5 e0w t1 e0as VSS nmos_rvt l=21n nfin=1
Ne0a6 e0as tb2 VSS VSS nmos_rvt l=21n nfin=1
Ne0a7 e0w t3 e0ar VSS nmos_rvt l=21n nfin=1
Ne0a8 e0ar tb4 VSS VSS nmos_rvt l=21n nfin=1
Ne0b1 e0bw t5 VDD VDD pmos_rvt l=21n nfin=1
Ne0b2 e0bw tb6 VDD VDD pmos_rvt l=21n nfin=1
Ne0b3 e0x t7 e0bw VDD pmos_rvt l=21n nfin=1
Ne0b4 e0x tb8 e0bw VDD pmos_rvt l=21n nfin=1
Ne0b5 e0x t5 e0bs VSS nmos_rvt l=21n nfin=1
Ne0b6 e0bs tb6 VSS VSS nmos_rvt l=21n nfin=1
Ne0b7 e0x t7 e0br VSS nmos_rvt l=21n nfin=1
Ne0b8 e0br tb8 VSS VSS nmos_rvt l=21n nfin=1
Ne0c1 e0cw t9 VDD VDD pmos_rvt l=21n nfin=1
Ne0c2 e0cw tb10 VDD VDD pmos_rvt l=21n nfin=1
Ne0c3 e0y t11 e0cw VDD pmos_rvt l=21n nfin=1
Ne0c4 e0y tb12 e0cw VDD pmos_rvt l=21n nfin=1
Ne0c5 e0y t9 e0cs VSS nmos_rvt l=21n nfin=1
Ne0c6 e0cs tb10 VSS VSS nmos_rvt l=21n nfin=1
Ne0c7 e0y t11 e0cr VSS nmos_rvt l=21n nfin=1
Ne0c8 e0cr tb12 VSS VSS nmos_rvt l=21n nfin=1
Ne0d1 e0dw t15 VDD VDD pmos_rvt l=21n nfin=1
Ne0d2 e0z t13 e0dw VDD pmos_rvt l=21n nfin=1
Ne0d3 e0z tb14 e0dw VDD pmos_rvt l=21n nfin=1
Ne0d4 e0z t13 e0ds VSS nmos_rvt l=21n nfin=1
Ne0d5 e0ds tb14 VSS VSS nmos_rvt l=21n nfin=1
Ne0d6 e0z t15 VSS VSS nmos_rvt l=21n nfin=1
Ne0ep0 e0n e0w VDD VDD pmos_rvt l=21n nfin=1
Ne0ep1 e0n e0x VDD VDD pmos_rvt l=21n nfin=1
Ne0ep2 e0n e0y VDD VDD pmos_rvt l=21n nfin=1
Ne0ep3 e0n e0z VDD VDD pmos_rvt l=21n nfin=1
Ne0en0 e0es0 e0z VSS VSS nmos_rvt l=21n nfin=1
Ne0en1 e0es1 e0y e0es0 VSS nmos_rvt l=21n nfin=1
Ne0en2 e0es2 e0x e0es1 VSS nmos_rvt l=21n nfin=1
Ne0en3 e0n e0w e0es2 VSS nmos_rvt l=21n nfin=1
Nerbp0 erx t1 VDD VDD pmos_rvt l=21n nfin=1
Nerbp1 erx tb15 VDD VDD pmos_rvt l=21n nfin=1
Nerbn0 erbs0 tb15 VSS VSS nmos_rvt l=21n nfin=1
Nerbn1 erx t1 erbs0 VSS nmos_rvt l=21n nfin=1

* done
* two inverters after the strobe let the samplers settle; falls with CMP_N, nfin=3 drives the TAU
Nk1p dk1 clk VDD VDD pmos_rvt l=21n nfin=1
Nk1n dk1 clk VSS VSS nmos_rvt l=21n nfin=1
Nk2p dk2 dk1 VDD VDD pmos_rvt l=21n nfin=1
Nk2n dk2 dk1 VSS VSS nmos_rvt l=21n nfin=1
Nk3p0 dk3 dk2 VDD VDD pmos_rvt l=21n nfin=1
Nk3p1 dk3 n1 VDD VDD pmos_rvt l=21n nfin=1
Nk3n0 k3s0 n1 VSS VSS nmos_rvt l=21n nfin=1
Nk3n1 dk3 dk2 k3s0 VSS nmos_rvt l=21n nfin=1
Nk4p DONE dk3 VDD VDD pmos_rvt l=21n nfin=3
Nk4n DONE dk3 VSS VSS nmos_rvt l=21n nfin=3

* register clock, nfin=3 for eight flops
Nf1p fclkb FREF VDD VDD pmos_rvt l=21n nfin=2
Nf1n fclkb FREF VSS VSS nmos_rvt l=21n nfin=2
Nf2p fclk fclkb VDD VDD pmos_rvt l=21n nfin=3
Nf2n fclk fclkb VSS VSS nmos_rvt l=21n nfin=3

* strobe release, 2 to 5 inverter delays after FREF to leave the register its hold time
Ng1p rd1 fclk VDD VDD pmos_rvt l=28n nfin=1
Ng1n rd1 fclk VSS VSS nmos_rvt l=28n nfin=1
Ng2p rd2 rd1 VDD VDD pmos_rvt l=28n nfin=1
Ng2n rd2 rd1 VSS VSS nmos_rvt l=28n nfin=1
Ng3p rd3 rd2 VDD VDD pmos_rvt l=28n nfin=1
Ng3n rd3 rd2 VSS VSS nmos_rvt l=28n nfin=1
Ng4p rd4 rd3 VDD VDD pmos_rvt l=28n nfin=1
Ng4n rd4 rd3 VSS VSS nmos_rvt l=28n nfin=1
Ng5p rd5 rd4 VDD VDD pmos_rvt l=28n nfin=1
Ng5n rd5 rd4 VSS VSS nmos_rvt l=28n nfin=1
Ng6p0 rpb rd2 VDD VDD pmos_rvt l=21n nfin=1
Ng6p1 rpb rd5 VDD VDD pmos_rvt l=21n nfin=1
Ng6n0 g6s0 rd5 VSS VSS nmos_rvt l=21n nfin=1
Ng6n1 rpb rd2 g6s0 VSS nmos_rvt l=21n nfin=1

* output register
* transmission-gate master-slave, nfin=2 on the output inverters
Nr3an t8 fclkb r3m1 VSS nmos_rvt l=21n nfin=1
Nr3ap t8 fclk r3m1 VDD pmos_rvt l=21n nfin=1
Nr3bp r3m2 r3m1 VDD VDD pmos_rvt l=21n nfin=1
Nr3bn r3m2 r3m1 VSS VSS nmos_rvt l=21n nfin=1
Nr3cp r3mf r3m2 VDD VDD pmos_rvt l=21n nfin=1
Nr3cn r3mf r3m2 VSS VSS nmos_rvt l=21n nfin=1
Nr3dn r3mf fclk r3m1 VSS nmos_rvt l=21n nfin=1
Nr3dp r3mf fclkb r3m1 VDD pmos_rvt l=21n nfin=1
Nr3en r3m2 fclk r3s1 VSS nmos_rvt l=21n nfin=1
Nr3ep r3m2 fclkb r3s1 VDD pmos_rvt l=21n nfin=1
Nr3fp D3 r3s1 VDD VDD pmos_rvt l=21n nfin=2
Nr3fn D3 r3s1 VSS VSS nmos_rvt l=21n nfin=2
Nr3gp r3sf D3 VDD VDD pmos_rvt l=21n nfin=1
Nr3gn r3sf D3 VSS VSS nmos_rvt l=21n nfin=1
Nr3hn r3sf fclkb r3s1 VSS nmos_rvt l=21n nfin=1
Nr3hp r3sf fclk r3s1 VDD pmos_rvt l=21n nfin=1
Nr2an nd2 fclkb r2m1 VSS nmos_rvt l=21n nfin=1
Nr2ap nd2 fclk r2m1 VDD pmos_rvt l=21n nfin=1
Nr2bp r2m2 r2m1 VDD VDD pmos_rvt l=21n nfin=1
Nr2bn r2m2 r2m1 VSS VSS nmos_rvt l=21n nfin=1
Nr2cp r2mf r2m2 VDD VDD pmos_rvt l=21n nfin=1
Nr2cn r2mf r2m2 VSS VSS nmos_rvt l=21n nfin=1
Nr2dn r2mf fclk r2m1 VSS nmos_rvt l=21n nfin=1
Nr2dp r2mf fclkb r2m1 VDD pmos_rvt l=21n nfin=1
Nr2en r2m2 fclk r2s1 VSS nmos_rvt l=21n nfin=1
Nr2ep r2m2 fclkb r2s1 VDD pmos_rvt l=21n nfin=1
Nr2fp r2s2 r2s1 VDD VDD pmos_rvt l=21n nfin=1
Nr2fn r2s2 r2s1 VSS VSS nmos_rvt l=21n nfin=1
Nr2gp D2 r2s2 VDD VDD pmos_rvt l=21n nfin=2
Nr2gn D2 r2s2 VSS VSS nmos_rvt l=21n nfin=2
Nr2hn D2 fclkb r2s1 VSS nmos_rvt l=21n nfin=1
Nr2hp D2 fclk r2s1 VDD pmos_rvt l=21n nfin=1
Nr1an e1z fclkb r1m1 VSS nmos_rvt l=21n nfin=1
Nr1ap e1z fclk r1m1 VDD pmos_rvt l=21n nfin=1
Nr1bp r1m2 r1m1 VDD VDD pmos_rvt l=21n nfin=1
Nr1bn r1m2 r1m1 VSS VSS nmos_rvt l=21n nfin=1
Nr1cp r1mf r1m2 VDD VDD pmos_rvt l=21n nfin=1
Nr1cn r1mf r1m2 VSS VSS nmos_rvt l=21n nfin=1
Nr1dn r1mf fclk r1m1 VSS nmos_rvt l=21n nfin=1
Nr1dp r1mf fclkb r1m1 VDD pmos_rvt l=21n nfin=1
Nr1en r1m2 fclk r1s1 VSS nmos_rvt l=21n nfin=1
Nr1ep r1m2 fclkb r1s1 VDD pmos_rvt l=21n nfin=1
Nr1fp D1 r1s1 VDD VDD pmos_rvt l=21n nfin=2
Nr1fn D1 r1s1 VSS VSS nmos_rvt l=21n nfin=2
Nr1gp r1sf D1 VDD VDD pmos_rvt l=21n nfin=1
Nr1gn r1sf D1 VSS VSS nmos_rvt l=21n nfin=1
Nr1hn r1sf fclkb r1s1 VSS nmos_rvt l=21n nfin=1
Nr1hp r1sf fclk r1s1 VDD pmos_rvt l=21n nfin=1
Nr0an e0n fclkb r0m1 VSS nmos_rvt l=21n nfin=1
Nr0ap e0n fclk r0m1 VDD pmos_rvt l=21n nfin=1
Nr0bp r0m2 r0m1 VDD VDD pmos_rvt l=21n nfin=1
Nr0bn r0m2 r0m1 VSS VSS nmos_rvt l=21n nfin=1
Nr0cp r0mf r0m2 VDD VDD pmos_rvt l=21n nfin=1
Nr0cn r0mf r0m2 VSS VSS nmos_rvt l=21n nfin=1
Nr0dn r0mf fclk r0m1 VSS nmos_rvt l=21n nfin=1
Nr0dp r0mf fclkb r0m1 VDD pmos_rvt l=21n nfin=1
Nr0en r0m2 fclk r0s1 VSS nmos_rvt l=21n nfin=1
Nr0ep r0m2 fclkb r0s1 VDD pmos_rvt l=21n nfin=1
Nr0fp D0 r0s1 VDD VDD pmos_rvt l=21n nfin=2
Nr0fn D0 r0s1 VSS VSS nmos_rvt l=21n nfin=2
Nr0gp r0sf D0 VDD VDD pmos_rvt l=21n nfin=1
Nr0gn r0sf D0 VSS VSS nmos_rvt l=21n nfin=1
Nr0hn r0sf fclkb r0s1 VSS nmos_rvt l=21n nfin=1
Nr0hp r0sf fclk r0s1 VDD pmos_rvt l=21n nfin=1
Nrran erx fclkb rrm1 VSS nmos_rvt l=21n nfin=1
Nrrap erx fclk rrm1 VDD pmos_rvt l=21n nfin=1
Nrrbp rrm2 rrm1 VDD VDD pmos_rvt l=21n nfin=1
Nrrbn rrm2 rrm1 VSS VSS nmos_rvt l=21n nfin=1
Nrrcp rrmf rrm2 VDD VDD pmos_rvt l=21n nfin=1
Nrrcn rrmf rrm2 VSS VSS nmos_rvt l=21n nfin=1
Nrrdn rrmf fclk rrm1 VSS nmos_rvt l=21n nfin=1
Nrrdp rrmf fclkb rrm1 VDD pmos_rvt l=21n nfin=1
Nrren rrm2 fclk rrs1 VSS nmos_rvt l=21n nfin=1
Nrrep rrm2 fclkb rrs1 VDD pmos_rvt l=21n nfin=1
Nrrfp RANGE rrs1 VDD VDD pmos_rvt l=21n nfin=2
Nrrfn RANGE rrs1 VSS VSS nmos_rvt l=21n nfin=2
Nrrgp rrsf RANGE VDD VDD pmos_rvt l=21n nfin=1
Nrrgn rrsf RANGE VSS VSS nmos_rvt l=21n nfin=1
Nrrhn rrsf fclkb rrs1 VSS nmos_rvt l=21n nfin=1
Nrrhp rrsf fclk rrs1 VDD pmos_rvt l=21n nfin=1

* parity of the converted edge
Nptan ptsf fclkb ptm1 VSS nmos_rvt l=21n nfin=1
Nptap ptsf fclk ptm1 VDD pmos_rvt l=21n nfin=1
Nptbp ptm2 ptm1 VDD VDD pmos_rvt l=21n nfin=1
Nptbn ptm2 ptm1 VSS VSS nmos_rvt l=21n nfin=1
Nptcp ptmf ptm2 VDD VDD pmos_rvt l=21n nfin=1
Nptcn ptmf ptm2 VSS VSS nmos_rvt l=21n nfin=1
Nptdn ptmf fclk ptm1 VSS nmos_rvt l=21n nfin=1
Nptdp ptmf fclkb ptm1 VDD pmos_rvt l=21n nfin=1
Npten ptm2 fclk pts1 VSS nmos_rvt l=21n nfin=1
Nptep ptm2 fclkb pts1 VDD pmos_rvt l=21n nfin=1
Nptfp pts2 pts1 VDD VDD pmos_rvt l=21n nfin=1
Nptfn pts2 pts1 VSS VSS nmos_rvt l=21n nfin=1
Nptgp ptsf pts2 VDD VDD pmos_rvt l=21n nfin=2
Nptgn ptsf pts2 VSS VSS nmos_rvt l=21n nfin=2
Npthn ptsf fclkb pts1 VSS nmos_rvt l=21n nfin=1
Npthp ptsf fclk pts1 VDD pmos_rvt l=21n nfin=1
Npran pts2 fclkb prm1 VSS nmos_rvt l=21n nfin=1
Nprap pts2 fclk prm1 VDD pmos_rvt l=21n nfin=1
Nprbp prm2 prm1 VDD VDD pmos_rvt l=21n nfin=1
Nprbn prm2 prm1 VSS VSS nmos_rvt l=21n nfin=1
Nprcp prmf prm2 VDD VDD pmos_rvt l=21n nfin=1
Nprcn prmf prm2 VSS VSS nmos_rvt l=21n nfin=1
Nprdn prmf fclk prm1 VSS nmos_rvt l=21n nfin=1
Nprdp prmf fclkb prm1 VDD pmos_rvt l=21n nfin=1
Npren prm2 fclk prs1 VSS nmos_rvt l=21n nfin=1
Nprep prm2 fclkb prs1 VDD pmos_rvt l=21n nfin=1
Nprfp PAR prs1 VDD VDD pmos_rvt l=21n nfin=2
Nprfn PAR prs1 VSS VSS nmos_rvt l=21n nfin=2
Nprgp prsf PAR VDD VDD pmos_rvt l=21n nfin=1
Nprgn prsf PAR VSS VSS nmos_rvt l=21n nfin=1
Nprhn prsf fclkb prs1 VSS nmos_rvt l=21n nfin=1
Nprhp prsf fclk prs1 VDD pmos_rvt l=21n nfin=1

* valid when the strobe was set before FREF, cleared by RSTN
Nrvan sq fclkb rvm1 VSS nmos_rvt l=21n nfin=1
Nrvap sq fclk rvm1 VDD pmos_rvt l=21n nfin=1
Nrvbp0 rvm2 rvm1 VDD VDD pmos_rvt l=21n nfin=1
Nrvbp1 rvm2 RSTN VDD VDD pmos_rvt l=21n nfin=1
Nrvbn0 rvbs0 RSTN VSS VSS nmos_rvt l=21n nfin=1
Nrvbn1 rvm2 rvm1 rvbs0 VSS nmos_rvt l=21n nfin=1
Nrvcp rvmf rvm2 VDD VDD pmos_rvt l=21n nfin=1
Nrvcn rvmf rvm2 VSS VSS nmos_rvt l=21n nfin=1
Nrvdn rvmf fclk rvm1 VSS nmos_rvt l=21n nfin=1
Nrvdp rvmf fclkb rvm1 VDD pmos_rvt l=21n nfin=1
Nrven rvm2 fclk rvs1 VSS nmos_rvt l=21n nfin=1
Nrvep rvm2 fclkb rvs1 VDD pmos_rvt l=21n nfin=1
Nrvfp VALID rvs1 VDD VDD pmos_rvt l=21n nfin=2
Nrvfn VALID rvs1 VSS VSS nmos_rvt l=21n nfin=2
Nrvgp0 rvsf VALID VDD VDD pmos_rvt l=21n nfin=1
Nrvgp1 rvsf RSTN VDD VDD pmos_rvt l=21n nfin=1
Nrvgn0 rvgs0 RSTN VSS VSS nmos_rvt l=21n nfin=1
Nrvgn1 rvsf VALID rvgs0 VSS nmos_rvt l=21n nfin=1
Nrvhn rvsf fclkb rvs1 VSS nmos_rvt l=21n nfin=1
Nrvhp rvsf fclk rvs1 VDD pmos_rvt l=21n nfin=1

* wire load
Cwpin pin VSS {wire_cap}
Cwp0 p0 VSS {wire_cap}
Cwnin nin VSS {wire_cap}
Cwn0 n0 VSS {wire_cap}
Cwpdum pdum VSS {wire_cap}
Cwpm1 pm1 VSS {wire_cap}
Cwp1 p1 VSS {wire_cap}
Cwpm2 pm2 VSS {wire_cap}
Cwp2 p2 VSS {wire_cap}
Cwpm3 pm3 VSS {wire_cap}
Cwp3 p3 VSS {wire_cap}
Cwpm4 pm4 VSS {wire_cap}
Cwp4 p4 VSS {wire_cap}
Cwpm5 pm5 VSS {wire_cap}
Cwp5 p5 VSS {wire_cap}
Cwpm6 pm6 VSS {wire_cap}
Cwp6 p6 VSS {wire_cap}
Cwpm7 pm7 VSS {wire_cap}
Cwp7 p7 VSS {wire_cap}
Cwpm8 pm8 VSS {wire_cap}
Cwp8 p8 VSS {wire_cap}
Cwpm9 pm9 VSS {wire_cap}
Cwp9 p9 VSS {wire_cap}
Cwpm10 pm10 VSS {wire_cap}
Cwp10 p10 VSS {wire_cap}
Cwpm11 pm11 VSS {wire_cap}
Cwp11 p11 VSS {wire_cap}
Cwpm12 pm12 VSS {wire_cap}
Cwp12 p12 VSS {wire_cap}
Cwpm13 pm13 VSS {wire_cap}
Cwp13 p13 VSS {wire_cap}
Cwpm14 pm14 VSS {wire_cap}
Cwp14 p14 VSS {wire_cap}
Cwpm15 pm15 VSS {wire_cap}
Cwp15 p15 VSS {wire_cap}
Cwpend pend VSS {wire_cap}
Cwnm1 nm1 VSS {wire_cap}
Cwn1 n1 VSS {wire_cap}
Cwnm2 nm2 VSS {wire_cap}
Cwn2 n2 VSS {wire_cap}
Cwnl2 nl2 VSS {wire_cap}
Cwnm3 nm3 VSS {wire_cap}
Cwn3 n3 VSS {wire_cap}
Cwnl3 nl3 VSS {wire_cap}
Cwnm4 nm4 VSS {wire_cap}
Cwn4 n4 VSS {wire_cap}
Cwnl4 nl4 VSS {wire_cap}
Cwnm5 nm5 VSS {wire_cap}
Cwn5 n5 VSS {wire_cap}
Cwnl5 nl5 VSS {wire_cap}
Cwnm6 nm6 VSS {wire_cap}
Cwn6 n6 VSS {wire_cap}
Cwnl6 nl6 VSS {wire_cap}
Cwnm7 nm7 VSS {wire_cap}
Cwn7 n7 VSS {wire_cap}
Cwnl7 nl7 VSS {wire_cap}
Cwnm8 nm8 VSS {wire_cap}
Cwn8 n8 VSS {wire_cap}
Cwnl8 nl8 VSS {wire_cap}
Cwnm9 nm9 VSS {wire_cap}
Cwsqw sqw VSS {wire_cap}
Cwsqs sqs VSS {wire_cap}
Cwsq sq VSS {wire_cap}
Cwsrs0 srs0 VSS {wire_cap}
Cwsrs1 srs1 VSS {wire_cap}
Cwsqb sqb VSS {wire_cap}
Cwclkb clkb VSS {wire_cap}
Cwclk clk VSS {wire_cap}
Cwt1 t1 VSS {wire_cap}
Cwsa1 sa1 VSS {wire_cap}
Cwsb1 sb1 VSS {wire_cap}
Cwqn1 qn1 VSS {wire_cap}
Cwt2 t2 VSS {wire_cap}
Cwsa2 sa2 VSS {wire_cap}
Cwsb2 sb2 VSS {wire_cap}
Cwqn2 qn2 VSS {wire_cap}
Cwt3 t3 VSS {wire_cap}
Cwsa3 sa3 VSS {wire_cap}
Cwsb3 sb3 VSS {wire_cap}
Cwqn3 qn3 VSS {wire_cap}
Cwt4 t4 VSS {wire_cap}
Cwsa4 sa4 VSS {wire_cap}
Cwsb4 sb4 VSS {wire_cap}
Cwqn4 qn4 VSS {wire_cap}
Cwt5 t5 VSS {wire_cap}
Cwsa5 sa5 VSS {wire_cap}
Cwsb5 sb5 VSS {wire_cap}
Cwqn5 qn5 VSS {wire_cap}
Cwt6 t6 VSS {wire_cap}
Cwsa6 sa6 VSS {wire_cap}
Cwsb6 sb6 VSS {wire_cap}
Cwqn6 qn6 VSS {wire_cap}
Cwt7 t7 VSS {wire_cap}
Cwsa7 sa7 VSS {wire_cap}
Cwsb7 sb7 VSS {wire_cap}
Cwqn7 qn7 VSS {wire_cap}
Cwt8 t8 VSS {wire_cap}
Cwsa8 sa8 VSS {wire_cap}
Cwsb8 sb8 VSS {wire_cap}
Cwqn8 qn8 VSS {wire_cap}
Cwt9 t9 VSS {wire_cap}
Cwsa9 sa9 VSS {wire_cap}
Cwsb9 sb9 VSS {wire_cap}
Cwqn9 qn9 VSS {wire_cap}
Cwt10 t10 VSS {wire_cap}
Cwsa10 sa10 VSS {wire_cap}
Cwsb10 sb10 VSS {wire_cap}
Cwqn10 qn10 VSS {wire_cap}
Cwt11 t11 VSS {wire_cap}
Cwsa11 sa11 VSS {wire_cap}
Cwsb11 sb11 VSS {wire_cap}
Cwqn11 qn11 VSS {wire_cap}
Cwt12 t12 VSS {wire_cap}
Cwsa12 sa12 VSS {wire_cap}
Cwsb12 sb12 VSS {wire_cap}
Cwqn12 qn12 VSS {wire_cap}
Cwt13 t13 VSS {wire_cap}
Cwsa13 sa13 VSS {wire_cap}
Cwsb13 sb13 VSS {wire_cap}
Cwqn13 qn13 VSS {wire_cap}
Cwt14 t14 VSS {wire_cap}
Cwsa14 sa14 VSS {wire_cap}
Cwsb14 sb14 VSS {wire_cap}
Cwqn14 qn14 VSS {wire_cap}
Cwt15 t15 VSS {wire_cap}
Cwsa15 sa15 VSS {wire_cap}
Cwsb15 sb15 VSS {wire_cap}
Cwqn15 qn15 VSS {wire_cap}
Cwtb2 tb2 VSS {wire_cap}
Cwtb4 tb4 VSS {wire_cap}
Cwtb6 tb6 VSS {wire_cap}
Cwtb8 tb8 VSS {wire_cap}
Cwtb10 tb10 VSS {wire_cap}
Cwtb12 tb12 VSS {wire_cap}
Cwtb14 tb14 VSS {wire_cap}
Cwtb15 tb15 VSS {wire_cap}
Cwe2w e2w VSS {wire_cap}
Cwe2s e2s VSS {wire_cap}
Cwnd2 nd2 VSS {wire_cap}
Cwe1aw e1aw VSS {wire_cap}
Cwe1as e1as VSS {wire_cap}
Cwe1ar e1ar VSS {wire_cap}
Cwe1x e1x VSS {wire_cap}
Cwe1bw e1bw VSS {wire_cap}
Cwe1bs e1bs VSS {wire_cap}
Cwe1y e1y VSS {wire_cap}
Cwe1cs0 e1cs0 VSS {wire_cap}
Cwe1z e1z VSS {wire_cap}
Cwe0aw e0aw VSS {wire_cap}
Cwe0as e0as VSS {wire_cap}
Cwe0ar e0ar VSS {wire_cap}
Cwe0w e0w VSS {wire_cap}
Cwe0bw e0bw VSS {wire_cap}
Cwe0bs e0bs VSS {wire_cap}
Cwe0br e0br VSS {wire_cap}
Cwe0x e0x VSS {wire_cap}
Cwe0cw e0cw VSS {wire_cap}
Cwe0cs e0cs VSS {wire_cap}
Cwe0cr e0cr VSS {wire_cap}
Cwe0y e0y VSS {wire_cap}
Cwe0dw e0dw VSS {wire_cap}
Cwe0ds e0ds VSS {wire_cap}
Cwe0z e0z VSS {wire_cap}
Cwe0es0 e0es0 VSS {wire_cap}
Cwe0es1 e0es1 VSS {wire_cap}
Cwe0es2 e0es2 VSS {wire_cap}
Cwe0n e0n VSS {wire_cap}
Cwerbs0 erbs0 VSS {wire_cap}
Cwerx erx VSS {wire_cap}
Cwdk1 dk1 VSS {wire_cap}
Cwdk2 dk2 VSS {wire_cap}
Cwk3s0 k3s0 VSS {wire_cap}
Cwdk3 dk3 VSS {wire_cap}
Cwfclkb fclkb VSS {wire_cap}
Cwfclk fclk VSS {wire_cap}
Cwrd1 rd1 VSS {wire_cap}
Cwrd2 rd2 VSS {wire_cap}
Cwrd3 rd3 VSS {wire_cap}
Cwrd4 rd4 VSS {wire_cap}
Cwrd5 rd5 VSS {wire_cap}
Cwg6s0 g6s0 VSS {wire_cap}
Cwrpb rpb VSS {wire_cap}
Cwr3m2 r3m2 VSS {wire_cap}
Cwr3mf r3mf VSS {wire_cap}
Cwr3sf r3sf VSS {wire_cap}
Cwr3m1 r3m1 VSS {wire_cap}
Cwr3s1 r3s1 VSS {wire_cap}
Cwr2m2 r2m2 VSS {wire_cap}
Cwr2mf r2mf VSS {wire_cap}
Cwr2s2 r2s2 VSS {wire_cap}
Cwr2m1 r2m1 VSS {wire_cap}
Cwr2s1 r2s1 VSS {wire_cap}
Cwr1m2 r1m2 VSS {wire_cap}
Cwr1mf r1mf VSS {wire_cap}
Cwr1sf r1sf VSS {wire_cap}
Cwr1m1 r1m1 VSS {wire_cap}
Cwr1s1 r1s1 VSS {wire_cap}
Cwr0m2 r0m2 VSS {wire_cap}
Cwr0mf r0mf VSS {wire_cap}
Cwr0sf r0sf VSS {wire_cap}
Cwr0m1 r0m1 VSS {wire_cap}
Cwr0s1 r0s1 VSS {wire_cap}
Cwrrm2 rrm2 VSS {wire_cap}
Cwrrmf rrmf VSS {wire_cap}
Cwrrsf rrsf VSS {wire_cap}
Cwrrm1 rrm1 VSS {wire_cap}
Cwrrs1 rrs1 VSS {wire_cap}
Cwptm2 ptm2 VSS {wire_cap}
Cwptmf ptmf VSS {wire_cap}
Cwpts2 pts2 VSS {wire_cap}
Cwptsf ptsf VSS {wire_cap}
Cwptm1 ptm1 VSS {wire_cap}
Cwpts1 pts1 VSS {wire_cap}
Cwprm2 prm2 VSS {wire_cap}
Cwprmf prmf VSS {wire_cap}
Cwprsf prsf VSS {wire_cap}
Cwprm1 prm1 VSS {wire_cap}
Cwprs1 prs1 VSS {wire_cap}
Cwrvbs0 rvbs0 VSS {wire_cap}
Cwrvm2 rvm2 VSS {wire_cap}
Cwrvmf rvmf VSS {wire_cap}
Cwrvgs0 rvgs0 VSS {wire_cap}
Cwrvsf rvsf VSS {wire_cap}
Cwrvm1 rvm1 VSS {wire_cap}
Cwrvs1 rvs1 VSS {wire_cap}
.ends tdc
