Transistor loop run time
========================

What failed
-----------
The closed loop with every block on transistors ran at about 26 s of one core per simulated
nanosecond at tt (3 ns of loop in 79 s of analysis, run ``build/work/loop/prof/c``). The 80 to 100
reference cycles that the lock detector needs would take three hours or more a corner, against the
plan's 20 minutes.

Cause
-----
The plan counted 12 us of one core per device and time point for about 1500 devices. The loop holds
2228 BSIM-CMG devices (tau 753, tdc 500, counter 227, dco 110, serializer flops and logic drivers 600),
and the kit cells bring about 9000 extracted resistors, so the matrix has 14816 equations. Each time
point took 4.7 Newton iterations at 12 us a device and iteration, with about 6 ps a point.
ngspice also lowers trtol to 1 for the XSPICE bridges and d_cosim, which doubled the points, and used
the Sparse solver by default.

Fix
---
The decks set ``xtrtol=7`` and the KLU solver, which cut the run time by 2.8 times. The loop runs in
the plan's two-run form: a settling run with a behavioural oscillator and counter fitted to the dco
bench at the corner (bench ``settle``), and 18 reference cycles on transistors alone that check the
count, the correction sign and the power (bench ``loop``). The settling run still holds the
transistor tau and tdc and takes about 100 minutes at tt, so it runs outside CI. The device count of
the tau and tdc must come down before lock can be shown in CI.
