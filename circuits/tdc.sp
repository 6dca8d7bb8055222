.subckt tdc VDD VSS RSTN CMP_P CMP_N FREF T0 T1 T2 T3 T4 T5 T6 T7 T8 T9 T10 T11 T12 T13 T14 RANGE DONE

xinput VDD VSS CMP_P CMP_N start stop tdc_input

* strobes
* each line's first stage is a latch without enable that records its comparator edge; 2 fins on the
* set device because the edge starts the line through this stage
Nspc xsp clrd VDD VDD pmos_rvt l=21n nfin=1
Nspi xsp start VSS VSS nmos_rvt l=21n nfin=2
Nspp sp xsp VDD VDD pmos_rvt l=21n nfin=1
Nspn sp xsp VSS VSS nmos_rvt l=21n nfin=1
Nspkp xsp sp VDD VDD pmos_rvt l=63n nfin=1
Nspkn xsp sp VSS VSS nmos_rvt l=63n nfin=1
Nsnc xsn clrd VDD VDD pmos_rvt l=21n nfin=1
Nsni xsn stop VSS VSS nmos_rvt l=21n nfin=2
Nsnp sn xsn VDD VDD pmos_rvt l=21n nfin=1
Nsnn sn xsn VSS VSS nmos_rvt l=21n nfin=1
Nsnkp xsn sn VDD VDD pmos_rvt l=63n nfin=1
Nsnkn xsn sn VSS VSS nmos_rvt l=63n nfin=1

* enables
* a line samples while the other strobe is clear and no clear pulse is on. 1 fin at l=42n delays the
* enable by about the time a stage needs to decide, which puts the code 7 to 8 edge at zero input
Nennp0 ennw clr VDD VDD pmos_rvt l=42n nfin=1
Nennp1 enn sp ennw VDD pmos_rvt l=42n nfin=1
Nennn0 enn sp VSS VSS nmos_rvt l=42n nfin=1
Nennn1 enn clr VSS VSS nmos_rvt l=42n nfin=1
Nenpp0 enpw clr VDD VDD pmos_rvt l=42n nfin=1
Nenpp1 enp sn enpw VDD pmos_rvt l=42n nfin=1
Nenpn0 enp sn VSS VSS nmos_rvt l=42n nfin=1
Nenpn1 enp clr VSS VSS nmos_rvt l=42n nfin=1

* start line
* domino stages that hold what they saw when the enable fell: 3-fin input and enable stack for about
* 20 ps a stage, inverter, l=63n keeper that the stack and the clear overcome; T is buffered from the
* internal node, so that its route does not load the line
Np1c xp1 clrd VDD VDD pmos_rvt l=21n nfin=1
Np1e xp1 enp mp1 VSS nmos_rvt l=21n nfin=3
Np1i mp1 sp VSS VSS nmos_rvt l=21n nfin=3
Np1p p1 xp1 VDD VDD pmos_rvt l=21n nfin=1
Np1n p1 xp1 VSS VSS nmos_rvt l=21n nfin=1
Np1kp xp1 p1 VDD VDD pmos_rvt l=63n nfin=1
Np1kn xp1 p1 VSS VSS nmos_rvt l=63n nfin=1
Np1op T7 xp1 VDD VDD pmos_rvt l=21n nfin=1
Np1on T7 xp1 VSS VSS nmos_rvt l=21n nfin=1
Np2c xp2 clrd VDD VDD pmos_rvt l=21n nfin=1
Np2e xp2 enp mp2 VSS nmos_rvt l=21n nfin=3
Np2i mp2 p1 VSS VSS nmos_rvt l=21n nfin=3
Np2p p2 xp2 VDD VDD pmos_rvt l=21n nfin=1
Np2n p2 xp2 VSS VSS nmos_rvt l=21n nfin=1
Np2kp xp2 p2 VDD VDD pmos_rvt l=63n nfin=1
Np2kn xp2 p2 VSS VSS nmos_rvt l=63n nfin=1
Np2op T8 xp2 VDD VDD pmos_rvt l=21n nfin=1
Np2on T8 xp2 VSS VSS nmos_rvt l=21n nfin=1
Np3c xp3 clrd VDD VDD pmos_rvt l=21n nfin=1
Np3e xp3 enp mp3 VSS nmos_rvt l=21n nfin=3
Np3i mp3 p2 VSS VSS nmos_rvt l=21n nfin=3
Np3p p3 xp3 VDD VDD pmos_rvt l=21n nfin=1
Np3n p3 xp3 VSS VSS nmos_rvt l=21n nfin=1
Np3kp xp3 p3 VDD VDD pmos_rvt l=63n nfin=1
Np3kn xp3 p3 VSS VSS nmos_rvt l=63n nfin=1
Np3op T9 xp3 VDD VDD pmos_rvt l=21n nfin=1
Np3on T9 xp3 VSS VSS nmos_rvt l=21n nfin=1
Np4c xp4 clrd VDD VDD pmos_rvt l=21n nfin=1
Np4e xp4 enp mp4 VSS nmos_rvt l=21n nfin=3
Np4i mp4 p3 VSS VSS nmos_rvt l=21n nfin=3
Np4p p4 xp4 VDD VDD pmos_rvt l=21n nfin=1
Np4n p4 xp4 VSS VSS nmos_rvt l=21n nfin=1
Np4kp xp4 p4 VDD VDD pmos_rvt l=63n nfin=1
Np4kn xp4 p4 VSS VSS nmos_rvt l=63n nfin=1
Np4op T10 xp4 VDD VDD pmos_rvt l=21n nfin=1
Np4on T10 xp4 VSS VSS nmos_rvt l=21n nfin=1
Np5c xp5 clrd VDD VDD pmos_rvt l=21n nfin=1
Np5e xp5 enp mp5 VSS nmos_rvt l=21n nfin=3
Np5i mp5 p4 VSS VSS nmos_rvt l=21n nfin=3
Np5p p5 xp5 VDD VDD pmos_rvt l=21n nfin=1
Np5n p5 xp5 VSS VSS nmos_rvt l=21n nfin=1
Np5kp xp5 p5 VDD VDD pmos_rvt l=63n nfin=1
Np5kn xp5 p5 VSS VSS nmos_rvt l=63n nfin=1
Np5op T11 xp5 VDD VDD pmos_rvt l=21n nfin=1
Np5on T11 xp5 VSS VSS nmos_rvt l=21n nfin=1
Np6c xp6 clrd VDD VDD pmos_rvt l=21n nfin=1
Np6e xp6 enp mp6 VSS nmos_rvt l=21n nfin=3
Np6i mp6 p5 VSS VSS nmos_rvt l=21n nfin=3
Np6p p6 xp6 VDD VDD pmos_rvt l=21n nfin=1
Np6n p6 xp6 VSS VSS nmos_rvt l=21n nfin=1
Np6kp xp6 p6 VDD VDD pmos_rvt l=63n nfin=1
Np6kn xp6 p6 VSS VSS nmos_rvt l=63n nfin=1
Np6op T12 xp6 VDD VDD pmos_rvt l=21n nfin=1
Np6on T12 xp6 VSS VSS nmos_rvt l=21n nfin=1
Np7c xp7 clrd VDD VDD pmos_rvt l=21n nfin=1
Np7e xp7 enp mp7 VSS nmos_rvt l=21n nfin=3
Np7i mp7 p6 VSS VSS nmos_rvt l=21n nfin=3
Np7p p7 xp7 VDD VDD pmos_rvt l=21n nfin=1
Np7n p7 xp7 VSS VSS nmos_rvt l=21n nfin=1
Np7kp xp7 p7 VDD VDD pmos_rvt l=63n nfin=1
Np7kn xp7 p7 VSS VSS nmos_rvt l=63n nfin=1
Np7op T13 xp7 VDD VDD pmos_rvt l=21n nfin=1
Np7on T13 xp7 VSS VSS nmos_rvt l=21n nfin=1
Np8c xp8 clrd VDD VDD pmos_rvt l=21n nfin=1
Np8e xp8 enp mp8 VSS nmos_rvt l=21n nfin=3
Np8i mp8 p7 VSS VSS nmos_rvt l=21n nfin=3
Np8p p8 xp8 VDD VDD pmos_rvt l=21n nfin=1
Np8n p8 xp8 VSS VSS nmos_rvt l=21n nfin=1
Np8kp xp8 p8 VDD VDD pmos_rvt l=63n nfin=1
Np8kn xp8 p8 VSS VSS nmos_rvt l=63n nfin=1
Np8op T14 xp8 VDD VDD pmos_rvt l=21n nfin=1
Np8on T14 xp8 VSS VSS nmos_rvt l=21n nfin=1

* stop line
* the first stage only delays, so that the stop line's edges fall between the start line's; T is
* buffered from the stage output, which gives the sense "stop edge not yet here"
Nn1c xn1 clrd VDD VDD pmos_rvt l=21n nfin=1
Nn1e xn1 enn mn1 VSS nmos_rvt l=21n nfin=3
Nn1i mn1 sn VSS VSS nmos_rvt l=21n nfin=3
Nn1p n1 xn1 VDD VDD pmos_rvt l=21n nfin=1
Nn1n n1 xn1 VSS VSS nmos_rvt l=21n nfin=1
Nn1kp xn1 n1 VDD VDD pmos_rvt l=63n nfin=1
Nn1kn xn1 n1 VSS VSS nmos_rvt l=63n nfin=1
Nn2c xn2 clrd VDD VDD pmos_rvt l=21n nfin=1
Nn2e xn2 enn mn2 VSS nmos_rvt l=21n nfin=3
Nn2i mn2 n1 VSS VSS nmos_rvt l=21n nfin=3
Nn2p n2 xn2 VDD VDD pmos_rvt l=21n nfin=1
Nn2n n2 xn2 VSS VSS nmos_rvt l=21n nfin=1
Nn2kp xn2 n2 VDD VDD pmos_rvt l=63n nfin=1
Nn2kn xn2 n2 VSS VSS nmos_rvt l=63n nfin=1
Nn2op T6 n2 VDD VDD pmos_rvt l=21n nfin=1
Nn2on T6 n2 VSS VSS nmos_rvt l=21n nfin=1
Nn3c xn3 clrd VDD VDD pmos_rvt l=21n nfin=1
Nn3e xn3 enn mn3 VSS nmos_rvt l=21n nfin=3
Nn3i mn3 n2 VSS VSS nmos_rvt l=21n nfin=3
Nn3p n3 xn3 VDD VDD pmos_rvt l=21n nfin=1
Nn3n n3 xn3 VSS VSS nmos_rvt l=21n nfin=1
Nn3kp xn3 n3 VDD VDD pmos_rvt l=63n nfin=1
Nn3kn xn3 n3 VSS VSS nmos_rvt l=63n nfin=1
Nn3op T5 n3 VDD VDD pmos_rvt l=21n nfin=1
Nn3on T5 n3 VSS VSS nmos_rvt l=21n nfin=1
Nn4c xn4 clrd VDD VDD pmos_rvt l=21n nfin=1
Nn4e xn4 enn mn4 VSS nmos_rvt l=21n nfin=3
Nn4i mn4 n3 VSS VSS nmos_rvt l=21n nfin=3
Nn4p n4 xn4 VDD VDD pmos_rvt l=21n nfin=1
Nn4n n4 xn4 VSS VSS nmos_rvt l=21n nfin=1
Nn4kp xn4 n4 VDD VDD pmos_rvt l=63n nfin=1
Nn4kn xn4 n4 VSS VSS nmos_rvt l=63n nfin=1
Nn4op T4 n4 VDD VDD pmos_rvt l=21n nfin=1
Nn4on T4 n4 VSS VSS nmos_rvt l=21n nfin=1
Nn5c xn5 clrd VDD VDD pmos_rvt l=21n nfin=1
Nn5e xn5 enn mn5 VSS nmos_rvt l=21n nfin=3
Nn5i mn5 n4 VSS VSS nmos_rvt l=21n nfin=3
Nn5p n5 xn5 VDD VDD pmos_rvt l=21n nfin=1
Nn5n n5 xn5 VSS VSS nmos_rvt l=21n nfin=1
Nn5kp xn5 n5 VDD VDD pmos_rvt l=63n nfin=1
Nn5kn xn5 n5 VSS VSS nmos_rvt l=63n nfin=1
Nn5op T3 n5 VDD VDD pmos_rvt l=21n nfin=1
Nn5on T3 n5 VSS VSS nmos_rvt l=21n nfin=1
Nn6c xn6 clrd VDD VDD pmos_rvt l=21n nfin=1
Nn6e xn6 enn mn6 VSS nmos_rvt l=21n nfin=3
Nn6i mn6 n5 VSS VSS nmos_rvt l=21n nfin=3
Nn6p n6 xn6 VDD VDD pmos_rvt l=21n nfin=1
Nn6n n6 xn6 VSS VSS nmos_rvt l=21n nfin=1
Nn6kp xn6 n6 VDD VDD pmos_rvt l=63n nfin=1
Nn6kn xn6 n6 VSS VSS nmos_rvt l=63n nfin=1
Nn6op T2 n6 VDD VDD pmos_rvt l=21n nfin=1
Nn6on T2 n6 VSS VSS nmos_rvt l=21n nfin=1
Nn7c xn7 clrd VDD VDD pmos_rvt l=21n nfin=1
Nn7e xn7 enn mn7 VSS nmos_rvt l=21n nfin=3
Nn7i mn7 n6 VSS VSS nmos_rvt l=21n nfin=3
Nn7p n7 xn7 VDD VDD pmos_rvt l=21n nfin=1
Nn7n n7 xn7 VSS VSS nmos_rvt l=21n nfin=1
Nn7kp xn7 n7 VDD VDD pmos_rvt l=63n nfin=1
Nn7kn xn7 n7 VSS VSS nmos_rvt l=63n nfin=1
Nn7op T1 n7 VDD VDD pmos_rvt l=21n nfin=1
Nn7on T1 n7 VSS VSS nmos_rvt l=21n nfin=1
Nn8c xn8 clrd VDD VDD pmos_rvt l=21n nfin=1
Nn8e xn8 enn mn8 VSS nmos_rvt l=21n nfin=3
Nn8i mn8 n7 VSS VSS nmos_rvt l=21n nfin=3
Nn8p n8 xn8 VDD VDD pmos_rvt l=21n nfin=1
Nn8n n8 xn8 VSS VSS nmos_rvt l=21n nfin=1
Nn8kp xn8 n8 VDD VDD pmos_rvt l=63n nfin=1
Nn8kn xn8 n8 VSS VSS nmos_rvt l=63n nfin=1
Nn8op T0 n8 VDD VDD pmos_rvt l=21n nfin=1
Nn8on T0 n8 VSS VSS nmos_rvt l=21n nfin=1

* clear
* a pulse from about 90 ps after FREF, after the capture flops' hold time, held on while RSTN is low.
* l=84n and the capacitor on fd set the delay, the capacitor on fq the width. The enables fall one gate
* before the stages clear, so no stack still on from the held code fights the clear
Nd1p fd FREF VDD VDD pmos_rvt l=84n nfin=1
Nd1n fd FREF VSS VSS nmos_rvt l=84n nfin=1
Nd2p0 fp fd VDD VDD pmos_rvt l=21n nfin=1
Nd2p1 fp RSTN VDD VDD pmos_rvt l=21n nfin=1
Nd2n0 fp fd fps VSS nmos_rvt l=21n nfin=1
Nd2n1 fps RSTN VSS VSS nmos_rvt l=21n nfin=1
Nd3p0 fq fp VDD VDD pmos_rvt l=42n nfin=1
Nd3p1 fq RSTN VDD VDD pmos_rvt l=42n nfin=1
Nd3n0 fq fp fqs VSS nmos_rvt l=42n nfin=1
Nd3n1 fqs RSTN VSS VSS nmos_rvt l=42n nfin=1
Nd4p0 clrb fp VDD VDD pmos_rvt l=21n nfin=2
Nd4p1 clrb fq VDD VDD pmos_rvt l=21n nfin=2
Nd4n0 clrb fp cls VSS nmos_rvt l=21n nfin=2
Nd4n1 cls fq VSS VSS nmos_rvt l=21n nfin=2
Nd5p clr clrb VDD VDD pmos_rvt l=21n nfin=2
Nd5n clr clrb VSS VSS nmos_rvt l=21n nfin=2
Nd6p clrd clr VDD VDD pmos_rvt l=21n nfin=2
Nd6n clrd clr VSS VSS nmos_rvt l=21n nfin=2
Cfd fd VSS {2f*cap_scale}
Cfq fq VSS {3f*cap_scale}

* range
* the last stage of either line set
Nrp0 RANGE xn8 VDD VDD pmos_rvt l=21n nfin=1
Nrp1 RANGE xp8 VDD VDD pmos_rvt l=21n nfin=1
Nrn0 RANGE xn8 rs VSS nmos_rvt l=21n nfin=1
Nrn1 rs xp8 VSS VSS nmos_rvt l=21n nfin=1

* done
* both strobes set, so one comparator edge alone leaves it low. The gate at l=63n holds DONE back
* about 20 ps, so that a stage that caught its input at the threshold has mostly settled by then; 2 fins
* for the TAU reset and the logic
Nap0 db sp VDD VDD pmos_rvt l=63n nfin=1
Nap1 db sn VDD VDD pmos_rvt l=63n nfin=1
Nan0 db sp ds VSS nmos_rvt l=63n nfin=1
Nan1 ds sn VSS VSS nmos_rvt l=63n nfin=1
Nbp DONE db VDD VDD pmos_rvt l=21n nfin=2
Nbn DONE db VSS VSS nmos_rvt l=21n nfin=2

* wire load
Cwstart start VSS {wire_cap}
Cwstop stop VSS {wire_cap}
Cwxsp xsp VSS {wire_cap}
Cwsp sp VSS {wire_cap}
Cwxsn xsn VSS {wire_cap}
Cwsn sn VSS {wire_cap}
Cwenn enn VSS {wire_cap}
Cwennw ennw VSS {wire_cap}
Cwenp enp VSS {wire_cap}
Cwenpw enpw VSS {wire_cap}
Cwmp1 mp1 VSS {wire_cap}
Cwxp1 xp1 VSS {wire_cap}
Cwp1 p1 VSS {wire_cap}
Cwmp2 mp2 VSS {wire_cap}
Cwxp2 xp2 VSS {wire_cap}
Cwp2 p2 VSS {wire_cap}
Cwmp3 mp3 VSS {wire_cap}
Cwxp3 xp3 VSS {wire_cap}
Cwp3 p3 VSS {wire_cap}
Cwmp4 mp4 VSS {wire_cap}
Cwxp4 xp4 VSS {wire_cap}
Cwp4 p4 VSS {wire_cap}
Cwmp5 mp5 VSS {wire_cap}
Cwxp5 xp5 VSS {wire_cap}
Cwp5 p5 VSS {wire_cap}
Cwmp6 mp6 VSS {wire_cap}
Cwxp6 xp6 VSS {wire_cap}
Cwp6 p6 VSS {wire_cap}
Cwmp7 mp7 VSS {wire_cap}
Cwxp7 xp7 VSS {wire_cap}
Cwp7 p7 VSS {wire_cap}
Cwmp8 mp8 VSS {wire_cap}
Cwxp8 xp8 VSS {wire_cap}
Cwp8 p8 VSS {wire_cap}
Cwmn1 mn1 VSS {wire_cap}
Cwxn1 xn1 VSS {wire_cap}
Cwn1 n1 VSS {wire_cap}
Cwmn2 mn2 VSS {wire_cap}
Cwxn2 xn2 VSS {wire_cap}
Cwn2 n2 VSS {wire_cap}
Cwmn3 mn3 VSS {wire_cap}
Cwxn3 xn3 VSS {wire_cap}
Cwn3 n3 VSS {wire_cap}
Cwmn4 mn4 VSS {wire_cap}
Cwxn4 xn4 VSS {wire_cap}
Cwn4 n4 VSS {wire_cap}
Cwmn5 mn5 VSS {wire_cap}
Cwxn5 xn5 VSS {wire_cap}
Cwn5 n5 VSS {wire_cap}
Cwmn6 mn6 VSS {wire_cap}
Cwxn6 xn6 VSS {wire_cap}
Cwn6 n6 VSS {wire_cap}
Cwmn7 mn7 VSS {wire_cap}
Cwxn7 xn7 VSS {wire_cap}
Cwn7 n7 VSS {wire_cap}
Cwmn8 mn8 VSS {wire_cap}
Cwxn8 xn8 VSS {wire_cap}
Cwn8 n8 VSS {wire_cap}
Cwfd fd VSS {wire_cap}
Cwfp fp VSS {wire_cap}
Cwfps fps VSS {wire_cap}
Cwfq fq VSS {wire_cap}
Cwfqs fqs VSS {wire_cap}
Cwclrb clrb VSS {wire_cap}
Cwcls cls VSS {wire_cap}
Cwclr clr VSS {wire_cap}
Cwclrd clrd VSS {wire_cap}
Cwrs rs VSS {wire_cap}
Cwdb db VSS {wire_cap}
Cwds ds VSS {wire_cap}
.ends tdc
