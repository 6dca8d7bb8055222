TAU EARLY and LATE set outside their windows
============================================

What failed
-----------
LATE rose 0.17 ns after DONE in a cycle whose slicers had fired 0.2 ns after AMP. In the next version,
EARLY rose during the pre-discharge of the following cycle, 0.9 ns after the reset.

Cause
-----
LATE was first a dynamic node charged through three series PMOS (CMP_P, CMP_N and the 0.45 ns window).
The reset pulls both comparators low at once, while AMP and the window ramp follow about 0.1 ns
later, so the node charged after the cycle had ended.
The second version shared one node below the two windows. When AMP fell, both window ramps rose again
and connected the precharged EARLY node to the discharged LATE node, which pulled it below the
inverter threshold.

Fix
---
Both flags are precharged during the lead-in (AMP low in S5) and cleared by a slicer that fires while
AMP is high and the flag's own window is open. The comparators sit between each node and its window
device, so the nodes stay apart once the reset has pulled the comparators low, and only the AMP device
at the foot is shared.
