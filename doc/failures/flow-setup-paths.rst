Setup misses of the logic at the slow corner
============================================

What failed
-----------

After clock tree synthesis and timing repair, the logic misses setup at the flow's slow corner (library
SS, 0.63 V, 100 C, 5% derate) on five kinds of path. The table is from the post-tree database with
placement parasitics (``build/flow/results/asap7/nutap_logic/base/4_cts.odb``, read again in OpenROAD
with both corners).

================================ =========================== ========
path                             worst endpoint              slack
================================ =========================== ========
COUNT to the coarse path         ``filter.fine[6]``          -4.31 ns
CKR register to the coarse path  ``filter.fine[6]``          -2.18 ns
FREF capture to CKR registers    ``calibration.sum[15]``     -1.85 ns
FREF capture to FINE             ``filter.fine[4]``          -1.51 ns
FREF capture to CKR registers    ``counter.expected[22]``    -1.78 ns
LEAD register to its pin         ``lead[5]``                 -0.085 ns
================================ =========================== ========

Hold is met at both corners (11.5 ps at the fast corner after repair).

Cause
-----

The coarse path of the loop filter is one combinational chain in the CKR domain: COUNT less the
accumulated FCW, times TDC_PER_CKV, the ambiguity offset and the saturation (counter_path), then the
products with RHO and ALPHA, the integrator clamp and the FINE clamp (loop_filter). It takes about 6 ns
from a CKR register at the slow corner against a CKR period of 3.67 ns at its shortest. COUNT itself
changes only after the CKR falling edge, so a path from it has about 1.7 ns.

The crossing to FINE, which the prepared outcomes were meant to hold within 200 ps, takes 1.75 ns from
the FREF register at the slow corner: about 0.6 ns for the ones count of T in a chain of full adders, 0.6 ns
for the buffer trees that carry the select to the 17 outcomes of 62 bits, and 0.4 ns for the select itself.

The prepared outcomes shorten the FREF-to-CKR crossing for FINE only. Other CKR registers still take
the captured code or RANGE through arithmetic in the same cycle: the read sum of gain_cal (the ones count
of T, the code change and a 16-bit adder), and the counter reference of counter_path, which is reloaded on
a slip decided from the captured RANGE and the drift. These have the same 200 ps.

LEAD leaves an asynchronously reset register (DFFASRHQNx1, 85 ps from clock to output at the slow
corner) through the reset select and the port buffer, against 100 ps after FREF.

Fix
---

Not fixed. Each needs a change of the logic's cycle behaviour, which the logic bench and the loop model
must then hold: the second cycle of latency that the plan allows for FINE (with the gains retuned), a
register on the coarse error, the gain_cal reads and the slip decision taken from the captured code one
CKR cycle later, and LEAD from a register without the reset select in front of its pin.
