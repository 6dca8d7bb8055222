TAU late in the settling run
============================

What failed
-----------

In the settling run at tt and ss (channel 16 + 3/1024, about 4.0 GHz) the sequencer's LEAD search
read LATE at every step and ended at LEAD 63. With LEAD at 63 the tau still flagged LATE on every
cycle, and every second cycle brought no valid result, so the lock detector, which needs 32
consecutive valid cycles, could not assert in the run's 56 reference cycles. The phase itself came in:
at tt the code went from the start at RANGE to within one LSB of mid-scale by cycle 33.

Cause
-----

At about 4 GHz the registers keep more headroom after the snapshot than the lead-in at LEAD 63 burns,
so the amplify phase outlasts the window that LATE allows and the conversion overruns the reference
period. The LEAD range was set at 5.0 GHz, where 24 to 44 covers tt.

Fix
---

Open in the tau: the lead-in must reach 4 GHz and 3 GHz with LEAD inside its range at every corner.
Even with every cycle valid, the run needs about 66 cycles to show lock (4 cycles of reset hold, about
12 of LEAD search, about 6 to leave RANGE, 32 for the detector and 8 held), more than the 56 that the
settling run is given.
