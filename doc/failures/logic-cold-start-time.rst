Cold start over its 3 us
========================

What failed
-----------

Case ``cold_start`` (FCW 12.0, band search, LEAD search and calibration) found no lock within 750 reference
cycles (3 us). The band search ended at 0.43 us and the first lock came at 1.76 us, and the calibration of
10-cycle repeats then took 1.28 us.

Cause
-----

* Each repeat held the loop for the bias and its settling cycle as well as for the step and the reads, so the
  4 running cycles came on top of 6 held ones.
* The division (22 cycles) ran before tracking started, and the lock detector only starts in tracking.
* After the band search the phase error is arbitrary, and with the saturated code the loop pulls it in at
  about one TDC LSB a cycle. Acquisition to the first lock took 1.28 us of the total.

Fix
---

The bias is added to the running loop, so a repeat is 8 cycles with 4 of them held, and acquisition resumes
while the division runs. The calibration then took 1.03 us and the cold start 2.90 us at FCW 12.0, but
3.11 us at FCW 16.0 (case ``channel_change``), where most of the acquisition was the type-II tail in range,
with the codes creeping from 1 to 7 over about 120 cycles before the lock detector found them centred.

The calibration therefore starts after 16 consecutive valid cycles with RANGE and the count error clear,
without waiting for the centred mean. The tail settles in the running cycles of the calibration, and the
reads are differences, so a slow drift cancels between the two signs. The cold start is then 2.46 us at
FCW 12.0 and 2.55 us at FCW 16.0, and the calibration reads 0.995 of the loop gain at tt and 0.982 at ff.
Case ``channel_change`` now checks its first lock against the 3 us as well.
