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
The plan counted 12 us of one core per device and time point for about 1500 devices. The loop held
2228 BSIM-CMG devices (tau 753, tdc 500, counter 227, dco 110, serializer flops and logic drivers 600),
and the kit cells brought about 9000 extracted resistors, so the matrix had 14816 equations. Each time
point took 4.7 Newton iterations at 12 us a device and iteration, with about 6 ps a point.
ngspice also lowers trtol to 1 for the XSPICE bridges and d_cosim, which doubled the points, and used
the Sparse solver by default.

Fix
---
The decks set ``xtrtol=7`` and the KLU solver, which cut the run time by 2.8 times. No kit cell is
left in the loop decks: the logic's pins are driven by hand-written inverters and the serializer load
is 16 flop clock-input stages. The loop bench runs both parts of the plan's two-run form in one
command. The settling run holds refbuf, tau and tdc on transistors (768 devices with the logic's
drivers at tt) with a behavioural oscillator and counter, and stops once the lock detector has held
for 8 cycles, or after 56 reference cycles. The transistor run holds every block (1061 devices) for
ten reference cycles.

At tt the 56 cycles of the settling run took 1684 s of CPU (51189 time points, 3.8 Newton iterations
a point, about 11 us a device and iteration), and the transistor run with its two warm-ups 562 s at a
4 ps maximum step. The decks keep no ``.meas``: in batch mode ngspice runs
the analysis a second time for it after the control block, which doubled the first transistor runs.
