DCO tuning points started with the code nets off their levels
==============================================================

What failed
-----------
Once the kit drivers were replaced by the logic's 2-fin pin drivers, the band end points at tt were no
longer monotonic in BAND. Band 16 ran slower than band 15, a fine range reached 35% of f, and the
smallest band overlap read -424%.

Cause
-----
Every point started with ``uic``. All nodes without an .ic, the inner nodes of each transistor
included, then start at 0 V, and the first step settles their charge through the gate capacitance of
the band and fine switches (up to 1280 fins on one code line). That kick moved the code nets to 1.45 V
or 0.76 V, and the 2-fin drivers needed about a nanosecond to restore them, while the period was read
within the first 0.5 ns.

Fix
---
Every point starts from an operating point with the ring held by its .ic, so the code nets are at
their levels from the first step. The operating point converges at tt, ss and ff with the
hand-written loads. The .nodeset lines give it the levels that the ring state implies, so it takes a
few Newton steps instead of gmin stepping. The first period after the release runs about 0.3% long,
so the period is read from the third to the fifth CKOUT crossing.
