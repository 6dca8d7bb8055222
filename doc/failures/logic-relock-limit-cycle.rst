Relock held between the counter path and the saturated TDC
==========================================================

What failed
-----------

The model bench's relock cases miss 1 us at every corner (tt: FCW 12.0 upward never relocks; ss: 2.05 us
worst; ff: two upward steps never relock). The model was rerun outside the bench with the block figures of
the clean-clone CI run of 6457456 (about 27 s of CPU a corner) and a per-cycle trace of the phase error, the
TDC flags and the counter path.

* After the +2% and -2% steps the frequency step of the counter path sets the integrator within a few FINE
  codes, but the phase then sits about 0.1 CKV period past the TDC's range. The TDC reads saturated on one
  side while the counter path, whose reference was recentred at the step, reads a drift of one period or
  more on the other side on every second or third cycle. FINE swings by about 40 codes between the two
  errors and the loop stays in that cycle for over 1000 reference cycles (tt, FCW 12.24 to 12.0).
* At FCW 12.0 (tt) the loop calibration starts while the code is still passing through the range after a
  slow pull-in from saturation (16 cycles in range, but falling from 12 to 2). The steps then leave the
  range, only 12 of 32 reads are valid, and the default gains stay.

Cause
-----

Between about 40 ps of phase error and one CKV period the only phase information is the sign of the
saturated TDC, worth 8 LSB to the filter, so the pull-in from there takes 50 to 80 cycles. The counter
path's reference after a frequency step is set from the encoder phase, not from the TDC's lock point, so it
can be a period off the lock point and then opposes the TDC.

Fix
---

Six changes to the logic, each tried in the model at tt, ss and ff with the block figures of that CI run
(runs of about 27 s each):

* The saturated TDC error doubles after four saturated cycles in a row on one side.
* Once the counter path has acted or the TDC has saturated for four cycles, the TDC's outcomes use twice
  alpha and four times rho (the same damping at twice the bandwidth) until lock. The counter path keeps the
  tracking gains, because its coarse error overshoots at the higher ones, and a start from presets near lock
  keeps them as well.
* Within two periods, a saturated TDC on the other side from the counter's drift wins over the counter path.
* The LEAD servo steps down by 1 on EARLY (not 4) while the faster gains are in use, because EARLY cycles
  then come from the phase error and walked the base to 0 at ff. Holding the servo entirely did as well in
  the model, but a LEAD that is really wrong would then never recover.
* The lock detector holds its run of good cycles over a cycle that was not measured (an isolated EARLY)
  instead of restarting it, and the calibration waits until the 16-code mean is within 1 LSB of mid-scale.
* The calibration window reaches three times the default gains (it was two), because ff measures 2.1 to 2.3.

Worst relock then fell to 0.73, 0.93 and 0.58 us at tt, ss and ff, and cold lock was 2.10, 2.58 and 2.70 us.
The logic bench has 0 failures with them, and the fault patch of EARLY cycles is still caught (2 failures).
Every calibration finished. The relock times are sensitive to the details: a 32-cycle frequency window, a
second doubling of the saturated error and other thresholds each moved one case past 1 us at some corner,
so these figures carry little margin.

Two earlier tries are left out: waiting for a centred code before calibration without the faster gains
(cold lock 2.33, 2.95 and 4.93 us), and recentring the counter's reference on a disagreement (no case
relocked at tt or ff).
