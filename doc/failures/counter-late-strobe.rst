Counter late strobe at ss
=========================

What failed
-----------
The counter testbench starts each run at a count that makes the CKV edge launching the second CKR fall
carry through all eight bits. With the late strobe of bits 4 to 7 delayed by a 1-fin pull-down into a
gate capacitor, that capture read 128 instead of 0 at ss and 3 GHz, so bit 7 was latched before it
fell. The same runs at tt read right.

Cause
-----
At ss, bit 7 fell 258 ps after the launching CKV edge and the late latches closed at 277 ps, too soon
to write a 1-fin latch at 0.665 V. From tt to ss the ripple to bit 7 grows by about a third, while the
capacitor delay grew by less than a fifth. A long-channel inverter alone gave the opposite fault: at ff
its delay fell to 0.62 of its tt value, too early for bit 7 there.

Fix
---
The late strobe is delayed by a 700 nm pull-down without the capacitor. The same capture, and every
other one, reads right at tt, ss and ff at 3, 5 and 8 GHz.
