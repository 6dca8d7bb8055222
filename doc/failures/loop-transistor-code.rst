Transistor run code does not fall
=================================

What failed
-----------

With the settling run locked at tt (lock at cycle 47 of 56, held 8 cycles), the transistor run started from
its LEAD, FINE and integrator and a phase 4 TDC LSB above the lock point counted every cycle right but read
+3, +5, +4, +4 and +4 LSB in its five valid cycles, so ``loop.locked`` stayed 0. The phase itself, measured
from the CKV and FREF edges at the tau's pins, fell from +10.3 to +8.5 LSB over the same cycles (the lock
point is +5.2 LSB on that scale).

Earlier forms of the run failed before that point. With the phase accumulator started at zero the run sat
at phi near 0, while the lock point came from the held cycles near phi 0.14, and the code started at +1 or
+2. The first whole cycle after the tau's release read EARLY or RANGE, the servo moved LEAD by 4 codes on
it, and the tau's output moved by about 1 LSB for each LEAD code.

Cause
-----

Over the run phi moves by 0.03, and the tau's output rises by about 2 LSB against the phase over the 0.012
of phi in which the loop pulls the phase down by 1.8 LSB. This is the tau's cancellation error (row
``tau_error``), which is far above its limit, and the loop follows it as it should. The proportional gain
of 0.14 TDC LSB a cycle for one LSB of error is the calibrated loop's at tt (model bench), so ten cycles
leave little margin even without it.

Fix
---

The transistor run now starts its phase accumulator at the phase of the first held cycle (parameter
``PHASE_PRESET``) with the servo's base, the logic discards the first conversion after the tau's release,
the servo leaves LEAD alone over it, and the ring's FINE is read from up to three warm-ups until it moves
by less than a quarter LSB. The code falls once the tau's error over phi is within its limit.

With the present TAU (coarse lead-in ending on the registers' level, LEAD_SLOPE 0) and the logic's faster
acquisition, the settling run at tt locked at cycle 45 and the transistor run read +6, +6, +5, +5 and +5 LSB
with LEAD steady at 34 and every count right. The code now falls without hunting, but by 1 LSB where the check
asks for 2, and it starts 2 LSB above the +4 aimed for; the cause of that start error was not found.
