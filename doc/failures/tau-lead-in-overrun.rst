TAU slicers fired inside the lead-in
====================================

What failed
-----------
With the first sizing of the reworked control, both slicers fired 0.17 ns into the lead-in at LEAD 32
(tt, 5.0 GHz, nominal TAU), so AMP never rose, every cycle ended without an amplify phase and EARLY
and LATE were never evaluated.

Cause
-----
The coarse lead-in ramp (20 kOhm, 4 fF) held LDC for 0.23 ns. The coarse and fine parts together
discharge both registers at five times the snapshot rate, so that one ramp alone burnt about 1.1 ns
of snapshot headroom, more than the 0.55 ns that the register had left after the snapshot.

Fix
---
The coarse part is set by one rc section of 22 kOhm and 2 fF, about 0.11 ns at tt, and the fine
part ends at the second section, where LEAD switches binary capacitors from 0.108 fF to 3.45 fF.
At tt and phi = 1/1024 a LEAD step then adds about 5 ps of fine lead-in and moves the first firing by
about 44 ps at 5.0 GHz. The first slicer fired 0.94 ns after AMP at LEAD 24 and 52 ps after it at
LEAD 44, and 0.18 ns after it at LEAD 10 and 3.0 GHz.
