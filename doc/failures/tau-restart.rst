TAU restart on an early FREF edge
=================================

What failed
-----------
An FREF edge that came during the pre-discharge did not restart the reset, and the next snapshot
captured half a pair.

Cause
-----
The FREF pulse (about 20 ps) drove the reset stretcher directly and could not pull its node below
the inverter threshold.

Fix
---
The early FREF sets a latch that holds the request until the reset has started.
