No relock after a +2% FCW step
==============================

What failed
-----------

Case ``frequency_step_up`` of the logic bench starts locked at mid-range FINE of band 34 (FCW 16.5440) and
writes FCW 1.02 times higher. The loop has not relocked after 1250 reference cycles (5 us), FINE swings by
100 to 200 codes from one cycle to the next, and the phase error envelope grows again after its first peak.
The -2% step relocked in 1.52 us.

Cause
-----

The miss is in the counter path of the RTL, seen through the model:

* The counter reference is set to ``count + fcw`` at its first sample, so the zero of the drift depends on
  where that sample fell within a CKV period. In lock at FCW 16.5440 the drift ran from -1.03 to -0.03 periods,
  so the one-period ``outside`` test and the two-period ``count_error`` test trip at about half the intended
  phase error on the negative side.
* The coarse error feeds the proportional path with the full gain, so the one-period quantization of COUNT
  becomes about 100 TDC LSB, or 125 FINE codes, of kick in every cycle.
* Cycles flagged EARLY are dropped. With the TAU lead-in, every conversion with CKV late by more than
  about 25 to 40 ps at the TAU input is EARLY, so on that side the loop sees no fine error until the drift
  reaches two periods.

Fix
---

The counter path now centres its reference with the encoder phase at the moment it takes over, its error is
continuous where it hands over to the TDC, a frequency step sets the integrator from the mean FINE code of its
16-cycle window, and an EARLY result counts as a full-scale negative error instead of being dropped. With these
changes the logic bench relocks after the +2% step in 1.008 us and after the -2% step in 0.472 us.

An EARLY result is no longer taken as an error. It is invalid and moves only the LEAD base
(``logic-early-invalid.rst``).
