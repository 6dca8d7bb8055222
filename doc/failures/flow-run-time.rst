Flow run time on one core
=========================

What failed
-----------

The logic and the flow share 15 minutes of one core in CI. The flow (``flow/config.mk``, every tool on one
thread) had used 11.7 minutes of CPU by the end of clock tree synthesis and timing repair, and global
routing then took another 25 minutes, 24 of them in pin access. Detailed routing was not run. The logic
bench takes about 1.1 minutes.

============================== ========= ========================================================
stage                          CPU (s)   content
============================== ========= ========================================================
synthesis                            231 Yosys and ABC with the area script, 34,807 cells
floorplan, taps, grid                 54
placement                            230 global placement twice (without and with the pins), port
                                         buffers and repair of slew and capacitance, detailed
                                         placement
clock tree and repair                184 two trees, setup repair bounded at 50 iterations (101 s,
                                         10 since), hold repair
global routing                      1510 pin access 1431 s, routing 7 s, no antenna violation
============================== ========= ========================================================

Cause
-----

The logic is about 35,600 cells (3,710 um2, 945 registers) after the tree, most of them arithmetic: the
17 prepared FINE outcomes and about ten general multipliers on register operands
(flow-synthesis-abc.rst). Every stage scales with the cell count, and the pin access that global routing
runs first took the most time.

Fix
---

Not fixed. The flow already leaves out the metric reports between stages (about 2 minutes a stage on this
logic), timing-driven and routability-driven placement, and the repair during global routing. Within the
budget it needs a logic of a few thousand cells, which means products with configuration registers formed
over several cycles after a write, or more than one core for the router.
