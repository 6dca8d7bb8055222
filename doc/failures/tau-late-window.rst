TAU LATE blind to a lost reference cycle
========================================

What failed
-----------
In the release deck at ss, 3.0 GHz, phi = 1/1024 and LEAD 50 (``python3 -m nutap.tau_leaves release
--corner ss --frequency 3``, schematic), the first slicer fired 1.49 ns after FREF, 0.40 ns after AMP. The
reset after it ended 2.22 ns after FREF, the pulse pairs had not ended when the next FREF edge came, and that
edge restarted the reset. Every second cycle was lost, and neither EARLY nor LATE was set in any cycle, so
the LEAD servo had nothing to act on.

Cause
-----
LATE was the end of an rc window of about 0.45 ns after AMP at tt, which the passives stretch to about
0.65 ns at ss. A firing costs the next cycle when the convert time, the next reset and the next pulse pairs
no longer fit before the next FREF edge. The pairs and the wait for their first edge take about 6.3 T_CKV
after the reset, so that point lies about 2.6 ns before the next edge at 3.0 GHz and tt, and it moves with
the frequency and with the reset, not with the passives.

Fix
---
LATE is the inverse of ARMED, forced low while RSTN is low. ARMED rises only in S4 with FREF low, so at
the capturing edge LATE is high exactly when the next snapshot is not ready, whatever the corner and
frequency, and also when no slicer has fired. It stays low after the edge until the snapshot ends, at
least 0.375 T_CKV later. The old window, its rc and its dynamic node are removed.

EARLY keeps its rc window from AMP (Rwe 20 kOhm, Cwe 10.4 fF, which ends about where the two sections
ended before). The short output that it marks follows the amplify slope, which scales with the passives.
It now also covers a firing before AMP, because the AMP footer was dropped.

Release decks over LEAD at phi = 1/1024, one cycle a code from the highest down
(``python3 -m nutap.tau_leaves release --corner C --frequency F --leads ...``, schematic, with the first-cut
register and slicers), gave:

+---------------------+--------------+--------------+--------------+-----------------------------------+
| corner, frequency   | EARLY (LEAD) | no flag      | LATE (LEAD)  | first firing after FREF, kept /   |
|                     |              | (LEAD)       |              | costing the next cycle (ns)       |
+=====================+==============+==============+==============+===================================+
| tt, 3.0 GHz         | 40 and up    | 28 to 36     | 24 and down  | 1.145 / 1.259                     |
+---------------------+--------------+--------------+--------------+-----------------------------------+
| tt, 5.0 GHz         | 40 and up    | 0 to 32      | none         | 1.703 at LEAD 0, not costing      |
+---------------------+--------------+--------------+--------------+-----------------------------------+
| ss, 3.0 GHz         | 63           | none         | every code   | none / 1.199 at LEAD 63           |
+---------------------+--------------+--------------+--------------+-----------------------------------+
| ss, 5.0 GHz         | 56 and up    | 42 to 50     | 38 and down  | 1.657 / 1.880                     |
+---------------------+--------------+--------------+--------------+-----------------------------------+
| ff, 5.0 GHz         | 20 and up    | 0 to 16      | none         | 0.775 at LEAD 0, not costing      |
+---------------------+--------------+--------------+--------------+-----------------------------------+

With the register scaled eight times and the resized slicers (tt, 4.0 GHz, LEAD 48, 32, 16 and 0), LEAD 48
fired 1.323 ns after FREF without a flag and kept the next cycle, and LEAD 32 fired 1.723 ns after FREF,
cost the next cycle and was LATE, as was LEAD 0.

In every cycle of these runs LATE was set exactly when the next cycle was lost, with one exception at ss and
5.0 GHz: at LEAD 38 the next snapshot was armed 23 ps before the capturing edge, the next cycle converted,
and LATE was still high 10 ps before the edge. A firing that close to the limit is read as LATE. EARLY ended
between 0.15 and 0.19 ns after AMP at tt, 0.18 and 0.33 ns at ss and 0.08 and 0.11 ns at ff. PULSE_F
pulsed 3 to 6 times a cycle, against 12 to 20 before.

Still open: at ss and 3.0 GHz every cycle costs the next. Even at LEAD 63, with the first firing 1.199 ns
after FREF and 0.06 ns after AMP, the pulse pairs that follow the 0.47 ns reset have not ended at the next
FREF edge, so the cycle (lead-in, reset and about 6.3 T_CKV of pairs) does not fit there. At ff and 3.0 GHz an earlier version of the control fired 0.94 ns after AMP at LEAD 40 and
later at lower codes, and every cycle was LATE: VC is within about 30 mV of the detector's level after the
snapshot, so the coarse lead-in ends at once. ss with passives at -20% was run at LEAD 20 only.
