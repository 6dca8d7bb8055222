Band search ends in band 0 from the top band
============================================

What failed
-----------

Loop model at ss on the dco and TDC figures of the clean-clone run of 2c7abe3 (band step 16.27 ps, 4.0 GHz
in band 61), ideal TAU, no ring noise, cold starts with the bands where the dco's period steps put them: from
FCW 18.75 up, where the channel lies above band 63's mid-code, the band search ended in band 0 and the loop
never locked. The model bench's cases ``start19`` and ``start20`` show it.

Cause
-----

When the search's result is band 63, the band above it wraps to 0. No reading of band 0 exists, so its
distance stayed at its default of zero, and the nearer of the two was taken to be band 0.

Fix
---

The band above counts only when it was read, so band 63 is its own result. With it the same starts lock at
ss in 2.0 to 2.3 us (``start19`` 2.31 us, ``start20`` 2.02 us).
