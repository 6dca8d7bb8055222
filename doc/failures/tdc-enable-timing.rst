TDC code 7 two LSB wide
=======================

What failed
-----------

The first sweep of the two-line TDC at tt read an LSB of 26.8 ps, the code 7 to 8 edge at +14.7 ps and a
largest DNL of 0.86 LSB, all in code 7.

Cause
-----

A start-line stage decides whether its input rose before the stop strobe's enable fell, and a stop-line
stage the same with the roles swapped. The code 7 to 8 edge sits where the first start-line stage just
decides, and code 7 is as wide as one stage delay only if the enable falls as late after its strobe as a
stage takes to decide. The 2-fin enable gate fell about 11 ps too early, so the first start-line stage
needed its input that much ahead of the stop edge, and the stop line's first sampled stage was moved by the
same amount the other way.

Fix
---

The enable gates are 1 fin at l=42n, which delays the enables by about that amount, and the stage stacks
have 3 fins to bring the stage delay toward 20 ps. A sweep at tt with 5 ps steps then put the code 7 to 8
edge between 0 and +5 ps.
