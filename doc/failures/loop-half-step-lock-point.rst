Settling run lock point at half step
====================================

What failed
-----------

The settling run at tt was run at its 5 ps maximum step and at 2.5 ps (``NUTAP_LOOP_STEP_SCALE=0.5``). Both
started 11.97 LSB from zero TAU error and locked in cycle 47, but the lock point read over the held cycles
moved from +5.48 to +2.81 TDC LSB, so the step from the lock point grew from 6.47 to 9.14 LSB and
step_error_pct changed from 9.8% to 16.0%.

The runs part at the first conversion after the release. At 5 ps it read 14, at 2.5 ps it read 15 with
RANGE set. The logic then moved FINE from 516 to 513 and to 511, respectively. At the next FREF edge the
residual at the tau's pins fell by 0.7 LSB at 5 ps, as the FINE step predicts, but rose by 3.0 LSB at
2.5 ps, and it kept that offset to lock.

Cause
-----

Open. The step from 516 to 511 toggles all ten FINE bits, which the settling run's oscillator reads through
one bridge a bit, so skew between the pins' edges gives intermediate codes for a short time. The step from
516 to 513 toggles two.

Fix
---

Open. The model run takes its start, offset and lock point from the settling run it is compared with, so
step_error_pct is consistent within each run but inherits the settling run's dependence on the step.
