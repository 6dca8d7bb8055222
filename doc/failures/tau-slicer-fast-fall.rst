TAU slicer pulse on a fast fall
===============================

What failed
-----------
At ss, with VC falling at about 2 V/ns from VDD to 0.41 VDD and then held, about 10 mV above the
threshold, the scaled slicer raised CMP for about 50 ps at the end of the fall and fired again at
the threshold later. The same bench at tt gave one clean firing. The slicer deck does not show it,
because its pre-discharge stops 8% above the threshold at the RT = 8 slope (about 0.1 V/ns).

Cause
-----
Not established. A likely one is that on a fast fall the first stage lags x by more than the
margin left above the threshold, so o1 passes the second stage's stored level for a moment. The
fall used is steeper than any the TAU applies near its threshold.

Fix
---
Open. The slicer deck should end a pre-discharge at the lead-in's slope within 2% of the threshold
to show whether the TAU's own slopes produce the pulse, and EARLY must catch any that do.
