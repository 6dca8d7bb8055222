TDC output settled after DONE
=============================

What failed
-----------

In the tt sweep at half the time step (2.5 ps), the conversion at an input of +24 ps, which lies on the
code 8 to 9 edge, raised T8 22 ps after DONE. The hold check counts that as an error, because the logic
takes DONE as the sign that the code is final.

Cause
-----

A stage whose input rises just as its enable falls is left near its threshold, and its weak keeper takes a
few tens of picoseconds to pull it to a rail. DONE followed the later strobe by one 2-input gate and one
inverter, which is about as fast as a stage that decides cleanly.

Fix
---

The DONE gate is drawn at l=63n, which moves DONE from 62 ps to 77 ps after the later comparator edge at tt.
In the same sweep at half the step, T8 of that conversion still changed 10.5 ps after DONE, so the margin
makes a late change shorter but does not exclude it: a stage can always be caught closer to its threshold.
The logic captures T at the next FREF edge, at least 0.5 ns after the later comparator edge, so the code it
reads is settled.

At ff transistors with 125 C and 0.665 V (a crossing run outside CI) the same conversion, with its input
0.3 ps above the code 8 to 9 edge, raised T8 23 ps after DONE, and T8 was settled 3.3 ns before the
capturing FREF edge. The bench reports it as one hold error, and the captured code (9) is right.
