TDC register on kit flip-flops had no operating point
=====================================================

What failed
-----------

The first TDC held its output register, PAR toggle and VALID logic in ten kit flip-flops
(``DFFHQNx1_ASAP7_75t_R`` and ``DFFASRHQNx1_ASAP7_75t_R``). Its deck never reached the first time point:
gmin stepping, source stepping and the transient operating point all failed and every node went to NaN.
One ``DFFHQNx1_ASAP7_75t_R`` alone with CLK low fails the same way, with D tied low or to its own QN. With
CLK high it solves.

Cause
-----

With CLK low the extracted cell has no operating point that ngspice can find with the OSDI BSIM-CMG models.
The cause inside the cell was not traced further.

Fix
---

The TDC has its own transmission-gate master-slave flip-flops, whose every node is driven in both clock
phases. They also take 16 devices against 24 in the kit cell.
