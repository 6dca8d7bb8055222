TAU registers start the cycle above VDD
=======================================

What failed
-----------
In release decks of the resized TAU at 4.0 GHz and phi = 1/1024 (``python3 -m nutap.tau_leaves release
--leads``, schematic), VC_P and VC_N rose well above VDD as the reset ended. At tt, with PREN the plain
inverse of RST, both reached 0.90 V within 0.15 ns of RST falling, 0.2 V above VDD, and the slicers' x
nodes rose with them. At ss the cycles fired 1.0 to 2.4 ns after the lead-in's end with outputs of -400 to
-730 ps, and every LEAD from 32 to 63 cost the next reference cycle.

Cause
-----
When AZ falls, each slicer's azb rises by VDD and lifts x through Cref, and x lifts VC through the 0.9 pF
Cin. Unless the precharge still holds VC, the step lands on the register (doc/failures/tau-slicer-azb-step.rst).
PREN followed RST through one inverter, so the precharge let go while azb was still rising.

Fix
---
PREN is now a NOR of RST and a copy of RST delayed by 15 kOhm into 10 fF (rstd), so the precharge turns on
with RST and off only once rstd has fallen. At ss this was not enough: the same deck then read VC at 0.82 V,
0.155 V above VDD, about 0.2 ns after RST fell, and only LEAD 63 converted, with EARLY set. PREN was not
probed, so it is not known whether the precharge had already let go or could not hold VC against the step.
The order of AZ, azb and PREN, and the precharge's strength against the step current (about 7 mA for 50 ps),
stay open.
