Settling run start
==================

What failed
-----------
The settling run (behavioural oscillator and counter, transistor refbuf, tau and tdc) stopped with
"timestep too small" between 9 and 90 ps after the start, with a maximum step of 20 or 25 ps. A
B-source that decoded FINE with step functions, a ramped supply, the Sparse solver and default
tolerances all failed the same way.

Cause
-----
From ``uic`` every node starts at 0 V. With a large maximum step the first steps jump past the
transients of the tau's dynamic nodes and the logic drivers, and Newton can't recover.

Fix
---
The settling run keeps a 5 ps maximum step. FINE is read by adc bridges and weighted by dac bridges,
so the oscillator's control is a plain sum with no discontinuity. The oscillator is held low for the
first 0.5 ns, and its control holds the preset code until then, so that its phase from time zero does
not depend on how the pins come up. Its starting phase is then set from two short runs up to the first
FREF edge, because that edge at the tau moves by about 2 ps with the CKV phase.
