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
Not fixed. A lead-in whose fixed part ends on the registers' own level, or whose ramp current follows
the transistors, would remove more at ss and less at ff. A first try of the second kind, the ramp's
PMOS at one fin and Rlc at 16k, moved the ss window at phi = 1/1024 down to about 33 to 39 and widened
the ff one to about 2 to 10, with tt at about 25 to 31; it is not in the netlist. Halving the LEAD
capacitors would give 6-code windows only once the corners line up within a few codes, and the lead-in
at ss must also get shorter for the window there to convert cycle after cycle.
