Tau bench run time
==================

What failed
-----------
The tau bench at tt (``signoff sim benches/sweeps.toml tau --corner tt``, schematic, 2 ps maximum
step, four workers) used 3884 s of CPU for its two searches and five sweeps before it stopped, and
the sixth sweep (seed 5) took 575 s when run alone, about 74 core-minutes in all against the 30 of the
plan. Each deck now prints the time of its analysis (ngspice ``rusage``), which is elapsed time and
so runs above the CPU on a busy machine:

+------------------------------+----------------+-------------------------+
| run                          | simulated (ns) | analysis time (s)       |
+==============================+================+=========================+
| LEAD search, 3.0 GHz         | 45.5           | 471                     |
+------------------------------+----------------+-------------------------+
| LEAD search, 5.0 GHz         | 45.6           | 499                     |
+------------------------------+----------------+-------------------------+
| sweep, 3.0 GHz, nominal      | 67.7           | 683                     |
+------------------------------+----------------+-------------------------+
| sweep, 5.0 GHz, seeds 1 to 5 | 67.7 each      | 616 to 742              |
+------------------------------+----------------+-------------------------+

Cause
-----
The runs spend nearly all their time at the maximum step. In the 3.0 GHz search, 42.9 of the 45.5 ns
were taken in steps of 2 ps, so the CPU follows the simulated time (about 500 ns of TAU in all) and
the device count, at about 11 s of one core per simulated nanosecond. The search deck stops as soon
as the search has finished, 10.5 reference cycles after the first FREF edge, and every cycle of the
sweeps is one point of the figures.

A longer step does not hold on this TAU. The 5.0 GHz search at tt, nominal TAU, was run with these
steps and methods:

+--------------------------------------+-------------+----------------------------------------------+
| step and method                      | time points | result                                       |
+======================================+=============+==============================================+
| 2 ps, trap                           | 25748       | base 38                                      |
+--------------------------------------+-------------+----------------------------------------------+
| 2.5 ps, trap                         | 21254       | base 38, same readings                       |
+--------------------------------------+-------------+----------------------------------------------+
| 3 ps, trap                           |             | "timestep too small" at 28.9 ns              |
+--------------------------------------+-------------+----------------------------------------------+
| 3 ps, gear of second order           | 18479       | base 38, same readings; the 3.0 GHz search   |
|                                      |             | stopped with "timestep too small" at 4.8 ns  |
+--------------------------------------+-------------+----------------------------------------------+
| 4 ps, trap                           |             | "timestep too small" at 9.6 ns, singular     |
|                                      |             | matrix at an internal node of a tau_fsm      |
|                                      |             | transistor                                   |
+--------------------------------------+-------------+----------------------------------------------+
| 4 ps, gear of second order,          |             | "timestep too small" at 16.8 ns              |
| rshunt = 1e12                        |             |                                              |
+--------------------------------------+-------------+----------------------------------------------+

The 2.5 ps step also moves the result. The sweeps of seeds 1 and 3 at 5.0 GHz were run again at
2.5 ps (534 and 542 s of analysis against 734). Single points moved by up to 0.52% of T_CKV, and by
up to 0.43% with each run's mean removed, which is more than half of the 0.8% limit.

Fix
---
Not fixed. The step stays at 2 ps. The search deck holds 16 reference cycles in place of 26, which
bounds a search that does not finish but saves nothing on one that does. The 16 points, the six
sweeps and the search at each frequency are set by the figure definitions, so the bench cannot reach
30 core-minutes at tt without measuring less. It runs outside CI from ``benches/sweeps.toml``.

The forced step was later replaced by tolerance-controlled steps (tau-bench-step-control), which cost
33 ms of one core per transistor and ns on this TAU and 52 ms on the resized TAU of 438 transistors,
so the bench still runs outside CI.
