LEAD search read while the base was switching
=============================================

What failed
-----------
The tau bench at tt (``signoff sim benches/sweeps.toml tau --corner tt``, schematic) stopped after its
LEAD search with "the base is between levels at the end". The 3.0 GHz search deck had stopped at
45.5 ns, as FINISHED crossed VDD/2, with base bits 2 and 3 at 0.385 V and 0.315 V. Read from the
direction of their ramps, the search had placed the base at 22 at 3.0 GHz and at 38 at 5.0 GHz.

Cause
-----
``lead_servo`` sets the final base on the same CKR edge on which ``lead_search`` clears its searching
flag, so FINISHED and the base bits leave the d_cosim together and ramp together through the same
bridge (20 ps edges). The run stops in the middle of that ramp.

Fix
---
In the search deck FINISHED passes a 100 ps ``d_buffer`` before its bridge, so the run stops with
the base bits settled. Nothing that the sweeps use changes.
