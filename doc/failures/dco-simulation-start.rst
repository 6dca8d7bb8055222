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

Cause
-----
The kit cells carry extracted resistor networks, and a DFFHQNx1 with CLK low has no operating point
that ngspice finds with these models.

Fix
---
The serializer load and the code drivers are hand-written (serializer_load, logic_driver), and the
operating point with the ring held by .ic now converges at every corner (see dco-code-net-start).
The decks set ``.option klu``. The maximum step is 80 points a period and at most 2 ps. Longer steps
stop with "timestep too small" on the inner node of the band 0 driver, at 3 ps at ff and at 4 ps at
tt. Gear and 2 fF more on every code line stopped there too at 6 ps, and Gear at 4 ps read band 63
1.3% slow at tt.
