TAU snapshot taken on a stale FREF level
========================================

What failed
-----------
The P register started its snapshot pulse without an FREF edge, and the cycle never finished.

Cause
-----
The snapshot arm used the FREF level. When the pre-discharge ended while FREF was still high from its
last edge (after a reset released during FREF high), the P side fired on the next CKV falling edge.

Fix
---
FREF counts only after it has been seen low in the wait state (an SR latch, reset with the TAU), and
the SELDLY flop samples that gated FREF.
