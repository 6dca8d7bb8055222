refbuf testbench stopped at ff
==============================

What failed
-----------

At ff (0.735 V, -40 C) the refbuf testbench stopped with "timestep too small" at the first reference edge,
naming node ``fref_in``, the 50 ohm source node. The same deck ran at tt and at ff models with 25 C.
``abstol=1e-10``, ``gmin=1e-9``, ``method=gear``, ``itl4=100`` and a 10 fF load on the node did not help, and
``rshunt=1e12`` only moved the stop to 17 ns.

Fix
---

The refbuf testbench runs with a maximum step of 1 ps. It is 30 devices, so the finer step costs little.
The counter testbench, which holds refbuf with the same source, ran at ff with a 2 ps step.
