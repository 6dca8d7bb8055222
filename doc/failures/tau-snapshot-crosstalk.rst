TAU snapshot delay moved with the CKV phase
===========================================

What failed
-----------
The FREF to SWD_N delay of the snapshot varied by 2.2 ps with the position of FREF in the CKV period,
which showed as an error of up to 0.9% of T_CKV at 4 GHz.

Cause
-----
The N set gate also took the CKV rising and falling edge pulses, with their arms low. Edges that fell
inside the set transition coupled into the gate's stacks.

Fix
---
The set gates of P and N are both AOI221: CKV rising for the pulse pairs, then CKV falling (P) or
FREF (N) for the snapshot, then the amplify level. The CKV rising pulse is gated off outside the pulse
pairs.
