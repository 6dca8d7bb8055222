TAU charge return sized without the unit-node ties
==================================================

What failed
-----------
The register was scaled 8 times for the noise (RU/8, C0 and every device x8), and each select group got a PMOS
that ties its unit node to VC while its switch is off. The gate of the ties has its own break-before-make drive.
The charge-return PMOS (Ncx) was scaled with the rest, to 128 fins a unit, 14 fins in the first cut plus the
tie's overlap. The register deck then gave a held error of the form NR (8 - NR), +0.21% at NR = 4 (tt). Before
the change it was about 0.1%.

Cause
-----
With the tie, a pulse takes the unit node's charge at the moment the tie cuts off and leaves its charge at
the moment the switch cuts off. Everything the gates do to the node between those moments (the tie's gate
rising, the switch gate's swing below threshold, gb) cancels over one cycle. In a deck with VC held by a
source at three levels and every unit selected, the charge drawn from VC over a whole SWD cycle fits
Q = a + b VC. Only the intercept a fails to cancel in ln(VC_N/VC_P). Without any Ncx it was +8.3 fC for
the eight units at tt (+6.7 at ss, +9.5 at ff). The 128 fins a unit gave -4.3 fC, so the first cut's
ratio of Ncx to the switch gave back about half as much again as the node loses. The tie's overlap did not
need any more Ncx. Its fixed charge is small next to that of the balance dummy and the junctions, whose
capacitances are not linear.

Fix
---
Ncx is 88 fins a unit. At 84 fins a unit the intercept was +0.41 fC at tt, +0.33 at ss and +0.29 at ff
(about 50 aC a unit). The dummy Ndm is 181 fins a unit. The intercepts come from a development deck that
is not kept in the project. The register deck's held residue at tt fell from 0.21% to 0.04%. The
register-pair deck's errors at tt are within 0.02% of T_CKV at 3.0 and 5.0 GHz, at both spacings.
