TAU decks: operating point and time step
========================================

What failed
-----------
The DC operating point of a TAU deck did not converge in five minutes. With a maximum step of 5 or
10 ps the transient stopped with "timestep too small" at the input of a kit inverter driver.

Cause
-----
The TAU holds many latches and dynamic nodes without a DC path. The kit cells carry extracted
networks of very small time constants.

Fix
---
The decks start with uic and hold RSTN low for their first 0.5 ns, so every latch and dynamic node of
the control starts from the reset. The bench drives CKV and FREF through inverters of kit devices and
keeps a 2 ps maximum step. At tt and 5.0 GHz a run at 1 ps gave the same error within 0.06% of T_CKV,
and a run at 4 ps moved it by 0.8%.
