Counter clock net shorted to its port
=====================================

What failed
-----------
The first counter named its buffered clock ``ckv`` and its complement ``ckvb``. ngspice reads net
names without regard to case, so ``ckv`` was the port ``CKV``, and the 3-fin second inverter of the
input drove the oscillator's clock line back through the 2-fin first one.

Cause
-----
Net names that differ from a port only in case. Refbuf had the same fault (refbuf-clock-net-name).

Fix
---
The counter's clock nets are ``ckin`` and ``ckclk``, and no internal net shares a port's name in any
case.
