Phase-step case read the lock point too early
=============================================

What failed
-----------

The phase-step cases (a DCO step of +0.4 and -0.4 CKV cycles after lock) reported the loop settled 0.47 cycle
away from its lock point, although the trace showed it back within 2 ps of it.

Cause
-----

The case waited for ``locked`` right after the step. The lock detector needs four bad cycles to clear lock, so
the wait returned at once and the settled phase was taken while the loop was still pulling in.

Fix
---

The case now waits for lock to clear (a check of its own, within 16 cycles), then for relock, then holds for
400 cycles before it compares the phase with the lock point. The tolerance is 0.1 CKV cycle, because a slipped
cycle moves the lock point by a whole period while the slow integral tail leaves only a few picoseconds.
