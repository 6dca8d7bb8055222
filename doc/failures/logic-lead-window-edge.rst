LEAD left at the edge of its window
===================================

What failed
-----------

In the settling run at tt (72 cycles) the LEAD search ended at 40 on the first reading that showed neither
EARLY nor LATE. The code settled to mid-scale by cycle 31, but where NR stepped from 0 to 1 at cycle 48 three
cycles went EARLY, each one invalid, and the lock detector started its 32 cycles again. The acquisition servo
then lowered the base by 8, past the window, and the next cycles went LATE.

Cause
-----

The window of LEAD codes without a flag is about 8 codes wide at tt, and the search stopped wherever it first
landed inside it, here at its EARLY edge. The feed-forward slope was 0, while the first firing moves by
13 to 20 codes over one period of phi, so the window drifted down by two codes over the run. The search also
took three cycles a step, because the feed-forward register delayed LEAD by one more CKR edge.

Fix
---

``lead_search`` brackets the lowest code that goes EARLY in five readings and places the base the
``LEAD_MARGIN`` register (4) below it, on the LATE side, where a cycle still converts and where a large phase
error, which fires the first slicer early, has room. The feed-forward term is registered but the base is
added to it without a register, so a step takes two cycles. The default slope is -16 codes over phi. The
servo lowers the base by 4 on EARLY while acquiring and by 2 when locked, and raises it by 1 on LATE. The
loop runs during the search, whose EARLY cycles never reach the filter.
