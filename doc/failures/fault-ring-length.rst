Ring faults not caught by the jitter row
========================================

What failed
-----------

A ring fault was sought for the jitter row (``model.jitter_ps``, at most 5 ps). The noise budget
(``nutap.budget``) was run at ss on a copy of the circuits with each change applied. With every ring
transistor drawn at l=21n in place of 42n it gave 4.51 ps against 4.57 ps on the unchanged ring, and with the
rail capacitors at 10 fF in place of 100 fF it gave 4.57 ps. Both stay inside the row, so neither slip would
be caught.

Cause
-----

At ss the budget's 4.57 ps is 4.31 ps of TAU input noise (kT/C and slicers), about 1.5 ps of ring noise and
0.2 to 0.3 ps each of TDC and DCO quantization, added in power. The loop removes the ring's noise inside its
8 MHz bandwidth, and the ring's flicker corner lay at 310 kHz and 130 kHz in the two runs, so the flicker
that the shorter devices raise is suppressed. The ring at minimum length came out at 1.28 ps and the ring with
the small rail capacitors at 1.47 ps. A ring slip would have to raise the ring's share above 2.5 ps to move
the sum past 5 ps.

Fix
---

The circuit faults of the model rows are placed on the DCO's fine bank, whose range sets the loop gain that
the loop-gain calibration measures. The bandwidth row catches a fine range that puts the loop gain outside
the calibration's window on either side: ``tests/faults/dco_fine_msb_decimal.patch`` at ff and
``tests/faults/dco_fine_msb_band_value.patch`` at ss.
