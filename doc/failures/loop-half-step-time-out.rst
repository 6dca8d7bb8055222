Settling run time-out at half step
==================================

What failed
-----------

The loop bench at tt with ``NUTAP_LOOP_STEP_SCALE=0.5`` stopped in its settling run with "ngspice had not
finished after 45 minutes". The trace held 47 of the 56 reference cycles at that point, with lock asserted
in cycle 47 as in the run at full step.

Cause
-----

Every ngspice run of the bench had a fixed time-out, set for the full step. Halving the maximum step about
doubles the time points and the run time, and the settling run at full step already takes about 35 minutes
on a loaded machine.

Fix
---

The time-out of every ngspice run of the loop bench is divided by the step scale, so the run at half step
has 90 minutes for its settling run.
