TDC testbench operating point
=============================

What failed
-----------

With its own flip-flops the TDC alone solved its operating point, with RSTN low and high. The sweep deck,
which drives the same cell from sources through resistors, failed at the first time point ("timestep too
small", trouble with node ``fref``), and so did a deck with kit buffers as drivers. Small edits elsewhere
in the cell (a renamed net) were enough to turn a solving deck into a failing one.

Cause
-----

The samplers, the sample-clock latch and the register flip-flops are bistable. Their operating point has
several solutions and the Newton iteration lands on none of them when the rest of the deck changes its path.

Fix
---

The tdc, counter and refbuf testbenches ramp their supplies from zero in 100 ps and start the transient
with ``uic``. Reset (RSTN low) in the first reference cycle then sets VALID and the sample clock, and the
PAR toggle starts from whichever state the ramp leaves. Any deck that holds the TDC (the loop deck among
them) needs the same start or another cure.

The slow-corner model file has the same trouble at low temperature: at ss, 0.665 V and -40 C a plain chain
of 21 nm inverters has no operating point either, while the same chain started with ``uic`` runs.
