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
The decks start with uic and hold RSTN low until the first FREF edge has loaded the shadow register.
The bench drives CKV and FREF through inverters of kit devices and keeps a 2 ps maximum step.
A run at reltol 1e-4 gave the same outputs within 0.01 ps.
