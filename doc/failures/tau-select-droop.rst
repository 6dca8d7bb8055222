TAU unit selects drooped at every turn-on
=========================================

What failed
-----------
In a four-point run at tt and 5.0 GHz on the nominal TAU, SEL2 fell from 0.70 V to 0.55 V, and SEL0 to
0.62 V, each time a register turned its units on, and recovered over about 60 ps. The trailing side of
a pair is on for only the PFD reset delay (about 65 ps), so its whole pulse ran at a reduced gate
drive.

Cause
-----
The select lines are the supplies of the unit drivers. SEL2 came from a three-high PMOS stack of 16 fins
that fed 24 fins of driver PMOS in the two registers, and the decode gates in front of the selects
were 1-fin.

Fix
---
Each select pull-up is sized to the driver PMOS that it feeds (12 fins for SEL0, two-high 32 for SEL1,
three-high 64 for SEL2, two-high 16 for SEL3), and the decode gates that drive them are 4 to 8 fins.
The same run then gave minima of 0.64 V on SEL2 and 0.67 V on SEL0.

The run was made because pair 3 read larger than its width difference when NR selected the SEL2 units:
ln(V_N/V_P) across pair 3 was 3% above pair 2 at NR = 3, 13% above 7/3 of it at NR = 7 and 21% above
4/3 of it at NR = 4. With the larger selects it was 3% and 13% again at NR = 3 and 7, so its cause lies
elsewhere and is still open.
