TAU lead-in window across corners
=================================

What failed
-----------
After the fixes in tau-first-cycle, the window of LEAD codes that gives neither EARLY nor LATE was read
from release decks at 4.0 GHz, two cycles at each LEAD (``python3 -m nutap.tau_leaves release --leads``,
ff at a 1 ps step). It does not lie inside 8 to 56 at every corner, and it is narrower than 6 codes at
most of them.

+--------+------------------+----------------------+------------------------------------------+
| corner | phi              | window (LEAD)        | first firing per LEAD step               |
+========+==================+======================+==========================================+
| tt     | 1/1024           | 27 to 31             | 150 ps near LATE, 60 ps near EARLY       |
+--------+------------------+----------------------+------------------------------------------+
| tt     | 0.876            | 13 to 21             | 130 ps near LATE, 25 to 40 ps near EARLY |
+--------+------------------+----------------------+------------------------------------------+
| ss     | 1/1024           | 42 to 44             | 50 to 100 ps                             |
+--------+------------------+----------------------+------------------------------------------+
| ss     | 0.876            | 28 to 35             | 20 to 40 ps, 160 ps near LATE            |
+--------+------------------+----------------------+------------------------------------------+
| ff     | 1/1024           | 2 to 4               | 115 ps near LATE, 20 ps near EARLY       |
+--------+------------------+----------------------+------------------------------------------+
| ff     | 0.876            | none, EARLY at 0     |                                          |
+--------+------------------+----------------------+------------------------------------------+

Edges between the codes that were run are interpolated from the firing time after AMP. At ss with phi
near 0, LEAD 42 fired 1.60 ns after FREF and the next cycle's pulse pairs ran past FREF, so only LEAD 43
and 44 convert cycle after cycle. At 3.0 GHz and phi = 1/1024 the window is 19 to 24 at tt, and at ss
every second cycle was lost at each LEAD from 31 to 43, because even the EARLY cycles fired 1.44 ns
after FREF, later than the next pulse pairs allow.

Cause
-----
The pulse pairs and the snapshot last a fixed number of CKV periods, so the share of ln(VDD/V_th) that
they use grows as the register's time constant shrinks: before the lead-in it was 0.36 at tt, 0.50 at ff
and about 0.28 at ss. The lead-in ramp is built of passives like the registers, so it cannot follow that
spread, and LEAD has to cover it as well as the spread over phi. Near the windows the lead-in removed 0.50
at tt (LEAD 29) and 0.30 at ff (LEAD 0). The lead-in at ss is also long (AMP about 1.4 ns
after FREF at 4.0 GHz), which leaves no room for a late firing before the next pulse pairs.

Fix
---
A ramp that follows the transistors was tried first (release decks at phi = 1/1024, tt and ss; ff also for
the second form). With the ramp's PMOS at one fin and 84 nm long, and the fine ramp fed from the coarse
one, the LEAD capacitors loaded the coarse ramp, whose length then ran from 0.31 to 0.66 ns over LEAD at ss,
and the ss window fell from 43 to about 12 while tt moved only to about 19. With the two ramps apart, the
ss window sat 5 codes above tt, but ff fired inside the lead-in down to LEAD 8, about 30 codes below tt.
Transistors at ff are only about 10% faster against the passives than at tt, while the fixed pulse pairs
consume half as much again of ln(VDD/V_th), so no ramp of transistors and passives can follow that.

The coarse part now ends on the registers' own level. A detector built as a copy of the slicer watches the
mean of VC_P and VC_N through two 4 fF capacitors, is auto-zeroed in the reset with the slicers, and ends
LDC when the mean falls to 0.54 VDD. The fine part then runs for the LEAD ramp, fed from the detector's
output through 20 kOhm, with the LEAD capacitors halved (0.1025 fF to 3.28 fF) and the register's fine path
at RU/16, so that a step removes about 0.0017 of ln(VC). The coarse part ends at 0.453 VDD at tt and 0.461
VDD at ss, because the detector and LDC let VC fall on for about 40 ps. Release decks at 4.0 GHz
(``python3 -m nutap.tau_leaves release --circuits ... --leads``, schematic) gave:

+--------+--------------------+---------------------------------------------+
| corner | window (LEAD)      | note                                        |
+========+====================+=============================================+
| tt     | about 22 to 44     | 14 to 28 ps of first firing a code          |
+--------+--------------------+---------------------------------------------+
| ss     | about 46 to 53     | firings later than 1.55 ns after FREF cost  |
|        |                    | the next cycle, which sets the LATE side    |
+--------+--------------------+---------------------------------------------+
| ff     | about 6 to 13      | LATE side from the sweep below, EARLY side  |
|        |                    | from the firing time after AMP              |
+--------+--------------------+---------------------------------------------+

These edges are read from the firing time after AMP against the EARLY and LATE windows of
tau-output-near-amplify, and hold at phi = 1/1024. The nominal 16-point sweep at 4.0 GHz with LEAD fixed
(``python3 -m nutap.tau_leaves sweep --base N --slope 0 --segment 0``, seed 0, schematic) then gave:

+--------+------+-------------------------------------------+
| corner | LEAD | cycles flagged                            |
+========+======+===========================================+
| tt     | 33   | none of 16                                |
+--------+------+-------------------------------------------+
| ss     | 50   | none of 16                                |
+--------+------+-------------------------------------------+
| ff     | 6    | 6 of 16, all LATE, all at NR of 4 or more |
+--------+------+-------------------------------------------+
| ff     | 10   | 5 of 16, all LATE, all at NR of 4 or more |
+--------+------+-------------------------------------------+

The consumption before the lead-in no longer reaches the first firing, so the window holds over phi
(tau-lead-in-segment) and the LEAD feed-forward slope is 0. The detector adds 8 transistors, so the TAU
holds 408.

At ff the cycles at NR of 4 or more read LATE at both LEAD 6 and 10, so their flag barely follows LEAD. Their
firing times and the LATE node were not probed, and the cause is open. At ss the
lead-in still lasts about 0.45 ns, and AMP comes about 1.0 ns after FREF at 4.0 GHz, which leaves
only the 0.55 ns up to the cycle limit for the EARLY and LATE windows. At ff the detector's delay and the
fine part's gates weigh about 10% more against the passives than at tt, which puts the ff window lower.
