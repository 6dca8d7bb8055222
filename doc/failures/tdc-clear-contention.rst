TDC clear fought by the stage stacks
====================================

What failed
-----------

In the first sweep of the two-line TDC at tt, after a cycle with the start edge alone, the clear pulse left
every start-line stage with its internal node at about 0.47 V when the pulse ended. The stages then settled
at random, and the run stopped with "timestep too small" a few picoseconds later.

Cause
-----

The clear pulse (``clrb``) reached the stages one inverter before the enables fell, since the enables were
formed from ``clr``, the inverse of ``clrb``. For about 25 ps each stage's stack was on (enable high, previous
stage still set) and pulled against the clear transistor. Only the rest of the pulse was left to charge the
node against the keeper, and it was too short.

Fix
---

The stages and strobes are cleared by ``clrd``, one inverter after ``clr``, so the enables are already low
when the clear transistors turn on and no stack conducts during the clear.
