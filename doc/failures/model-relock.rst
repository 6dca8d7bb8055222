Relock after a 2% step over 1 us
================================

What failed
-----------

The model bench steps FCW by +2% and -2% from mid-range FINE at both ends of the range (12.0 to 12.24,
12.24 to 12.0, 19.61 to 20.0 and 20.0 to 19.6). At every corner the worst relock exceeded the specification's
1 us. At tt the step from 19.61 to 20.0 did not relock within the bench's limit of 1250 reference cycles (5 us),
so no ``model.relock_us`` could be printed, and the other steps took 0.67 to 4.19 us. The worst was 3.03 us at
ss and 3.69 us at ff, both from the cases near 3 GHz. With another ring-noise seed a different +2% step failed
at tt, so these runs sit near the edge of capture.

Cause
-----

A trace of a failing step (tt, FCW 19.61 to 20.0, no ring noise) shows the mechanism. Once the phase error at
the TAU input passes about 40 ps either way, the first slicer fires outside the lead-in window, so the cycle is
flagged EARLY or LATE and is invalid. The counter path acts only beyond one CKV period (200 ps at 5 GHz).
Inside that band the loop has no phase information. The integrator held FINE between 595 and 603 where about
614 holds the new frequency, and the phase slipped by about 0.06 CKV cycle a reference cycle, crossing the TDC
range too briefly for the few valid cycles to pull the integrator. Near 3 GHz the loop gain is lower and at ff
the calibration keeps the default gains (``model-gain-spread.rst``), which slows every relock there.

Fix
---

None in the model. The model bench keeps the cases as assertions and prints the relock time of every case
that relocked.
