.subckt counter VDD VSS CKV CKR COUNT0 COUNT1 COUNT2 COUNT3 COUNT4 COUNT5 COUNT6 COUNT7
* CKV input
* nfin=2 keeps the load on CKV small, nfin=3 drives the bit-0 toggle
Ni1p ckvb CKV VDD VDD pmos_rvt l=21n nfin=2
Ni1n ckvb CKV VSS VSS nmos_rvt l=21n nfin=2
Ni2p ckv ckvb VDD VDD pmos_rvt l=21n nfin=3
Ni2n ckv ckvb VSS VSS nmos_rvt l=21n nfin=3

* bits 0 and 1, tspc toggles
* nfin=2 on bit 0 to toggle at 8 GHz at ff; the dynamic nodes are refreshed at least every 0.7 ns
Nb0a b0a q0 VDD VDD pmos_rvt l=21n nfin=2
Nb0b b0x ckv b0a VDD pmos_rvt l=21n nfin=2
Nb0c b0x q0 VSS VSS nmos_rvt l=21n nfin=2
Nb0d b0y ckv VDD VDD pmos_rvt l=21n nfin=2
Nb0e b0y b0x b0b VSS nmos_rvt l=21n nfin=2
Nb0f b0b ckv VSS VSS nmos_rvt l=21n nfin=2
Nb0g q0 b0y VDD VDD pmos_rvt l=21n nfin=2
Nb0h q0 ckv b0c VSS nmos_rvt l=21n nfin=2
Nb0i b0c b0y VSS VSS nmos_rvt l=21n nfin=2
Nb0op q0b q0 VDD VDD pmos_rvt l=21n nfin=2
Nb0on q0b q0 VSS VSS nmos_rvt l=21n nfin=2
Nb1a b1a q1 VDD VDD pmos_rvt l=21n nfin=1
Nb1b b1x q0b b1a VDD pmos_rvt l=21n nfin=1
Nb1c b1x q1 VSS VSS nmos_rvt l=21n nfin=1
Nb1d b1y q0b VDD VDD pmos_rvt l=21n nfin=1
Nb1e b1y b1x b1b VSS nmos_rvt l=21n nfin=1
Nb1f b1b q0b VSS VSS nmos_rvt l=21n nfin=1
Nb1g q1 b1y VDD VDD pmos_rvt l=21n nfin=1
Nb1h q1 q0b b1c VSS nmos_rvt l=21n nfin=1
Nb1i b1c b1y VSS VSS nmos_rvt l=21n nfin=1
Nb1op q1b q1 VDD VDD pmos_rvt l=21n nfin=1
Nb1on q1b q1 VSS VSS nmos_rvt l=21n nfin=1

* bits 2 to 7, static toggles
* static because bit 7 holds its state for up to 21 ns at 3 GHz
Nb2an b2sf q1 b2m1 VSS nmos_rvt l=21n nfin=1
Nb2ap b2sf q1b b2m1 VDD pmos_rvt l=21n nfin=1
Nb2bp b2m2 b2m1 VDD VDD pmos_rvt l=21n nfin=1
Nb2bn b2m2 b2m1 VSS VSS nmos_rvt l=21n nfin=1
Nb2cp b2mf b2m2 VDD VDD pmos_rvt l=21n nfin=1
Nb2cn b2mf b2m2 VSS VSS nmos_rvt l=21n nfin=1
Nb2dn b2mf q1b b2m1 VSS nmos_rvt l=21n nfin=1
Nb2dp b2mf q1 b2m1 VDD pmos_rvt l=21n nfin=1
Nb2en b2m2 q1b b2s1 VSS nmos_rvt l=21n nfin=1
Nb2ep b2m2 q1 b2s1 VDD pmos_rvt l=21n nfin=1
Nb2fp b2s2 b2s1 VDD VDD pmos_rvt l=21n nfin=1
Nb2fn b2s2 b2s1 VSS VSS nmos_rvt l=21n nfin=1
Nb2gp b2sf b2s2 VDD VDD pmos_rvt l=21n nfin=1
Nb2gn b2sf b2s2 VSS VSS nmos_rvt l=21n nfin=1
Nb2hn b2sf q1 b2s1 VSS nmos_rvt l=21n nfin=1
Nb2hp b2sf q1b b2s1 VDD pmos_rvt l=21n nfin=1
Nb3an b3sf b2s2 b3m1 VSS nmos_rvt l=21n nfin=1
Nb3ap b3sf b2sf b3m1 VDD pmos_rvt l=21n nfin=1
Nb3bp b3m2 b3m1 VDD VDD pmos_rvt l=21n nfin=1
Nb3bn b3m2 b3m1 VSS VSS nmos_rvt l=21n nfin=1
Nb3cp b3mf b3m2 VDD VDD pmos_rvt l=21n nfin=1
Nb3cn b3mf b3m2 VSS VSS nmos_rvt l=21n nfin=1
Nb3dn b3mf b2sf b3m1 VSS nmos_rvt l=21n nfin=1
Nb3dp b3mf b2s2 b3m1 VDD pmos_rvt l=21n nfin=1
Nb3en b3m2 b2sf b3s1 VSS nmos_rvt l=21n nfin=1
Nb3ep b3m2 b2s2 b3s1 VDD pmos_rvt l=21n nfin=1
Nb3fp b3s2 b3s1 VDD VDD pmos_rvt l=21n nfin=1
Nb3fn b3s2 b3s1 VSS VSS nmos_rvt l=21n nfin=1
Nb3gp b3sf b3s2 VDD VDD pmos_rvt l=21n nfin=1
Nb3gn b3sf b3s2 VSS VSS nmos_rvt l=21n nfin=1
Nb3hn b3sf b2s2 b3s1 VSS nmos_rvt l=21n nfin=1
Nb3hp b3sf b2sf b3s1 VDD pmos_rvt l=21n nfin=1
Nb4an b4sf b3s2 b4m1 VSS nmos_rvt l=21n nfin=1
Nb4ap b4sf b3sf b4m1 VDD pmos_rvt l=21n nfin=1
Nb4bp b4m2 b4m1 VDD VDD pmos_rvt l=21n nfin=1
Nb4bn b4m2 b4m1 VSS VSS nmos_rvt l=21n nfin=1
Nb4cp b4mf b4m2 VDD VDD pmos_rvt l=21n nfin=1
Nb4cn b4mf b4m2 VSS VSS nmos_rvt l=21n nfin=1
Nb4dn b4mf b3sf b4m1 VSS nmos_rvt l=21n nfin=1
Nb4dp b4mf b3s2 b4m1 VDD pmos_rvt l=21n nfin=1
Nb4en b4m2 b3sf b4s1 VSS nmos_rvt l=21n nfin=1
Nb4ep b4m2 b3s2 b4s1 VDD pmos_rvt l=21n nfin=1
Nb4fp b4s2 b4s1 VDD VDD pmos_rvt l=21n nfin=1
Nb4fn b4s2 b4s1 VSS VSS nmos_rvt l=21n nfin=1
Nb4gp b4sf b4s2 VDD VDD pmos_rvt l=21n nfin=1
Nb4gn b4sf b4s2 VSS VSS nmos_rvt l=21n nfin=1
Nb4hn b4sf b3s2 b4s1 VSS nmos_rvt l=21n nfin=1
Nb4hp b4sf b3sf b4s1 VDD pmos_rvt l=21n nfin=1
Nb5an b5sf b4s2 b5m1 VSS nmos_rvt l=21n nfin=1
Nb5ap b5sf b4sf b5m1 VDD pmos_rvt l=21n nfin=1
Nb5bp b5m2 b5m1 VDD VDD pmos_rvt l=21n nfin=1
Nb5bn b5m2 b5m1 VSS VSS nmos_rvt l=21n nfin=1
Nb5cp b5mf b5m2 VDD VDD pmos_rvt l=21n nfin=1
Nb5cn b5mf b5m2 VSS VSS nmos_rvt l=21n nfin=1
Nb5dn b5mf b4sf b5m1 VSS nmos_rvt l=21n nfin=1
Nb5dp b5mf b4s2 b5m1 VDD pmos_rvt l=21n nfin=1
Nb5en b5m2 b4sf b5s1 VSS nmos_rvt l=21n nfin=1
Nb5ep b5m2 b4s2 b5s1 VDD pmos_rvt l=21n nfin=1
Nb5fp b5s2 b5s1 VDD VDD pmos_rvt l=21n nfin=1
Nb5fn b5s2 b5s1 VSS VSS nmos_rvt l=21n nfin=1
Nb5gp b5sf b5s2 VDD VDD pmos_rvt l=21n nfin=1
Nb5gn b5sf b5s2 VSS VSS nmos_rvt l=21n nfin=1
Nb5hn b5sf b4s2 b5s1 VSS nmos_rvt l=21n nfin=1
Nb5hp b5sf b4sf b5s1 VDD pmos_rvt l=21n nfin=1
Nb6an b6sf b5s2 b6m1 VSS nmos_rvt l=21n nfin=1
Nb6ap b6sf b5sf b6m1 VDD pmos_rvt l=21n nfin=1
Nb6bp b6m2 b6m1 VDD VDD pmos_rvt l=21n nfin=1
Nb6bn b6m2 b6m1 VSS VSS nmos_rvt l=21n nfin=1
Nb6cp b6mf b6m2 VDD VDD pmos_rvt l=21n nfin=1
Nb6cn b6mf b6m2 VSS VSS nmos_rvt l=21n nfin=1
Nb6dn b6mf b5sf b6m1 VSS nmos_rvt l=21n nfin=1
Nb6dp b6mf b5s2 b6m1 VDD pmos_rvt l=21n nfin=1
Nb6en b6m2 b5sf b6s1 VSS nmos_rvt l=21n nfin=1
Nb6ep b6m2 b5s2 b6s1 VDD pmos_rvt l=21n nfin=1
Nb6fp b6s2 b6s1 VDD VDD pmos_rvt l=21n nfin=1
Nb6fn b6s2 b6s1 VSS VSS nmos_rvt l=21n nfin=1
Nb6gp b6sf b6s2 VDD VDD pmos_rvt l=21n nfin=1
Nb6gn b6sf b6s2 VSS VSS nmos_rvt l=21n nfin=1
Nb6hn b6sf b5s2 b6s1 VSS nmos_rvt l=21n nfin=1
Nb6hp b6sf b5sf b6s1 VDD pmos_rvt l=21n nfin=1
Nb7an b7sf b6s2 b7m1 VSS nmos_rvt l=21n nfin=1
Nb7ap b7sf b6sf b7m1 VDD pmos_rvt l=21n nfin=1
Nb7bp b7m2 b7m1 VDD VDD pmos_rvt l=21n nfin=1
Nb7bn b7m2 b7m1 VSS VSS nmos_rvt l=21n nfin=1
Nb7cp b7mf b7m2 VDD VDD pmos_rvt l=21n nfin=1
Nb7cn b7mf b7m2 VSS VSS nmos_rvt l=21n nfin=1
Nb7dn b7mf b6sf b7m1 VSS nmos_rvt l=21n nfin=1
Nb7dp b7mf b6s2 b7m1 VDD pmos_rvt l=21n nfin=1
Nb7en b7m2 b6sf b7s1 VSS nmos_rvt l=21n nfin=1
Nb7ep b7m2 b6s2 b7s1 VDD pmos_rvt l=21n nfin=1
Nb7fp b7s2 b7s1 VDD VDD pmos_rvt l=21n nfin=1
Nb7fn b7s2 b7s1 VSS VSS nmos_rvt l=21n nfin=1
Nb7gp b7sf b7s2 VDD VDD pmos_rvt l=21n nfin=1
Nb7gn b7sf b7s2 VSS VSS nmos_rvt l=21n nfin=1
Nb7hn b7sf b6s2 b7s1 VSS nmos_rvt l=21n nfin=1
Nb7hp b7sf b6sf b7s1 VDD pmos_rvt l=21n nfin=1

* strobe
* CKR leaves refbuf just after a CKV rising edge, which is also when the count ripples, so it is taken
* again on the next CKV falling edge. Each latch strobe is then delayed like the ripple up to its bit, so
* every bit is latched half a CKV period away from its own changes, and COUNT stays frozen from the
* strobe's fall until half a CKV period after the next CKR rising edge. Minimum-size flop, nfin=2 drivers.
Nra ra CKR VDD VDD pmos_rvt l=21n nfin=1
Nrb rx ckvb ra VDD pmos_rvt l=21n nfin=1
Nrc rx CKR VSS VSS nmos_rvt l=21n nfin=1
Nrd ry ckvb VDD VDD pmos_rvt l=21n nfin=1
Nre ry rx rb VSS nmos_rvt l=21n nfin=1
Nrf rb ckvb VSS VSS nmos_rvt l=21n nfin=1
Nrg rqn ry VDD VDD pmos_rvt l=21n nfin=1
Nrh rqn ckvb rc VSS nmos_rvt l=21n nfin=1
Nri rc ry VSS VSS nmos_rvt l=21n nfin=1
Nr1p s0 rqn VDD VDD pmos_rvt l=21n nfin=2
Nr1n s0 rqn VSS VSS nmos_rvt l=21n nfin=2
Nr2p s0b s0 VDD VDD pmos_rvt l=21n nfin=2
Nr2n s0b s0 VSS VSS nmos_rvt l=21n nfin=2

* strobe delay per bit, about one toggle delay a step
Nh1ap s1b s0 VDD VDD pmos_rvt l=21n nfin=1
Nh1an s1b s0 VSS VSS nmos_rvt l=21n nfin=1
Nh1bp s1 s1b VDD VDD pmos_rvt l=21n nfin=2
Nh1bn s1 s1b VSS VSS nmos_rvt l=21n nfin=2
Nh2ap s2b s1 VDD VDD pmos_rvt l=21n nfin=1
Nh2an s2b s1 VSS VSS nmos_rvt l=21n nfin=1
Nh2bp s2 s2b VDD VDD pmos_rvt l=21n nfin=2
Nh2bn s2 s2b VSS VSS nmos_rvt l=21n nfin=2
Nh3ap s3b s2 VDD VDD pmos_rvt l=21n nfin=1
Nh3an s3b s2 VSS VSS nmos_rvt l=21n nfin=1
Nh3bp s3 s3b VDD VDD pmos_rvt l=21n nfin=2
Nh3bn s3 s3b VSS VSS nmos_rvt l=21n nfin=2
Nh4ap s4b s3 VDD VDD pmos_rvt l=21n nfin=1
Nh4an s4b s3 VSS VSS nmos_rvt l=21n nfin=1
Nh4bp s4 s4b VDD VDD pmos_rvt l=21n nfin=2
Nh4bn s4 s4b VSS VSS nmos_rvt l=21n nfin=2
Nh5ap s5b s4 VDD VDD pmos_rvt l=21n nfin=1
Nh5an s5b s4 VSS VSS nmos_rvt l=21n nfin=1
Nh5bp s5 s5b VDD VDD pmos_rvt l=21n nfin=2
Nh5bn s5 s5b VSS VSS nmos_rvt l=21n nfin=2
Nh6ap s6b s5 VDD VDD pmos_rvt l=21n nfin=1
Nh6an s6b s5 VSS VSS nmos_rvt l=21n nfin=1
Nh6bp s6 s6b VDD VDD pmos_rvt l=21n nfin=2
Nh6bn s6 s6b VSS VSS nmos_rvt l=21n nfin=2
Nh7ap s7b s6 VDD VDD pmos_rvt l=21n nfin=1
Nh7an s7b s6 VSS VSS nmos_rvt l=21n nfin=1
Nh7bp s7 s7b VDD VDD pmos_rvt l=21n nfin=2
Nh7bn s7 s7b VSS VSS nmos_rvt l=21n nfin=2

* count latches, open while the strobe is high, nfin=2 drives COUNT
Nl0an q0b s0 l01 VSS nmos_rvt l=21n nfin=1
Nl0ap q0b s0b l01 VDD pmos_rvt l=21n nfin=1
Nl0bp COUNT0 l01 VDD VDD pmos_rvt l=21n nfin=2
Nl0bn COUNT0 l01 VSS VSS nmos_rvt l=21n nfin=2
Nl0cp l03 COUNT0 VDD VDD pmos_rvt l=21n nfin=1
Nl0cn l03 COUNT0 VSS VSS nmos_rvt l=21n nfin=1
Nl0dn l03 s0b l01 VSS nmos_rvt l=21n nfin=1
Nl0dp l03 s0 l01 VDD pmos_rvt l=21n nfin=1
Nl1an q1b s1 l11 VSS nmos_rvt l=21n nfin=1
Nl1ap q1b s1b l11 VDD pmos_rvt l=21n nfin=1
Nl1bp COUNT1 l11 VDD VDD pmos_rvt l=21n nfin=2
Nl1bn COUNT1 l11 VSS VSS nmos_rvt l=21n nfin=2
Nl1cp l13 COUNT1 VDD VDD pmos_rvt l=21n nfin=1
Nl1cn l13 COUNT1 VSS VSS nmos_rvt l=21n nfin=1
Nl1dn l13 s1b l11 VSS nmos_rvt l=21n nfin=1
Nl1dp l13 s1 l11 VDD pmos_rvt l=21n nfin=1
Nl2an b2sf s2 l21 VSS nmos_rvt l=21n nfin=1
Nl2ap b2sf s2b l21 VDD pmos_rvt l=21n nfin=1
Nl2bp COUNT2 l21 VDD VDD pmos_rvt l=21n nfin=2
Nl2bn COUNT2 l21 VSS VSS nmos_rvt l=21n nfin=2
Nl2cp l23 COUNT2 VDD VDD pmos_rvt l=21n nfin=1
Nl2cn l23 COUNT2 VSS VSS nmos_rvt l=21n nfin=1
Nl2dn l23 s2b l21 VSS nmos_rvt l=21n nfin=1
Nl2dp l23 s2 l21 VDD pmos_rvt l=21n nfin=1
Nl3an b3sf s3 l31 VSS nmos_rvt l=21n nfin=1
Nl3ap b3sf s3b l31 VDD pmos_rvt l=21n nfin=1
Nl3bp COUNT3 l31 VDD VDD pmos_rvt l=21n nfin=2
Nl3bn COUNT3 l31 VSS VSS nmos_rvt l=21n nfin=2
Nl3cp l33 COUNT3 VDD VDD pmos_rvt l=21n nfin=1
Nl3cn l33 COUNT3 VSS VSS nmos_rvt l=21n nfin=1
Nl3dn l33 s3b l31 VSS nmos_rvt l=21n nfin=1
Nl3dp l33 s3 l31 VDD pmos_rvt l=21n nfin=1
Nl4an b4sf s4 l41 VSS nmos_rvt l=21n nfin=1
Nl4ap b4sf s4b l41 VDD pmos_rvt l=21n nfin=1
Nl4bp COUNT4 l41 VDD VDD pmos_rvt l=21n nfin=2
Nl4bn COUNT4 l41 VSS VSS nmos_rvt l=21n nfin=2
Nl4cp l43 COUNT4 VDD VDD pmos_rvt l=21n nfin=1
Nl4cn l43 COUNT4 VSS VSS nmos_rvt l=21n nfin=1
Nl4dn l43 s4b l41 VSS nmos_rvt l=21n nfin=1
Nl4dp l43 s4 l41 VDD pmos_rvt l=21n nfin=1
Nl5an b5sf s5 l51 VSS nmos_rvt l=21n nfin=1
Nl5ap b5sf s5b l51 VDD pmos_rvt l=21n nfin=1
Nl5bp COUNT5 l51 VDD VDD pmos_rvt l=21n nfin=2
Nl5bn COUNT5 l51 VSS VSS nmos_rvt l=21n nfin=2
Nl5cp l53 COUNT5 VDD VDD pmos_rvt l=21n nfin=1
Nl5cn l53 COUNT5 VSS VSS nmos_rvt l=21n nfin=1
Nl5dn l53 s5b l51 VSS nmos_rvt l=21n nfin=1
Nl5dp l53 s5 l51 VDD pmos_rvt l=21n nfin=1
Nl6an b6sf s6 l61 VSS nmos_rvt l=21n nfin=1
Nl6ap b6sf s6b l61 VDD pmos_rvt l=21n nfin=1
Nl6bp COUNT6 l61 VDD VDD pmos_rvt l=21n nfin=2
Nl6bn COUNT6 l61 VSS VSS nmos_rvt l=21n nfin=2
Nl6cp l63 COUNT6 VDD VDD pmos_rvt l=21n nfin=1
Nl6cn l63 COUNT6 VSS VSS nmos_rvt l=21n nfin=1
Nl6dn l63 s6b l61 VSS nmos_rvt l=21n nfin=1
Nl6dp l63 s6 l61 VDD pmos_rvt l=21n nfin=1
Nl7an b7sf s7 l71 VSS nmos_rvt l=21n nfin=1
Nl7ap b7sf s7b l71 VDD pmos_rvt l=21n nfin=1
Nl7bp COUNT7 l71 VDD VDD pmos_rvt l=21n nfin=2
Nl7bn COUNT7 l71 VSS VSS nmos_rvt l=21n nfin=2
Nl7cp l73 COUNT7 VDD VDD pmos_rvt l=21n nfin=1
Nl7cn l73 COUNT7 VSS VSS nmos_rvt l=21n nfin=1
Nl7dn l73 s7b l71 VSS nmos_rvt l=21n nfin=1
Nl7dp l73 s7 l71 VDD pmos_rvt l=21n nfin=1

* wire load
Cwckvb ckvb VSS {wire_cap}
Cwckv ckv VSS {wire_cap}
Cwb0a b0a VSS {wire_cap}
Cwb0x b0x VSS {wire_cap}
Cwb0y b0y VSS {wire_cap}
Cwb0b b0b VSS {wire_cap}
Cwb0c b0c VSS {wire_cap}
Cwq0 q0 VSS {wire_cap}
Cwq0b q0b VSS {wire_cap}
Cwb1a b1a VSS {wire_cap}
Cwb1x b1x VSS {wire_cap}
Cwb1y b1y VSS {wire_cap}
Cwb1b b1b VSS {wire_cap}
Cwb1c b1c VSS {wire_cap}
Cwq1 q1 VSS {wire_cap}
Cwq1b q1b VSS {wire_cap}
Cwb2m2 b2m2 VSS {wire_cap}
Cwb2mf b2mf VSS {wire_cap}
Cwb2s2 b2s2 VSS {wire_cap}
Cwb2sf b2sf VSS {wire_cap}
Cwb2m1 b2m1 VSS {wire_cap}
Cwb2s1 b2s1 VSS {wire_cap}
Cwb3m2 b3m2 VSS {wire_cap}
Cwb3mf b3mf VSS {wire_cap}
Cwb3s2 b3s2 VSS {wire_cap}
Cwb3sf b3sf VSS {wire_cap}
Cwb3m1 b3m1 VSS {wire_cap}
Cwb3s1 b3s1 VSS {wire_cap}
Cwb4m2 b4m2 VSS {wire_cap}
Cwb4mf b4mf VSS {wire_cap}
Cwb4s2 b4s2 VSS {wire_cap}
Cwb4sf b4sf VSS {wire_cap}
Cwb4m1 b4m1 VSS {wire_cap}
Cwb4s1 b4s1 VSS {wire_cap}
Cwb5m2 b5m2 VSS {wire_cap}
Cwb5mf b5mf VSS {wire_cap}
Cwb5s2 b5s2 VSS {wire_cap}
Cwb5sf b5sf VSS {wire_cap}
Cwb5m1 b5m1 VSS {wire_cap}
Cwb5s1 b5s1 VSS {wire_cap}
Cwb6m2 b6m2 VSS {wire_cap}
Cwb6mf b6mf VSS {wire_cap}
Cwb6s2 b6s2 VSS {wire_cap}
Cwb6sf b6sf VSS {wire_cap}
Cwb6m1 b6m1 VSS {wire_cap}
Cwb6s1 b6s1 VSS {wire_cap}
Cwb7m2 b7m2 VSS {wire_cap}
Cwb7mf b7mf VSS {wire_cap}
Cwb7s2 b7s2 VSS {wire_cap}
Cwb7sf b7sf VSS {wire_cap}
Cwb7m1 b7m1 VSS {wire_cap}
Cwb7s1 b7s1 VSS {wire_cap}
Cwra ra VSS {wire_cap}
Cwrx rx VSS {wire_cap}
Cwry ry VSS {wire_cap}
Cwrb rb VSS {wire_cap}
Cwrc rc VSS {wire_cap}
Cwrqn rqn VSS {wire_cap}
Cws0 s0 VSS {wire_cap}
Cws0b s0b VSS {wire_cap}
Cws1b s1b VSS {wire_cap}
Cws1 s1 VSS {wire_cap}
Cws2b s2b VSS {wire_cap}
Cws2 s2 VSS {wire_cap}
Cws3b s3b VSS {wire_cap}
Cws3 s3 VSS {wire_cap}
Cws4b s4b VSS {wire_cap}
Cws4 s4 VSS {wire_cap}
Cws5b s5b VSS {wire_cap}
Cws5 s5 VSS {wire_cap}
Cws6b s6b VSS {wire_cap}
Cws6 s6 VSS {wire_cap}
Cws7b s7b VSS {wire_cap}
Cws7 s7 VSS {wire_cap}
Cwl03 l03 VSS {wire_cap}
Cwl01 l01 VSS {wire_cap}
Cwl13 l13 VSS {wire_cap}
Cwl11 l11 VSS {wire_cap}
Cwl23 l23 VSS {wire_cap}
Cwl21 l21 VSS {wire_cap}
Cwl33 l33 VSS {wire_cap}
Cwl31 l31 VSS {wire_cap}
Cwl43 l43 VSS {wire_cap}
Cwl41 l41 VSS {wire_cap}
Cwl53 l53 VSS {wire_cap}
Cwl51 l51 VSS {wire_cap}
Cwl63 l63 VSS {wire_cap}
Cwl61 l61 VSS {wire_cap}
Cwl73 l73 VSS {wire_cap}
Cwl71 l71 VSS {wire_cap}
.ends counter
