Loop gain outside the calibration window at ff and 3 GHz
========================================================

What failed
-----------

In the model bench at ff both cases that start near FCW 12.0 ended their calibration out of window (status
0x1905 and 0x1d05, scale 8685 and 8680 against the upper limit of 8192). The default gains stayed in use, the
loop ran at about half its bandwidth, and the relocks from these starts took 2.2 and 3.7 us.

Cause
-----

The logic's reset gains (ALPHA 2294, RHO 524) and the calibration's expected reading hold for a loop gain of
0.25 TDC LSB per FINE code and reference cycle. The loop gain that the block simulations give is the FINE step
in parts of f, times the reference period, over the TDC LSB at the TAU input:

.. list-table::
   :header-rows: 1

   * - corner
     - 3.0 GHz
     - 4.0 GHz
     - 5.0 GHz
   * - tt
     - 0.18
     - 0.24
     - 0.30
   * - ss
     - 0.25
     - 0.33
     - 0.41
   * - ff
     - 0.12
     - 0.16
     - 0.20

At ff and 3 GHz the ratio to the design value is 0.47, below the window of 0.5 to 2.

Fix
---

None in the model bench, which programs the logic's own reset values. A design loop gain of 0.22 would put the
whole spread (0.53 to 1.86 of it) inside the window.
