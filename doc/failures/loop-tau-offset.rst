Settling run start against the TAU offset
=========================================

What failed
-----------

The settling run at tt placed CKV 30.5 ps early against zero TAU error (12 TDC LSB at the TAU input), but
the first valid codes after the LEAD search read 13 and 14, five and six LSB above mid-scale, with
RANGE clear. The code reached mid-scale with CKV still 18 ps early, and in the next coarse segment
(NR = 1) the same phase read two LSB higher.

Cause
-----

The tau's static offset at tt puts the lock point about 18 ps (7% of T_CKV) from zero TAU error, more
than the 3% of the tau_offset row, and its error changes by about 5 ps between the first two coarse
segments. The bench places the start from zero TAU error because no other bench's result is read.

Fix
---

Open in the tau (rows tau_offset and tau_error). Within 3% of T_CKV the start stays at 12 +- 3 LSB, which
still starts with RANGE set.
