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

Fix
---
One 24-fin switch per unit, driven by its own inverter whose supply is the unit select line, and no
dummy on the resistor side. About 0.5 fF per unit remains, which shows as an error of the form
NR (8 - NR) over the coarse segments, about 0.9% of T_CKV between NR = 0 and NR = 4 before the
snapshot at 4 GHz tt. It is not removed yet.
