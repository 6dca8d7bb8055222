TAU switch turn-off charge
==========================

What failed
-----------
With the unit-node load balanced, the static time constants at RT = 1 to 8 were within 0.05% of
8 : NR, yet the pulse pairs of the unit-node sweep still gave an error of the form NR (8 - NR),
0.54% of the pulse-width difference at NR = 4 (tt, python3 -m nutap.tau_leaves register, schematic).

Cause
-----
At the end of a pulse the switch gate falls through threshold while the unit node is already
floating, and the rest of the swing pulls a fixed charge from the node, which refills from VC. The
charge grows with the number of selected units, and the same charge moves the two registers by
different fractions because their VC differ at the pulse end by the pair's own result. Half the
switch width halved the error, and a longer pulse or a longer gap before the readout did not change
it.

Fix
---
Each select group has a node gb, pulled up by a resistor and pulled down by an NMOS on the switch gate,
so gb rises as the switch cuts off. A PMOS with its gate on gb and its source and drain on the unit
node returns the charge, 14 fins a unit. The dummy on VC grew by the same overlap. The sweep error fell
to about 0.1% at tt and 0.05% at ff. At ss (125 C) it is still 0.3 to 0.4%, because the returned
charge (a fixed overlap swing) and the pulled charge (a swing below threshold) do not track over
corners.
