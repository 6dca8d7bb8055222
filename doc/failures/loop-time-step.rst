Ring time step in the transistor run
====================================

What failed
-----------

The warm-up of the transistor run (every block on transistors, FREF held low, the ring started from its
.ic state) stopped with "timestep too small" at 0.85 ns with a 5 ps maximum step and FINE at 568. ngspice
reported a singular matrix at internal drain nodes of the ring devices just before. The same deck at
FINE 518 ran through.

Cause
-----

The ring's stages switch in about 20 ps, and a 5 ps step leaves too few points on an edge for Newton to
converge from the previous point at some codes. The dco bench met the same stop at 4 ps and more with its
own loads.

Fix
---

The transistor run keeps a 4 ps maximum step, with which the failing warm-up ran through, as it did at 3
and 2 ps, and its figures are checked by a run at 2 ps. The settling run has no ring on transistors and
keeps 5 ps.

The step also sets the ring's frequency: the same warm-up at tt read a period 0.22% longer at 3 ps than
at 1.5 ps. The transistor run reads the ring's frequency at its own step (see the note on the ring
frequency), so the step moves FINE but not the start in lock.
