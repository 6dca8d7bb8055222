TAU slicer auto-zero
====================

What failed
-----------
The first auto-zeroed slicers left an offset of up to 12 ps (referred to the TAU input) over eight
mismatch seeds at tt, and 14 ps at ss. In the first version CMP stayed above VDD/2 for about 100 ps
after AZ rose.

Cause
-----
The stored threshold is only as good as the first stage's settling within AZ and the charge left on
x when AZ falls. Stages at twice the minimum length settled too slowly, and a weaker azb driver or a
4-fin switch made the offset worse. Raising AZ 50 ps after PREN fell let VC rise before the switch
closed, but CMP then fell before AZ and the offset grew. At ss the low-threshold switches leaked x
and x2 away at 125 C during the 2 to 3 ns between AZ and the crossing, each slicer at its own rate.

The output inverter is supplied from azb. With its input at the second stage's own threshold during
AZ, its NMOS pulled CMP down only weakly.

Fix
---
Both switches are regular-threshold devices, 16 fins on x and 4 fins on x2. AZ rises with PREN and
lasts 0.2 ns in these runs. The second stage is skewed (4-fin PMOS, 1-fin NMOS) so that its threshold
during AZ turns the 4-fin output NMOS on, and CMP is below VDD/2 within 0.1 ns of AZ rising. The
offset over eight seeds (RU = 125k) is within 3.2 ps at tt, 6.3 ps at ff and 10.1 ps at ss, so ss
is not yet within a few ps.
