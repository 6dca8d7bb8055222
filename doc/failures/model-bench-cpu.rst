Model bench over its simulation budget
======================================

What failed
-----------

The model bench used 650 s of CPU at tt, 765 s at ss and 492 s at ff against its budget of 5 core-minutes a
corner. At tt the block simulations took 573 s, the noise budget 47 s and the real-number loop 30 s. At ff the
TAU transient stopped early, which is why that corner came out shorter.

Cause
-----

The TAU error table is one transient of 16 reference cycles (68 ns) on about 340 BSIM-CMG devices at a 2 ps
maximum step, about 8 s of CPU per simulated nanosecond. The dco tuning and the short TDC sweep add about 90 s.

Fix
---

None taken. A table of fewer points would miss the steps at the coarse-segment boundaries (up to 1% of T_CKV in
an earlier sweep at tt), which set the fractional spur, so the 16 points of the tau bench are kept and the
overrun is listed.
