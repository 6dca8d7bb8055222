Transistor loop stop at the first reference edge
================================================

What failed
-----------
The short transistor run of the loop bench stopped with "timestep too small" at 1.08 ns (ff) and
1.13 ns (tt), just after the first FREF_IN edge reached refbuf, in the CI run of signoff/nutap.toml.

Cause
-----
The 50 ohm source with its 50 ps edge drives the first inverter of refbuf, and the trapezoidal
method rings on that stiff node at a 5 ps maximum step. The refbuf bench met the same stop at ff and
needed a 1 ps step.

Fix
---
The loop decks integrate with Gear of second order (``method=gear maxord=2``), which passed the edge at
tt with the 5 ps step. A 1 ps step would have cost four times the run time.
