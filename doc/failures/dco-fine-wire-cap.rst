DCO fine weights and bottom-plate wire cap
==========================================

What failed
-----------
The fine bank used a 33 aF unit with a 1-fin switch and scaled both by the bit weight. With the
0.15 fF wire cap on every bottom plate, bit 0 moved only 5.6 aF instead of 24 aF and the code had a
DNL of about 7 LSB at the carry into bit 5.

Cause
-----
An off switch leaves the capacitor C in series with the switch drain and the wire cap. The step of a
bit is C*C/(C + Cdrain + wire_cap). The wire cap does not scale with the bit, so it dominates the low
bits.

Fix
---
Every fine and band capacitor is sized so that its step is the nominal weight with the wire cap
included. The weights are exact at tt. Because wire_cap does not follow cap_scale, the low bits drift
by up to about 10% of their weight at ss and ff, which is well under one LSB.
