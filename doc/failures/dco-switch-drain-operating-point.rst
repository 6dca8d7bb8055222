DCO operating point with every switch off
=========================================

What failed
-----------
At ff the tuning point with BAND 63 and FINE 1023 stopped in its operating point with NaN on every
node, reported at the inner node of the band 0 driver. The other points of the same deck converged.

Cause
-----
With every code bit high, all 68 band and fine switches are off, and each switch drain is connected
only through its capacitor and the leakage of the off switch. At -40 C that leakage is too small to
set the drains' level, and the matrix of the operating point is singular.

Fix
---
The switch drains are held at VDD by the .ic of the tuning decks, the level their leakage gives them,
and are released with the ring at the start of the transient.
