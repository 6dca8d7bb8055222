TAU snapshot one period late at ss and 5 GHz
============================================

What failed
-----------
At ss and 5 GHz with SELDLY set, the P side captured the CKV falling edge one period after the right one,
so the output was off by 8 T_CKV and CMP_P did not fire before the reset.

Cause
-----
With SELDLY set for NR below 5, the CKV rising edge that FREF' must catch can come T_CKV/4 (50 ps) after
FREF. The SELDLY flop took FREF through the arming gate, about 60 ps at ss, and missed that edge.

Fix
---
The flop takes FREF through two inverters and is held in reset until the snapshot is armed, so the
arming gate is no longer in its data path.
