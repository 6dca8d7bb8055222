DCO testbench start-up and time step
====================================

What failed
-----------
Three problems stopped the first tuning runs.

- The operating point failed with the kit flip-flops of the serializer load. ngspice picked the
  Sparse solver for that deck.
- At ff the operating point failed whenever the ring nodes were held by .ic.
- Runs with a maximum step of 4 ps or more stopped with "timestep too small" in the ring, with or
  without the band and fine banks.

Fix
---
The tuning decks set ``.option klu``, start every transient with ``uic`` from a ring state given by
.ic, and keep the maximum step at 2 ps. The ring oscillates from the first edge, so one period after
the first CKOUT rising edge (later than 30 ps, to skip the glitch of the uic start) already reads
within 0.06% of the settled period.

The 2 ps step and the kit cells of the serializer load and the code drivers make a tuning point cost
about 42 ms of CPU per time point, so the full bench takes well over its CPU budget.
