Loop-gain calibration read 0.3 of the loop gain
===============================================

What failed
-----------

In the first run of ``calibration_tt`` the calibration reported 0.30 of the model's loop gain, outside its
window, so the default gains were kept. The reads themselves were right (5 LSB for a 4.8 LSB step), but the
phase was left 12 ps off after every repeat, and 2 of 32 reads were dropped.

Cause
-----

* The numerator of the division was built as the concatenation of the read count and the expected change
  instead of their product.
* The return step after each read took back only the bias, so the phase kept the whole step and the 4 running
  cycles, at an alpha L of 0.14, could not bring it back.
* With the half-step bias the model's first slicer fires in the lead-in (EARLY) about 6 ps on the late side,
  because the LEAD servo only moves on EARLY or LATE and may rest near one end of the window. Those reads are
  invalid and are dropped like reads with RANGE.

Fix
---

The numerator is the product, and the return step cancels bias and step together. The dropped reads are
accepted: the calibration needs 16 of 32, and the bench requires 24 and no RANGE read. The bench then reads
0.985 of the loop gain at tt and 0.996 at ff (30 reads each).
