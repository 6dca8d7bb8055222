TAU unit nodes change the register capacitance
==============================================

What failed
-----------
The amplify time constant was 6% above RU C0, and it depended on which units were selected.
The time constants at RT = 8, 3 and 1 were not in the ratio 8 : 3 : 1.

Cause
-----
A deselected unit keeps its resistor on VC. The node between the resistor and its switch follows VC
with a lag of RU times its capacitance, so it adds to C0 during a long pulse. A selected unit's node
is held near VSS and adds nothing. The first layout put a static select switch under the discharge
switch and a half-size dummy on the resistor side, which gave about 1 fF per unit.

A second layout had one 24-fin switch per unit, driven by its own inverter whose supply is the unit
select line, and no dummy on the resistor side. About 0.5 fF per unit remained, which showed as an
error of the form NR (8 - NR) over the coarse segments, about 0.9% of T_CKV between NR = 0 and
NR = 4 before the snapshot at 4 GHz tt.

Fix
---
The units of one select line share one switch and one driver, so the register has four unit nodes
(1, 2, 4 and 1 units). Every unit node carries the same load to VC as it carries to VSS: a dummy NMOS
with its gate on the unit node and its source and drain on VC matches the switch and gb overlaps, and
a wire run beside VC matches the node's own wire. A deselected node, which follows VC, and a selected
node, which sits at VSS, then load VC alike. The static time constants at RT = 1 to 8 are within
0.1% of 8 : NR at tt and ff. At ss (125 C) RT = 1 is 1.6% slow, and the error falls as 1/NR, as a
constant current into VC would make it. The turn-off charge of the switches gave a second error of
the same form, see tau-turn-off-charge.rst.
