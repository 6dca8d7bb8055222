Calibration started before the acquisition had settled
======================================================

What failed
-----------

In the model bench at FCW 12.0, with the oscillator fitted to the dco at tt (FINE LSB 1.2e-4 of f there, loop
gain 0.18 against the design value of 0.25), the loop-gain calibration kept 10 of its 32 reads and reported
too few (status 0x0a09). The default gains stayed in use. The same start at the channel and at FCW 20.0
calibrated within the window.

Cause
-----

The sequencer starts the calibration once the lock detector reports 16 good cycles in a row (``steady``), which
does not require the phase to be centred. At 3 GHz the lower loop gain leaves the acquisition overshoot still
under way at that point: the phase error at the TAU input ran from +14 ps to -17 ps over the last 14 cycles
before the calibration, and during the holds it drifted out of the TDC range and slipped one CKV period. Every
read with RANGE set was dropped.

Fix
---

None in the model, because the start condition belongs to the sequencer. Starting the calibration on the
lock detector's centred condition as well as ``steady`` would remove the case. The model bench keeps the
assertion, so the miss is counted in ``model.failures`` and the relock at FCW 12.0 runs with the default gains.
