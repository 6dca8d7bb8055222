Counter path and early results stalled acquisition
==================================================

What failed
-----------

With the first counter path the logic bench missed three cases at tt. ``integer_step`` found no lock at
FCW 16.0 within 250 cycles, ``phase_outside_behind`` settled one CKV period from the lock point, and
``frequency_step_down`` relocked with a phase error envelope that grew again after its peak. A +2% step had
earlier needed more than 5 us.

Cause
-----

* Results flagged EARLY were dropped. The TAU model flags EARLY once CKV is late by about 10 ps at its input,
  so on the late side the loop received no error at all and the phase walked away.
* The counter reference was set to the first COUNT with no fraction, so the drift in lock ran over
  (f0 - 1, f0] for an arbitrary f0 and the one-period and two-period tests tripped early on one side.
* The integrator was preset from the window drift alone. While the counter path pulls, the proportional path
  carries most of the frequency and the drift over the window stays near zero, so the preset missed it.
* The counter error fed a whole period (100 LSB, about 125 FINE codes at the bench gain) to the proportional
  path each time the drift crossed one period, and removed it again when the drift fell back.

Fix
---

* An EARLY result is taken as a full-scale negative error, since only an over-discharged N register fires
  early. It still counts as a bad cycle for the lock detector.
* The counter reference takes the fraction of a CKV period that the encoder phase gives in lock, less half
  a period, at start, at each frequency step and when lock is declared. The drift in lock then stays within
  half a period of zero.
* A frequency step sets the integrator to the mean FINE code over the 16-cycle window less the measured
  drift, and happens only after a window that held a count error.
* The first period of drift is taken as the saturated TDC code, so the error is continuous where the counter
  path takes over.

All eight cases of the logic bench then passed at tt, with relock in 1.008 us (+2%) and 0.472 us (-2%).
The +2% relock is 1% over the 1 us of the specification, which is judged on the model.

An EARLY result is no longer taken as an error. It is invalid and moves only the LEAD base
(``logic-early-invalid.rst``).
