No TAU error table at the LEAD preset
=====================================

What failed
-----------

The model bench reads its TAU error table from one sweep of the nominal TAU at 4.0 GHz, 16 phi points with the
codes of the RTL encoder and LEAD at its preset. At tt and ss every cycle of that sweep was flagged LATE, and
the comparators fired in only 9 (tt) and 6 (ss) of the 16 cycles, on alternate cycles. With no clean cycle
left there is no table, so the bench runs the loop on the ideal TAU and prints no ``model.spur_dbc``. At ff the
same transient stopped at 8.3 ns with "timestep too small" at the 2 ps step, and it is not rerun at a smaller
step because that would double the largest part of the bench's CPU.

Cause
-----

The LEAD preset (30 at every corner) no longer places the first slicer's firing inside the lead-in window of the
TAU as it now stands. A LATE conversion lasts about 2.8 ns past its FREF edge and its reset is still running at
the next edge, which restarts it, so every other cycle gives no output.

Fix
---

None in the model bench. The preset belongs to the TAU, whose own bench finds LEAD by the sequencer's search at
each corner. Running that search here would add about 26 reference cycles of the TAU deck, close to three times
the whole budget of the bench. Once the preset holds the sweep clean, the table and the spur follow with no
change to the bench.
