DCO lowest band at ff
=====================

What failed
-----------
With a band step of 0.9 fF (and later 1.25 fF) on every node, the lowest frequency at ff was 3.6 GHz
(2.8 GHz with 1.25 fF). Band 0 must reach 3.0 GHz with margin at every corner.

Cause
-----
At the low bands the period is set by the switched capacitors, which scale by cap_scale, and by device
current. Both move the same way at ff, so the ring runs 1.85 times faster than at tt there, while the
top band (set by the devices alone) runs only 1.4 times faster. A union of 2.0 to 7.7 GHz at tt is too
narrow for this ring.

Fix
---
The band step was raised to 1.34 fF. The union at tt is now 1.36 to 8.05 GHz. The top band reaches
5.63 GHz at ss.
